div4, qload and c2c into tspc at the typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
.param tin=236.742p edge=40p
.include ../circuits/div4.spice
.include ../circuits/qload.spice
.include ../circuits/c2c.spice
.include ../circuits/tspc.spice
.include ../circuits/bias.spice

.option warn=1 method=trap

* SUPPLIES
* vdda is stepped after the operating point, because the operating point of the
* bandgap in this deck fails to converge at 2.475 and 2.525 V.
vsup_a vdda 0 pwl(0 {vdda} 1n {vdda} 1.1n {vdda})
vsup_d vdd 0 {vdd}
vi_div vdda vdda_div 0
vi_q vdda vdda_q 0
vi_ca vdda vdda_c 0
vi_cd vdd vdd_c 0

* TAIL BIAS
xbias vbn iref vdda vdd 0 bias
xm_iref iref iref 0 0 sg13_lv_nmos w=4u l=1u       $ pump reference diode stand-in
* The operating point does not converge from zero with the bandgap in the deck.
.nodeset v(vbn)=1.03 v(xbias.bandgap)=1.09

* INPUT FROM I
* Both sides ride on vdda, as the quadrature divider's loads do, so a step of
* vdda moves the input common mode with it.
vin_p src_p vdda pulse(-0.3 0 0 {edge} {edge} {tin/2-edge} {tin})
vin_n src_n vdda pulse(0 -0.3 0 {edge} {edge} {tin/2-edge} {tin})
rin_p src_p in_p 50
rin_n src_n in_n 50
rq_p src_p qin_p 50
rq_n src_n qin_n 50

* BLOCKS
xdiv in_p in_n d4_p d4_n vbn vdda_div 0 div4
xqload qin_p qin_n vbn vdda_q 0 qload
xc2c d4_p d4_n f1056 vbn vdda_c vdd_c 0 c2c
xtspc f1056 f528 vdd 0 tspc

.save v(src_p) v(src_n) v(in_p) v(qin_p) v(d4_p) v(d4_n) v(f1056) v(f528)
.save v(xdiv.s1_p) v(xdiv.s1_n)
.save i(vi_div) i(vi_q) i(vi_ca) i(vi_cd)

.tran 1.1837p 14n 0 1.1837p

.control
set num_threads=1
let t_in = 236.742e-12
let t_out = 4 * t_in
let t_start = 9e-9
let t_stop = t_start + 4 * t_out

set delay_low_ps = missing
set delay_high_ps = missing

