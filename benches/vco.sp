vco bank coverage, tuning gain and pushing at the typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
.param vtune_set=0.575 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0
.option warn=1 method=trap

.include ../circuits/vco.spice
.include ../circuits/coil.spice
.include ../circuits/qdiv.spice

* SUPPLIES
* The coil centre tap is fed through its own 0 V source so that the core
* current can be read apart from the bias branches.
vsup vdda 0 {vdda}
vct vdda ct 0

* TAIL BIAS
vref_sup vdda_ref 0 {vdda}
iref vdda_ref vbn 250u
xqref vbn vbn ref_e 0 npn13G2 Nx=1
xrref ref_e 0 0 rppd w=1u l=3u

* TUNING VOLTAGE THROUGH R3 AND C3 OF THE LOOP FILTER
vtune_drive tune_src 0 {vtune_set}
xr3 tune_src vtune 0 rppd w=1u l=3.62u
xc3 vtune 0 cap_cmim w=25.8u l=25.75u

* BANK CODE
vbit0 bit0_src 0 {bit0*vdd}
rbit0 bit0_src bank0 1k
vbit1 bit1_src 0 {bit1*vdd}
rbit1 bit1_src bank1 1k
vbit2 bit2_src 0 {bit2*vdd}
rbit2 bit2_src bank2 1k
vbit3 bit3_src 0 {bit3*vdd}
rbit3 bit3_src bank3 1k
vbit4 bit4_src 0 {bit4*vdd}
rbit4 bit4_src bank4 1k
vbit5 bit5_src 0 {bit5*vdd}
rbit5 bit5_src bank5 1k

* DEVICE UNDER TEST
xdut tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda 0 vco
xcoil tank_p tank_n ct 0 coil

* QUADRATURE DIVIDER
* Fed from its own supplies so that the oscillator's current reads apart. Its
* vdda follows the same parameter, so pushing includes the divider's input.
vqdiv_sup vdda_qdiv 0 {vdda}
vdd_sup vdd 0 {vdd}
xqdiv tank_p tank_n i_p i_n q_p q_n 0 0 0 0 0 0 vdd vbn vdda_qdiv vdd 0 qdiv   $ iq code mid

* START-UP
* The core sits at its balanced operating point. A 4 mV imbalance about the
* tank's DC level (2.496 V) starts it without a large kick through the coil.
.ic v(tank_p)={vdda-0.002} v(tank_n)={vdda-0.006}

.save tank_p tank_n vtune xdut.tail xdut.base_p xdut.base_n xdut.gate_p xdut.gate_n
+ xdut.channel xdut.bank0_p xdut.bank0_n xdut.bank5_p xdut.bank5_n
+ i(vsup) i(vct) @q.xdut.xq3.qnpn13g2[ic] @q.xdut.xq4.qnpn13g2[ic]

.tran 2p 6n 0 2p

.control
set num_threads=1

* RUN PLAN
* Points 0 to 7 search the code nearest 8.448 GHz at 0.575 V (six trial bits,
* then the code and the one above it). Points 8 to 16 make the frequency table
* (codes 0, 63 and the lock code, each at three tuning voltages), 17 and 18
* give K_VCO and 19 and 20 give pushing.
let target_mhz = 8448
compose weights values 32 16 8 4 2 1
compose table_vtune values 0.40 0.575 0.75
compose table_mv values 400 575 750
let search_code = 0
let lock_code = 0
let points = 21
let window_start = 3n
let window_stop = 6n

* RESULTS KEPT ACROSS POINTS
* Vectors made after the first run belong to that run's plot and vanish with
* it, so everything carried from one point to the next is declared here.
let f_code_mhz = 0
let f_above_mhz = 0
let bank_step_mhz = 0
let f_lock_400 = 0
let f_lock_575 = 0
let f_lock_750 = 0
let f_525 = 0
let f_low_supply = 0
let lock_amp = 0
let lock_tank_max = 0
let lock_tank_min = 0
let lock_tank_cm = 0
let lock_start_90 = 0
let lock_start_99 = 0
let lock_f_early = 0
let lock_i_total = 0
let lock_i_core = 0
let lock_i_tail = 0

* PEAKS OVER ALL POINTS
let vce_peak = 0
let vcb_peak = 0
let veb_peak = -10
let varactor_gate_peak = 0
let varactor_vgs_peak = 0
let bank_drain_min = 0
let bank_drain_max = 0

