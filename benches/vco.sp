vco tuning gain, pushing and device stress at one corner

.param vtune_set=0.575 code=32 supply_step=0
.option warn=1 method=trap

.include ../circuits/vco.spice
.include ../circuits/coil.spice
.include ../circuits/qdiv.spice
.include ../circuits/bias.spice

* SUPPLIES
* The oscillator and its coil have their own source so that their current
* reads apart. Every vdda source takes the pushing step together.
vosc vdda_osc 0 {vdda+supply_step}
vanalog vdda 0 {vdda+supply_step}
vdigital vdd 0 {vdd}

* BIAS
* vbn and the pump reference come from the bias block on vdda, as in the top, so the
* pushing step moves the tails as it does there.
xbias vbn iref vdda vdd 0 bias
xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4          $ the pump's reference diode

* TUNING VOLTAGE THROUGH R3 AND C3 OF THE LOOP FILTER
vtune_drive tune_src 0 {vtune_set}
xr3 tune_src vtune 0 rppd w=1u l=3.62u
xc3 vtune 0 cap_cmim w=25.8u l=25.75u

* BANK CODE
vbit0 bit0_src 0 {vdd*(floor(code)-2*floor(code/2))}
vbit1 bit1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit2 bit2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit3 bit3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vbit4 bit4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vbit5 bit5_src 0 {vdd*floor(code/32)}
rbit0 bit0_src bank0 1k
rbit1 bit1_src bank1 1k
rbit2 bit2_src bank2 1k
rbit3 bit3_src bank3 1k
rbit4 bit4_src bank4 1k
rbit5 bit5_src bank5 1k

* DEVICE UNDER TEST
xdut tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda_osc 0 vco
xcoil tank_p tank_n vdda_osc 0 coil

* QUADRATURE DIVIDER AT ITS MID CODE
xqdiv tank_p tank_n i_p i_n q_p q_n 0 0 0 0 0 0 vdd vbn vdda vdd 0 qdiv   $ iq code 64

* START-UP
* A 4 mV imbalance about the tank's DC level starts the core without a kick
* through the coil.
.ic v(tank_p)={vdda+supply_step-0.002} v(tank_n)={vdda+supply_step-0.006}

.save tank_p tank_n vbn vdda_osc xdut.tail xdut.base_p xdut.base_n xdut.base_bias i(vosc)
+ xdut.gate_low_p xdut.gate_low_n xdut.gate_high_p xdut.gate_high_n xdut.channel
+ xdut.replica_low xdut.replica_source
+ bank0 bank1 bank2 bank3 bank4 bank5
+ xdut.bank0_p xdut.bank0_n xdut.bank1_p xdut.bank1_n xdut.bank2_p xdut.bank2_n
+ xdut.bank3_p xdut.bank3_n xdut.bank4_p xdut.bank4_n xdut.bank5_p xdut.bank5_n

.tran 2.37p 3.35n 0 2.37p

.control
set num_threads=1

* RUN PLAN
* Two short runs find the code nearest 8.448 GHz at 0.575 V. The first, at code
* 32, estimates it from a nominal step of 19 MHz. The second, at that estimate,
* gives the local step, because the step moves along the bank and between
* corners (the nominal alone landed two codes off at slow). The other four runs
* use the refined code: vdda 25 mV either side at 0.575 V for pushing and the mid
* frequency, then 0.45 and 0.70 V for the tuning gain. The supply steps are listed as 0, 1 and 2
* because compose reads "-0.025 -0.025" as a subtraction.
let target_mhz = 8448
let nominal_step_mhz = 19
compose run_vtune values 0.575 0.575 0.575 0.575 0.45 0.70
compose run_supply values 1 1 0 2 1 1
compose run_stop values 2.2e-9 2.2e-9 3.35e-9 3.35e-9 3.35e-9 3.35e-9
compose run_settle values 1.2e-9 1.2e-9 1.8e-9 1.8e-9 1.8e-9 1.8e-9
compose run_periods values 6 6 11 11 11 11
let runs = length(run_vtune)
let first_measured = 2

* RESULTS KEPT ACROSS RUNS
* Vectors made after the first run belong to that run's plot and vanish with
* it, so everything carried from one run to the next is declared here.
let lock_code = 32
let estimate_code = 32
let f_run = vector(runs)
let i_run = vector(runs)
let vce_peak = 0
let vcb_peak = 0
let tail_vbc = -10
let pair_vbc = -10
let varactor_peak = 0
let switch_peak = 0
let pmos_peak = 0

