qdiv with its corrector, loaded by obuf, div4 and qload, at the typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
.param fin=8.448e9
.include ../circuits/qdiv.spice
.include ../circuits/bias.spice
.include ../circuits/obuf.spice
.include ../circuits/div4.spice
.include ../circuits/qload.spice

.option warn=1 method=trap

* SUPPLIES
vsup_a vdda 0 {vdda}
vsup_d vdd 0 {vdd}
vi_qdiv vdda vdda_qdiv 0
vi_qdiv_d vdd vdd_qdiv 0

* TAIL BIAS
* One bias block serves the divider and its loads, as in the top. iref goes
* into a diode like the pump's input.
xbias vbn iref vdda vdd 0 bias
xm_iref iref iref 0 0 sg13_lv_nmos w=2u l=1u

* CLOCK FROM THE TANK
* Both sides ride on vdda, the coil's centre tap.
vck_p src_p vdda sin(0 0.5 {fin})
vck_n src_n vdda sin(0 -0.5 {fin})
rck_p src_p ck_p 50
rck_n src_n ck_n 50

* CORRECTOR CODE
viq0 iq0_src 0 0
viq1 iq1_src 0 0
viq2 iq2_src 0 0
viq3 iq3_src 0 0
viq4 iq4_src 0 0
viq5 iq5_src 0 0
viq6 iq6_src 0 0
riq0 iq0_src iq0 1k
riq1 iq1_src iq1 1k
riq2 iq2_src iq2 1k
riq3 iq3_src iq3 1k
riq4 iq4_src iq4 1k
riq5 iq5_src iq5 1k
riq6 iq6_src iq6 1k

* DIVIDER
xqdiv ck_p ck_n i_p i_n q_p q_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 vbn vdda_qdiv vdd_qdiv 0 qdiv

* LOADS
* I drives an output buffer and div4, Q an output buffer and qload. Each pin
* carries the stated mixer load, two switch gates and 10 fF of wire.
xobuf_i i_p i_n bi_p bi_n pin_ip pin_in vbn vdda vdd 0 obuf
xobuf_q q_p q_n bq_p bq_n pin_qp pin_qn vbn vdda vdd 0 obuf
xdiv4 i_p i_n d4_p d4_n vbn vdda 0 div4
xqload q_p q_n vbn vdda 0 qload
vmix mix 0 0.6
xmix1 mix pin_ip mix 0 sg13_lv_nmos w=20u l=0.13u ng=10
xmix2 mix pin_ip mix 0 sg13_lv_nmos w=20u l=0.13u ng=10
xmix3 mix pin_in mix 0 sg13_lv_nmos w=20u l=0.13u ng=10
xmix4 mix pin_in mix 0 sg13_lv_nmos w=20u l=0.13u ng=10
xmix5 mix pin_qp mix 0 sg13_lv_nmos w=20u l=0.13u ng=10
xmix6 mix pin_qp mix 0 sg13_lv_nmos w=20u l=0.13u ng=10
xmix7 mix pin_qn mix 0 sg13_lv_nmos w=20u l=0.13u ng=10
xmix8 mix pin_qn mix 0 sg13_lv_nmos w=20u l=0.13u ng=10
c_pin1 pin_ip 0 10f
c_pin2 pin_in 0 10f
c_pin3 pin_qp 0 10f
c_pin4 pin_qn 0 10f

* START
* A small imbalance on I starts the divider from its balanced operating point.
.ic v(i_p)=2.4 v(i_n)=2.3

.save v(src_p) v(ck_p) v(i_p) v(i_n) v(q_p) v(q_n) i(vi_qdiv) i(vi_qdiv_d)

.control
set num_threads=1
* The buffers' input coupling and the HBTs' self-heating take about 1 ns and
* 5 ns to settle, and the skew drifts by 0.7 degrees meanwhile, so nothing is
* read before 8 ns.
let settle = 8e-9
let periods = 20