let point = 0
while point < points

  * POINT
  let code = lock_code
  let vt = 0.575
  let va = 2.5
  if point < 6
    let code = search_code + weights[point]
  end
  if point = 6
    let code = search_code
  end
  if point = 7
    let code = search_code + 1
    if code > 63
      let code = 63
    end
  end
  let table_index = point - 8
  let code_index = floor(table_index/3)
  let vtune_index = table_index - 3*code_index
  if point >= 8
    if point < 17
      let vt = table_vtune[vtune_index]
      if code_index = 0
        let code = 0
      end
      if code_index = 1
        let code = 63
      end
    end
  end
  if point = 17
    let vt = 0.525
  end
  if point = 18
    let vt = 0.625
  end
  if point = 19
    let va = 2.45
  end
  if point = 20
    let va = 2.55
  end

  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  alterparam vtune_set = $&vt
  alterparam vdda = $&va
  reset
  run

  * FREQUENCY AND AMPLITUDE
  let vd = v(tank_p) - v(tank_n)
  let per20 = 0
  meas tran per20 trig vd val=0 rise=1 td=$&window_start targ vd val=0 rise=21 td=$&window_start
  let f_mhz = 0
  if per20 > 0
    let f_mhz = 20/per20/1e6
  else
    echo "error: no oscillation at code $&code, vtune $&vt V, vdda $&va V"
  end
  meas tran vd_max max vd from=$&window_start to=$&window_stop
  meas tran vd_min min vd from=$&window_start to=$&window_stop
  let amp = (vd_max - vd_min)/2

  * PEAK STRESS
  let vce_p = v(tank_p) - v(xdut.tail)
  let vce_n = v(tank_n) - v(xdut.tail)
  let vcb_p = v(tank_p) - v(xdut.base_p)
  let vcb_n = v(tank_n) - v(xdut.base_n)
  let veb_p = v(xdut.tail) - v(xdut.base_p)
  let veb_n = v(xdut.tail) - v(xdut.base_n)
  let vgs_p = v(xdut.gate_p) - v(xdut.channel)
  let vgs_n = v(xdut.gate_n) - v(xdut.channel)
  let vce_peak = max(vce_peak, max(vecmax(vce_p), vecmax(vce_n)))
  let vcb_peak = max(vcb_peak, max(vecmax(vcb_p), vecmax(vcb_n)))
  let veb_peak = max(veb_peak, max(vecmax(veb_p), vecmax(veb_n)))
  let varactor_gate_peak = max(varactor_gate_peak, max(vecmax(v(xdut.gate_p)), vecmax(v(xdut.gate_n))))
  let varactor_vgs_peak = max(varactor_vgs_peak, max(vecmax(vgs_p), vecmax(vgs_n)))
  let bank_drain_min = min(bank_drain_min, min(vecmin(v(xdut.bank0_p)), vecmin(v(xdut.bank0_n))))
  let bank_drain_min = min(bank_drain_min, min(vecmin(v(xdut.bank5_p)), vecmin(v(xdut.bank5_n))))
  let bank_drain_max = max(bank_drain_max, max(vecmax(v(xdut.bank0_p)), vecmax(v(xdut.bank0_n))))
  let bank_drain_max = max(bank_drain_max, max(vecmax(v(xdut.bank5_p)), vecmax(v(xdut.bank5_n))))

  * SEARCH
  if point < 6
    if f_mhz > target_mhz
      let search_code = code
    end
  end
  if point = 6
    let f_code_mhz = f_mhz
  end
  if point = 7
    let f_above_mhz = f_mhz
    let lock_code = search_code
    if abs(f_mhz - target_mhz) < abs(f_code_mhz - target_mhz)
      let lock_code = code
    end
    let bank_step_mhz = f_code_mhz - f_above_mhz
    echo "lock_code = $&lock_code"
    echo "bank_step_mhz = $&bank_step_mhz"
  end

  * TABLE
  if point >= 8
    if point < 17
      let mv = table_mv[vtune_index]
      set mv_label = "$&mv"
      set code_label = "lock"
      if code_index = 0
        set code_label = "0"
      end
      if code_index = 1
        set code_label = "63"
      end
      echo "freq_mhz_code{$code_label}_vtune$mv_label = $&f_mhz"
      echo "amp_diff_vpk_code{$code_label}_vtune$mv_label = $&amp"
      if code_index = 2
        if vtune_index = 0
          let f_lock_400 = f_mhz
        end
        if vtune_index = 2
          let f_lock_750 = f_mhz
        end
      end
    end
  end

  * LOCK CODE AT 0.575 V (POINT 15)
  if point = 15
    let f_lock_575 = f_mhz
    let lock_amp = amp
    meas tran tank_p_max max v(tank_p) from=$&window_start to=$&window_stop
    meas tran tank_p_min min v(tank_p) from=$&window_start to=$&window_stop
    let tank_cm = (v(tank_p) + v(tank_n))/2
    meas tran tank_cm_avg avg tank_cm from=$&window_start to=$&window_stop
    let level90 = 0.9*amp
    let level99 = 0.99*amp
    meas tran start_90 when vd=$&level90 rise=1
    meas tran start_99 when vd=$&level99 rise=1
    meas tran per_early trig vd val=0 rise=1 td=1n targ vd val=0 rise=9 td=1n
    meas tran i_total avg i(vsup) from=$&window_start to=$&window_stop
    meas tran i_core avg i(vct) from=$&window_start to=$&window_stop
    let i_tail = @q.xdut.xq3.qnpn13g2[ic] + @q.xdut.xq4.qnpn13g2[ic]
    meas tran i_tail_avg avg i_tail from=$&window_start to=$&window_stop
    let lock_tank_max = tank_p_max
    let lock_tank_min = tank_p_min
    let lock_tank_cm = tank_cm_avg
    let lock_start_90 = start_90
    let lock_start_99 = start_99
    let lock_f_early = 8/per_early/1e6
    let lock_i_total = i_total
    let lock_i_core = i_core
    let lock_i_tail = i_tail_avg
  end

  * TUNING GAIN AND PUSHING
  if point = 17
    let f_525 = f_mhz
  end
  if point = 18
    let kvco_mhz_per_v = (f_mhz - f_525)/0.1
    let vtune_lock = 0.575 + (target_mhz - f_lock_575)/kvco_mhz_per_v
    let varactor_span_mhz = f_lock_750 - f_lock_400
    let varactor_span_steps = varactor_span_mhz/bank_step_mhz
    echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
    echo "vtune_lock_v = $&vtune_lock"
    echo "varactor_span_mhz = $&varactor_span_mhz"
    echo "varactor_span_steps = $&varactor_span_steps"
  end
  if point = 19
    let f_low_supply = f_mhz
  end
  if point = 20
    let pushing_mhz_per_v = (f_mhz - f_low_supply)/0.1
    echo "pushing_mhz_per_v = $&pushing_mhz_per_v"
  end

  destroy all
  let point = point + 1