let run = 0
while run < runs

  * RUN SETTINGS
  let code = lock_code
  let vt = run_vtune[run]
  let step = 0.025*(run_supply[run] - 1)
  let stop = run_stop[run]
  let settle = run_settle[run]
  let last_rise = run_periods[run] + 1
  alterparam code = $&code
  alterparam vtune_set = $&vt
  alterparam supply_step = $&step
  reset
  tran 2.37p $&stop 0 2.37p

  * FREQUENCY
  let vd = v(tank_p) - v(tank_n)
  meas tran period trig vd val=0 rise=1 td=$&settle targ vd val=0 rise=$&last_rise td=$&settle
  let f_run[run] = run_periods[run]/period/1e6

  * CODE ESTIMATE
  if run = 0
    let lock_code = 32 + floor((f_run[0] - target_mhz)/nominal_step_mhz + 0.5)
    let lock_code = max(0, min(63, lock_code))
    let estimate_code = lock_code
  end
  if run = 1
    let local_step = nominal_step_mhz
    if estimate_code ne 32
      let local_step = (f_run[1] - f_run[0])/(32 - estimate_code)
    end
    if local_step le 0
      let local_step = nominal_step_mhz
    end
    let lock_code = estimate_code + floor((f_run[1] - target_mhz)/local_step + 0.5)
    let lock_code = max(0, min(63, lock_code))
  end

  * STRESS AFTER START-UP
  if run ge first_measured
    meas tran i_avg avg i(vosc) from=$&settle to=$&stop
    let i_run[run] = -i_avg
    let window = time ge settle
    let vce_p = (v(tank_p) - v(xdut.tail))*window
    let vce_n = (v(tank_n) - v(xdut.tail))*window
    let vcb_p = (v(tank_p) - v(xdut.base_p))*window
    let vcb_n = (v(tank_n) - v(xdut.base_n))*window
    let vbc_tail = (v(vbn) - v(xdut.tail))*window - 10*(1 - window)
    let vbc_p = (v(xdut.base_p) - v(tank_p))*window - 10*(1 - window)
    let vbc_n = (v(xdut.base_n) - v(tank_n))*window - 10*(1 - window)
    let vce_peak = max(vce_peak, max(vecmax(vce_p), vecmax(vce_n)))
    let vcb_peak = max(vcb_peak, max(vecmax(vcb_p), vecmax(vcb_n)))
    let tail_vbc = max(tail_vbc, vecmax(vbc_tail))
    let pair_vbc = max(pair_vbc, max(vecmax(vbc_p), vecmax(vbc_n)))

    * THIN-OXIDE DEVICES
    * The kit reports no MOS over-voltage, so each group's largest voltage between
    * any two terminals is read here. The bulk of every NMOS is vss (0 V).
    let channel = v(xdut.channel)
    let across = max(abs(channel), abs(v(xdut.replica_source)))
    let across = max(across, abs(v(xdut.replica_low) - v(xdut.replica_source)))
    let across = max(across, abs(v(xdut.replica_low)))
    let across = max(across, max(abs(v(xdut.gate_low_p)), abs(v(xdut.gate_low_p) - channel)))
    let across = max(across, max(abs(v(xdut.gate_low_n)), abs(v(xdut.gate_low_n) - channel)))
    let across = max(across, max(abs(v(xdut.gate_high_p)), abs(v(xdut.gate_high_p) - channel)))
    let across = max(across, max(abs(v(xdut.gate_high_n)), abs(v(xdut.gate_high_n) - channel)))
    let varactor_peak = max(varactor_peak, vecmax(across*window))
    let across = abs(v(vdda_osc) - v(xdut.base_bias))
    let pmos_peak = max(pmos_peak, vecmax(across*window))
    let across = 0*window
    foreach bit 0 1 2 3 4 5
      let gate = v(bank{$bit})
      let drain = v(xdut.bank{$bit}_p)
      let source = v(xdut.bank{$bit}_n)
      let across = max(across, max(abs(gate), max(abs(drain), abs(source))))
      let across = max(across, max(abs(gate - drain), max(abs(gate - source), abs(drain - source))))
    end
    let switch_peak = max(switch_peak, vecmax(across*window))
  end

  destroy all
  let run = run + 1
end

* FIGURES
* K_VCO at 0.575 V is the secant over 0.45 to 0.70 V, and the two halves of
* that secant give its spread.
let f_low_supply = f_run[2]
let f_high_supply = f_run[3]
let f_mid_mhz = (f_low_supply + f_high_supply)/2
let f_mid_ghz = f_mid_mhz/1e3
let pushing_mhz_per_v = (f_high_supply - f_low_supply)/0.05
let pushing_magnitude = abs(pushing_mhz_per_v)
let k_mid = (f_run[5] - f_run[4])/0.25
let k_low = (f_mid_mhz - f_run[4])/0.125
let k_high = (f_run[5] - f_mid_mhz)/0.125
let k_spread_pct = 100*max(abs(k_low/k_mid - 1), abs(k_high/k_mid - 1))
let vtune_lock = 0.575 + (target_mhz - f_mid_mhz)/k_mid
let i_vco_ma = 1e3*(i_run[2] + i_run[3])/2
echo "lock_code = $&lock_code"
echo "f_mid_ghz = $&f_mid_ghz"
echo "vtune_lock_v = $&vtune_lock"
echo "k_vco_mhz_per_v = $&k_mid"
echo "k_vco_low_mhz_per_v = $&k_low"
echo "k_vco_high_mhz_per_v = $&k_high"
echo "k_vco_spread_pct = $&k_spread_pct"
echo "pushing_mhz_per_v = $&pushing_mhz_per_v"
echo "pushing_magnitude_mhz_per_v = $&pushing_magnitude"
echo "pair_vce_peak_v = $&vce_peak"
echo "pair_vcb_peak_v = $&vcb_peak"
echo "pair_vbc_max_v = $&pair_vbc"
echo "tail_vbc_max_v = $&tail_vbc"
echo "varactor_peak_v = $&varactor_peak"
echo "bank_switch_peak_v = $&switch_peak"
echo "base_pmos_peak_v = $&pmos_peak"
echo "i_vco_ma = $&i_vco_ma"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