* SKEW OVER THE CODE
* skew_deg = (t_Q - t_I) / T_out * 360 - 90 from rising zero crossings of the
* differential outputs, t_Q being the first Q edge after the I edge. It is
* positive when Q lags I by more than 90 degrees, and it rises with the code.
foreach code 0 64 127
  let bit_index = 0
  while bit_index < 7
    let bit = floor($code / 2^bit_index) - 2 * floor($code / 2^(bit_index + 1))
    let bit_volts = bit * 1.2
    let index = bit_index
    alter viq$&index dc = $&bit_volts
    let bit_index = bit_index + 1
  end

  let t_in = 1 / 8.448e9
  let t_step = t_in / 200
  let t_stop = settle + periods * t_in
  tran $&t_step $&t_stop $&settle $&t_step

  let v_i = v(i_p) - v(i_n)
  let v_q = v(q_p) - v(q_n)
  meas tran i_first when v_i=0 rise=1
  meas tran i_last when v_i=0 rise=8
  meas tran q_next when v_q=0 rise=1 td=i_first
  let t_out = (i_last - i_first) / 7
  let skew_deg = (q_next - i_first) / t_out * 360 - 90
  echo "skew_deg_code$code = $&skew_deg"

  meas tran i_high max v(i_p)
  meas tran i_low min v(i_p)
  meas tran q_high max v(q_p)
  meas tran q_low min v(q_p)
  let swing_i = i_high - i_low
  let swing_q = q_high - q_low
  echo "swing_i_v_code$code = $&swing_i"
  echo "swing_q_v_code$code = $&swing_q"

  meas tran supply_a avg i(vi_qdiv)
  meas tran supply_d avg i(vi_qdiv_d)
  let i_vdda_ma = supply_a * 1e3
  let i_vdd_ua = supply_d * 1e6
  echo "i_vdda_ma_code$code = $&i_vdda_ma"
  echo "i_vdd_ua_code$code = $&i_vdd_ua"

  if $code = 64
    let f_out_ghz = 1e-9 / t_out
    echo "f_out_ghz = $&f_out_ghz"
    meas tran i_fall when v_i=0 fall=1 td=i_first
    let duty_pct = (i_fall - i_first) / t_out * 100
    echo "duty_pct = $&duty_pct"
    echo "skew_deg = $&skew_deg"
    echo "i_vdda_ma = $&i_vdda_ma"

    * large-signal input capacitance of ck_p, from the fundamental of the pin
    * voltage and of the current in the source resistor over whole periods
    linearize v(src_p) v(ck_p)
    let omega = 2 * pi * 8.448e9
    let v_pin = v(ck_p) - mean(v(ck_p))
    let i_pin = (v(src_p) - v(ck_p)) / 50
    let v_cos = mean(v_pin * cos(omega * time))
    let v_sin = mean(v_pin * sin(omega * time))
    let i_cos = mean(i_pin * cos(omega * time))
    let i_sin = mean(i_pin * sin(omega * time))
    let cin_ff = 1e15 * (i_cos * v_sin - i_sin * v_cos) / ((v_cos^2 + v_sin^2) * omega)
    let rin_kohm = 1e-3 * (v_cos^2 + v_sin^2) / (i_cos * v_cos + i_sin * v_sin)
    echo "cin_ff = $&cin_ff"
    echo "rin_kohm = $&rin_kohm"
  end
end

* DIVISION AT THE RANGE ENDS
* Each figure is tagged with the input frequency in MHz.
foreach f_mhz 7400 9600
  let f_in = $f_mhz * 1e6
  alter @vck_p[sin] = [ 0 0.5 $&f_in ]
  alter @vck_n[sin] = [ 0 -0.5 $&f_in ]
  let t_in = 1e-6 / $f_mhz
  let t_step = t_in / 50
  let t_stop = settle + periods * t_in
  tran $&t_step $&t_stop $&settle $&t_step

  let v_i = v(i_p) - v(i_n)
  meas tran i_first when v_i=0 rise=1
  meas tran i_last when v_i=0 rise=8
  let f_out_ghz = 7e-9 / (i_last - i_first)
  echo "f_out_ghz_at_fin_$f_mhz = $&f_out_ghz"
end

rusage
rusage trantime tranpoints
.endc
.end
