obuf swing, pin levels and supply sensitivity at the typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
.param period=236.742p edge=40p
.param high={vdda} low={vdda-0.3} mid={vdda-0.15}
.option warn=1 method=trap

.include ../circuits/obuf.spice
.include ../circuits/iqdet.spice

* SUPPLIES
vanalog vdda 0 {vdda}
vdigital vdd 0 {vdd}
vbuffer_analog vdda vdda_buffer 0
vbuffer_digital vdd vdd_buffer 0

* TAIL BIAS
* Stands in for the bias block, which does not exist yet.
ibias vdda vbn 250u
xq_bias vbn vbn bias_emitter 0 npn13G2 Nx=1
xr_bias bias_emitter 0 0 rppd w=1u l=3u

* INPUT
* CML from the divider behind 50 Ohm. Both sides start at the common mode,
* so the operating point is balanced and the pins start centred on lo_bias.
vin_p src_p 0 pwl(0 {mid} {edge/2} {high} {period/2-edge/2} {high} {period/2+edge/2} {low}
+ {period-edge/2} {low} {period+edge/2} {high}) r={edge/2}
vin_n src_n 0 pwl(0 {mid} {edge/2} {low} {period/2-edge/2} {low} {period/2+edge/2} {high}
+ {period-edge/2} {high} {period+edge/2} {low}) r={edge/2}
rs_p src_p in_p 50
rs_n src_n in_n 50

* DEVICE UNDER TEST
xdut in_p in_n out_p out_n pin_p pin_n vbn vdda_buffer vdd_buffer 0 obuf

* MIXER SWITCH LOAD
vmixer mixer 0 0.6
xm_p_1 mixer pin_p mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_p_2 mixer pin_p mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_n_1 mixer pin_n mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_n_2 mixer pin_n mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
c_pin_p pin_p 0 10f
c_pin_n pin_n 0 10f

* DETECTOR LOAD
* The detector's Q side comes from a second buffer a quarter period later.
vq_p q_src_p 0 pulse({low} {high} {period/4} {edge} {edge} {period/2-edge} {period})
vq_n q_src_n 0 pulse({high} {low} {period/4} {edge} {edge} {period/2-edge} {period})
rq_p q_src_p q_in_p 50
rq_n q_src_n q_in_n 50
xbuffer_q q_in_p q_in_n q_p q_n q_pin_p q_pin_n vbn vdda vdd 0 obuf
c_q_pin_p q_pin_p 0 100f
c_q_pin_n q_pin_n 0 100f
xdetector out_p out_n q_p q_n detector_p detector_n vbn vdda vdd 0 iqdet

.tran 1p 20n 0 1.18p

.control
set num_threads=1
let start = 10n
let stop = 19.9n
compose supplies values 2.475 2.525
let delays = vector(2)
let index = 0

* SWING AND LEVELS AT NOMINAL SUPPLY
run
let pin_diff = v(pin_p) - v(pin_n)
let pair_vce_p = v(out_p) - v(xdut.tail)
let pair_vce_n = v(out_n) - v(xdut.tail)
meas tran diff_max max pin_diff from=$&start to=$&stop
meas tran diff_min min pin_diff from=$&start to=$&stop
meas tran pin_p_avg avg v(pin_p) from=$&start to=$&stop
meas tran pin_n_avg avg v(pin_n) from=$&start to=$&stop
meas tran pin_p_max max v(pin_p) from=$&start to=$&stop
meas tran pin_n_max max v(pin_n) from=$&start to=$&stop
meas tran pin_p_min min v(pin_p) from=$&start to=$&stop
meas tran pin_n_min min v(pin_n) from=$&start to=$&stop
meas tran out_max max v(out_p) from=$&start to=$&stop
meas tran out_min min v(out_p) from=$&start to=$&stop
meas tran vce_p_max max pair_vce_p from=$&start to=$&stop
meas tran vce_n_max max pair_vce_n from=$&start to=$&stop
meas tran vce_p_min min pair_vce_p from=$&start to=$&stop
meas tran vce_n_min min pair_vce_n from=$&start to=$&stop
meas tran i_analog avg i(vbuffer_analog) from=$&start to=$&stop
meas tran i_digital avg i(vbuffer_digital) from=$&start to=$&stop
let pin_vpp_diff = diff_max - diff_min
let pin_dc = (pin_p_avg + pin_n_avg)/2
let gate_max = max(pin_p_max, pin_n_max)
let gate_min = min(pin_p_min, pin_n_min)
let out_vpp = out_max - out_min
let pair_vce_max = max(vce_p_max, vce_n_max)
let pair_vce_min = min(vce_p_min, vce_n_min)
let idd_vdda_ma = i_analog*1e3
let idd_vdd_ua = i_digital*1e6
echo "pin_vpp_diff = $&pin_vpp_diff"
echo "pin_dc_v = $&pin_dc"
echo "gate_max_v = $&gate_max"
echo "gate_min_v = $&gate_min"
echo "out_vpp_single = $&out_vpp"
echo "out_high_v = $&out_max"
echo "pair_vce_max_v = $&pair_vce_max"
echo "pair_vce_min_v = $&pair_vce_min"
echo "idd_vdda_ma = $&idd_vdda_ma"
echo "idd_vdd_ua = $&idd_vdd_ua"

* DELAY AGAINST VDDA
* Input to pin delay at differential zero crossings, averaged over 30 rising
* edges, at vdda 25 mV either side of nominal.
while index < 2
  let supply = supplies[index]
  set supply = $&supply
  alterparam vdda = $supply
  reset
  run
  let in_diff = v(in_p) - v(in_n)
  let pin_diff = v(pin_p) - v(pin_n)
  let total = 0
  let edge = 0
  while edge < 30
    let edge_start = start + edge*236.742e-12
    meas tran t_in when in_diff=0 rise=1 td=$&edge_start
    meas tran t_pin when pin_diff=0 rise=1 td=$&t_in
    let total = total + t_pin - t_in
    let edge = edge + 1
  end
  let delays[index] = total/30
  let delay_ps = total/30*1e12
  echo "vdda = $supply"
  echo "delay_ps = $&delay_ps"
  let index = index + 1
end
let delay_slope = (delays[1] - delays[0])*1e12/50
echo "delay_slope_ps_per_mv = $&delay_slope"
rusage
.endc
.end