end

* LOCK POINT
let tank_vpp_single = lock_tank_max - lock_tank_min
let vdda_ma = -lock_i_total*1e3
let core_ma = lock_i_core*1e3
let tail_ma = lock_i_tail*1e3
let bias_branches_ma = vdda_ma - core_ma
let start_90_ns = lock_start_90*1e9
let start_99_ns = lock_start_99*1e9
let early_offset_mhz = lock_f_early - f_lock_575
echo "amp_diff_vpk_lock = $&lock_amp"
echo "tank_single_vpp_lock = $&tank_vpp_single"
echo "tank_cm_v_lock = $&lock_tank_cm"
echo "startup_90pct_ns = $&start_90_ns"
echo "startup_99pct_ns = $&start_99_ns"
echo "freq_offset_1ns_to_3ns_mhz = $&early_offset_mhz"
echo "tail_ma = $&tail_ma"
echo "core_ma = $&core_ma"
echo "bias_branches_ma = $&bias_branches_ma"
echo "vdda_ma = $&vdda_ma"

* PEAKS OVER ALL POINTS
echo "vce_peak_v = $&vce_peak"
echo "vcb_peak_v = $&vcb_peak"
echo "veb_peak_v = $&veb_peak"
echo "varactor_gate_peak_v = $&varactor_gate_peak"
echo "varactor_vgs_peak_v = $&varactor_vgs_peak"
echo "bank_drain_min_v = $&bank_drain_min"
echo "bank_drain_max_v = $&bank_drain_max"
let simulated_ns = points*6
echo "simulated_ns = $&simulated_ns"
rusage
.endc
.end
