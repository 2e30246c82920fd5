qdiv corrector range, mid-code skew and duty, loaded by obuf, div4 and qload
.param fin=8.448e9
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 bit6=0
.option warn=1 method=trap

* SUPPLIES
vsup_a vdda 0 {vdda}
vsup_d vdd 0 {vdd}
vi_qdiv vdda vdda_qdiv 0
vmixer mixer 0 0.6

* BIAS
xbias vbn iref vdda vdd 0 bias
xm_iref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4           $ the pump's reference diode

* CLOCK FROM THE TANK
* Both sides swing about the coil's centre tap at vdda.
vck_p src_p 0 sin({vdda} 0.5 {fin})
vck_n src_n 0 sin({vdda} -0.5 {fin})
rck_p src_p ck_p 50
rck_n src_n ck_n 50

* CORRECTOR CODE
vcode0 code0 0 {bit0*vdd}
vcode1 code1 0 {bit1*vdd}
vcode2 code2 0 {bit2*vdd}
vcode3 code3 0 {bit3*vdd}
vcode4 code4 0 {bit4*vdd}
vcode5 code5 0 {bit5*vdd}
vcode6 code6 0 {bit6*vdd}
rcode0 code0 iq0 500
rcode1 code1 iq1 500
rcode2 code2 iq2 500
rcode3 code3 iq3 500
rcode4 code4 iq4 500
rcode5 code5 iq5 500
rcode6 code6 iq6 500

* DIVIDER
xqdiv ck_p ck_n i_p i_n q_p q_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 vbn vdda_qdiv vdd 0 qdiv

* NEXT STAGES
xobuf_i i_p i_n bi_p bi_n pin_ip pin_in vbn vdda vdd 0 obuf
xobuf_q q_p q_n bq_p bq_n pin_qp pin_qn vbn vdda vdd 0 obuf
xdiv4 i_p i_n d4_p d4_n vbn vdda 0 div4
xqload q_p q_n vbn vdda 0 qload
c_bi_p bi_p 0 30f                                            $ detector inputs
c_bi_n bi_n 0 30f
c_bq_p bq_p 0 30f
c_bq_n bq_n 0 30f
c_d4_p d4_p 0 20f                                            $ c2c followers and wire
c_d4_n d4_n 0 20f

* MIXER SWITCHES ON THE PINS
xsw_ip_a mixer pin_ip mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xsw_ip_b mixer pin_ip mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xsw_in_a mixer pin_in mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xsw_in_b mixer pin_in mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xsw_qp_a mixer pin_qp mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xsw_qp_b mixer pin_qp mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xsw_qn_a mixer pin_qn mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xsw_qn_b mixer pin_qn mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
c_pin_ip pin_ip 0 10f
c_pin_in pin_in 0 10f
c_pin_qp pin_qp 0 10f
c_pin_qn pin_qn 0 10f

* START
* A 2 fF step couples a 10 mV kick into i_p at 20 ps and starts the divider off
* its balanced operating point. Every output carries the same 2 fF, because
* 4 fF more on I alone moves the skew by about 0.6 degrees.
vkick kick 0 pulse(0 1 20p 20p)
c_kick_ip kick i_p 2f
c_kick_in i_n 0 2f
c_kick_qp q_p 0 2f
c_kick_qn q_n 0 2f

.save v(i_p) v(i_n) v(q_p) v(q_n) v(pin_ip) v(pin_in) v(pin_qp) v(pin_qn) i(vi_qdiv) v(vbn)
.save v(xqdiv.tail_master_track) v(xqdiv.degen_master_track) v(xqdiv.tail_master_hold) v(xqdiv.degen_master_hold)
.save v(xqdiv.tail_slave_track) v(xqdiv.degen_slave_track) v(xqdiv.tail_slave_hold) v(xqdiv.degen_slave_hold)

.control
set num_threads=1
let settle = 3e-9
let cycles = 3
let t_clock = 1 / 8.448e9
set tail_vce = 10
set tail_vce_peak = 0
set tail_vbc = -10