* A run that fails leaves no vectors behind, so nothing stale is measured.
foreach supply 2.5 2.475 2.525
  destroy all
  alter @vsup_a[pwl] = [ 0 2.5 1n 2.5 1.1n $supply ]
  run

  let diff_in = v(src_p) - v(src_n)
  let diff_s1 = v(xdiv.s1_p) - v(xdiv.s1_n)
  let diff_d4 = v(d4_p) - v(d4_n)

  * EDGE CHAIN
  * Each stage is timed from the crossing that fired it. Two successive c2c
  * edges are averaged, because tspc loads its clock differently in its two
  * states and the edges alternate by about 2 ps.
  meas tran t_c2c when v(f1056)=0.6 rise=1 td=$&t_start
  meas tran t_d4 when diff_d4=0 cross=last from=8e-9 to=$&t_c2c
  meas tran t_s1 when diff_s1=0 cross=last from=8e-9 to=$&t_d4
  meas tran t_src when diff_in=0 cross=last from=8e-9 to=$&t_s1
  meas tran t_c2c_next when v(f1056)=0.6 rise=2 td=$&t_start
  meas tran t_d4_next when diff_d4=0 cross=last from=8e-9 to=$&t_c2c_next
  meas tran t_s1_next when diff_s1=0 cross=last from=8e-9 to=$&t_d4_next
  meas tran t_src_next when diff_in=0 cross=last from=8e-9 to=$&t_s1_next
  let delay_ps = (t_c2c - t_src + t_c2c_next - t_src_next) * 0.5e12
  let tag = $supply * 1000
  echo "delay_ps_at_$&tag = $&delay_ps"

  if $supply = 2.5
    meas tran d4_first when diff_d4=0 rise=1 td=$&t_start
    meas tran d4_last when diff_d4=0 rise=5 td=$&t_start
    meas tran c2c_first when v(f1056)=0.6 rise=1 td=$&t_start
    meas tran c2c_fall when v(f1056)=0.6 fall=1 td=$&c2c_first
    meas tran c2c_last when v(f1056)=0.6 rise=5 td=$&t_start
    meas tran f528_first when v(f528)=0.6 rise=1 td=$&t_start
    meas tran f528_last when v(f528)=0.6 rise=3 td=$&t_start
    let f_div4_mhz = 4e-6 / (d4_last - d4_first)
    let f_c2c_mhz = 4e-6 / (c2c_last - c2c_first)
    let duty_pct = 100 * (c2c_fall - c2c_first) * f_c2c_mhz * 1e6
    let f_tspc_mhz = 2e-6 / (f528_last - f528_first)
    echo "f_div4_mhz = $&f_div4_mhz"
    echo "f_c2c_mhz = $&f_c2c_mhz"
    echo "duty_pct = $&duty_pct"
    echo "f_tspc_mhz = $&f_tspc_mhz"

    meas tran i_div avg i(vi_div) from=$&t_start to=$&t_stop
    meas tran i_q avg i(vi_q) from=$&t_start to=$&t_stop
    meas tran i_ca avg i(vi_ca) from=$&t_start to=$&t_stop
    meas tran i_cd avg i(vi_cd) from=$&t_start to=$&t_stop
    let i_div4_ma = i_div * 1e3
    let i_qload_ma = i_q * 1e3
    let i_c2c_vdda_ma = i_ca * 1e3
    let i_c2c_vdd_ma = i_cd * 1e3
    echo "i_div4_ma = $&i_div4_ma"
    echo "i_qload_ma = $&i_qload_ma"
    echo "i_c2c_vdda_ma = $&i_c2c_vdda_ma"
    echo "i_c2c_vdd_ma = $&i_c2c_vdd_ma"

    * large-signal input capacitance, from the charge of one rising half period
    let i_pin = (v(src_p) - v(in_p)) / 50
    let i_qpin = (v(src_p) - v(qin_p)) / 50
    let t_edge = 40 * t_in
    let t_half = t_edge + t_in / 2
    let t_cycle = t_edge + t_in
    meas tran q_pin integ i_pin from=$&t_edge to=$&t_half
    meas tran q_cycle integ i_pin from=$&t_edge to=$&t_cycle
    meas tran q_qpin integ i_qpin from=$&t_edge to=$&t_half
    meas tran q_qcycle integ i_qpin from=$&t_edge to=$&t_cycle
    meas tran v_low find v(in_p) at=$&t_edge
    meas tran v_high find v(in_p) at=$&t_half
    meas tran vq_low find v(qin_p) at=$&t_edge
    meas tran vq_high find v(qin_p) at=$&t_half
    let cin_div4_ff = 1e15 * (q_pin - q_cycle / 2) / (v_high - v_low)
    let cin_qload_ff = 1e15 * (q_qpin - q_qcycle / 2) / (vq_high - vq_low)
    echo "cin_div4_ff = $&cin_div4_ff"
    echo "cin_qload_ff = $&cin_qload_ff"

    meas tran d4_high max v(d4_p) from=$&t_start to=$&t_stop
    meas tran d4_low min v(d4_p) from=$&t_start to=$&t_stop
    meas tran c2c_high max v(f1056) from=$&t_start to=$&t_stop
    meas tran c2c_low min v(f1056) from=$&t_start to=$&t_stop
    echo "div4_out_high_v = $&d4_high"
    echo "div4_out_low_v = $&d4_low"
    echo "c2c_out_high_v = $&c2c_high"
    echo "c2c_out_low_v = $&c2c_low"
  end
  if $supply = 2.475
    let delay_low = delay_ps
    set delay_low_ps = "$&delay_low"
  end
  if $supply = 2.525
    let delay_high = delay_ps
    set delay_high_ps = "$&delay_high"
  end
end

let delay_ps_per_mv = (($delay_high_ps) - ($delay_low_ps)) / 50
echo "delay_ps_per_mv = $&delay_ps_per_mv"
rusage
.endc
.end