* CODES 0, 127 AND 64
foreach code 0 127 64
  if $code = 127
    alterparam bit0=1
    alterparam bit1=1
    alterparam bit2=1
    alterparam bit3=1
    alterparam bit4=1
    alterparam bit5=1
    alterparam bit6=1
    reset
  end
  if $code = 64
    alterparam bit0=0
    alterparam bit1=0
    alterparam bit2=0
    alterparam bit3=0
    alterparam bit4=0
    alterparam bit5=0
    reset
  end
  let t_step = t_clock / 50
  let t_stop = settle + (2 * cycles + 3) * t_clock
  tran $&t_step $&t_stop 0 $&t_step

  * SKEW AT THE DIVIDER AND AT THE PINS
  * Rising and falling edges are averaged, so a slowly settling offset on the
  * AC-coupled pins moves both alike and drops out.
  let v_i = v(i_p) - v(i_n)
  let v_q = v(q_p) - v(q_n)
  let p_i = v(pin_ip) - v(pin_in)
  let p_q = v(pin_qp) - v(pin_qn)
  let sum_div = 0
  let sum_pin = 0
  let sum_duty = 0
  let edge = 1
  while edge <= cycles
    meas tran i_rise when v_i=0 rise=$&edge td=$&settle
    meas tran i_fall when v_i=0 fall=1 td=i_rise
    meas tran i_next when v_i=0 rise=1 td=i_fall
    meas tran q_rise when v_q=0 rise=1 td=i_rise
    meas tran q_fall when v_q=0 fall=1 td=i_fall
    let period = i_next - i_rise
    let sum_div = sum_div + ((q_rise - i_rise) + (q_fall - i_fall)) / (2 * period)
    let sum_duty = sum_duty + (i_fall - i_rise) / period
    meas tran pi_rise when p_i=0 rise=$&edge td=$&settle
    meas tran pi_fall when p_i=0 fall=1 td=pi_rise
    meas tran pq_rise when p_q=0 rise=1 td=pi_rise
    meas tran pq_fall when p_q=0 fall=1 td=pi_fall
    let sum_pin = sum_pin + ((pq_rise - pi_rise) + (pq_fall - pi_fall)) / (2 * period)
    let edge = edge + 1
  end
  let skew_div = sum_div / cycles * 360 - 90
  let skew_pin = sum_pin / cycles * 360 - 90
  let duty = sum_duty / cycles * 100

  * TAIL HEADROOM
  let vce_low = $tail_vce
  let vce_high = $tail_vce_peak
  let vbc_high = $tail_vbc
  foreach tail master_track master_hold slave_track slave_hold
    let vce = v(xqdiv.tail_$tail) - v(xqdiv.degen_$tail)
    let vbc = v(vbn) - v(xqdiv.tail_$tail)
    meas tran vce_tail min vce from=$&settle
    meas tran vce_tail_peak max vce from=$&settle
    meas tran vbc_tail max vbc from=$&settle
    if vce_tail < vce_low
      let vce_low = vce_tail
    end
    if vce_tail_peak > vce_high
      let vce_high = vce_tail_peak
    end
    if vbc_tail > vbc_high
      let vbc_high = vbc_tail
    end
  end
  set tail_vce = "$&vce_low"
  set tail_vce_peak = "$&vce_high"
  set tail_vbc = "$&vbc_high"

  * RESULTS KEPT ACROSS PLOTS
  if $code = 0
    set skew_low = "$&skew_div"
    set pin_low = "$&skew_pin"
  end
  if $code = 127
    set skew_high = "$&skew_div"
    set pin_high = "$&skew_pin"
  end
  if $code = 64
    set skew_mid = "$&skew_div"
    set duty_mid = "$&duty"
    meas tran i_supply avg i(vi_qdiv) from=$&settle
    let i_qdiv = i_supply * 1e3
    set supply = "$&i_qdiv"
  end
end

let skew_low_deg = $skew_low
let skew_high_deg = $skew_high
let skew_range_deg = abs(skew_low_deg)
if abs(skew_high_deg) < skew_range_deg
  let skew_range_deg = abs(skew_high_deg)
end
echo "skew_low_deg = $skew_low"
echo "skew_high_deg = $skew_high"
echo "skew_range_deg = $&skew_range_deg"
echo "pin_skew_low_deg = $pin_low"
echo "pin_skew_high_deg = $pin_high"
echo "skew_mid_deg = $skew_mid"
echo "duty_pct = $duty_mid"
echo "tail_vce_min_v = $tail_vce"
echo "tail_vce_max_v = $tail_vce_peak"
echo "vbc_max_v = $tail_vbc"
echo "i_qdiv_ma = $supply"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
