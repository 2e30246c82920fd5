obuf pins into the mixer switches, with the detector on the buffer side
.option warn=1 method=trap
.param period=236.742p edge=40p

* SUPPLIES
vsup_a vdda 0 {vdda}
vsup_d vdd 0 {vdd}
vi_a vdda vdda_buffer 0
vi_d vdd vdd_buffer 0

* BIAS
xbias vbn iref vdda vdd 0 bias
xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4          $ the pump's reference diode

* I AND Q FROM THE QUADRATURE DIVIDER
* Both sides hang from vdda like the divider's 300 Ohm loads and start at the
* common mode, so the pins start centred on lo_bias. Q follows I by a quarter period.
vi_p i_src vdda pwl(0 -0.15 {edge/2} 0 {period/2-edge/2} 0 {period/2+edge/2} -0.3 {period-edge/2} -0.3 {period+edge/2} 0) r={edge/2}
vi_n i_srcn vdda pwl(0 -0.15 {edge/2} -0.3 {period/2-edge/2} -0.3 {period/2+edge/2} 0 {period-edge/2} 0 {period+edge/2} -0.3) r={edge/2}
vq_p q_src vdda pwl(0 -0.15 {period/4} -0.15 {period/4+edge/2} 0 {3*period/4-edge/2} 0 {3*period/4+edge/2} -0.3 {5*period/4-edge/2} -0.3 {5*period/4+edge/2} 0) r={period/4+edge/2}
vq_n q_srcn vdda pwl(0 -0.15 {period/4} -0.15 {period/4+edge/2} -0.3 {3*period/4-edge/2} -0.3 {3*period/4+edge/2} 0 {5*period/4-edge/2} 0 {5*period/4+edge/2} -0.3) r={period/4+edge/2}
ri_p i_src in_p 50
ri_n i_srcn in_n 50
rq_p q_src qin_p 50
rq_n q_srcn qin_n 50

* DEVICE UNDER TEST
xdut in_p in_n out_p out_n lo_ip lo_in vbn vdda_buffer vdd_buffer 0 obuf

* Q BUFFER AND DETECTOR
xbuffer_q qin_p qin_n q_p q_n lo_qp lo_qn vbn vdda vdd 0 obuf
xdetector out_p out_n q_p q_n detector_p detector_n vbn vdda vdd 0 iqdet

* MIXER SWITCH LOAD
vmix mixer 0 0.6
xsw_lo_ip_a mixer lo_ip mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xsw_lo_ip_b mixer lo_ip mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
c_w_lo_ip lo_ip 0 10f
xsw_lo_in_a mixer lo_in mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xsw_lo_in_b mixer lo_in mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
c_w_lo_in lo_in 0 10f
xsw_lo_qp_a mixer lo_qp mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xsw_lo_qp_b mixer lo_qp mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
c_w_lo_qp lo_qp 0 10f
xsw_lo_qn_a mixer lo_qn mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xsw_lo_qn_b mixer lo_qn mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
c_w_lo_qn lo_qn 0 10f

.tran 2.3674p 8.1n 0 2.3674p

.control
set num_threads=1
run

* Twenty periods after 3.3 ns, by which time the input coupling has settled.
let start = 3.3e-9
let stop = start + 20 * 236.742e-12
let pin_diff = v(lo_ip) - v(lo_in)
let vce_p = v(out_p) - v(xdut.tail)
let vce_n = v(out_n) - v(xdut.tail)

* PINS
meas tran diff_max max pin_diff from=$&start to=$&stop
meas tran diff_min min pin_diff from=$&start to=$&stop
meas tran pin_p_avg avg v(lo_ip) from=$&start to=$&stop
meas tran pin_n_avg avg v(lo_in) from=$&start to=$&stop
meas tran pin_p_max max v(lo_ip) from=$&start to=$&stop
meas tran pin_n_max max v(lo_in) from=$&start to=$&stop
meas tran pin_p_min min v(lo_ip) from=$&start to=$&stop
meas tran pin_n_min min v(lo_in) from=$&start to=$&stop
let pin_swing_vpp = diff_max - diff_min
let pin_dc = (pin_p_avg + pin_n_avg) / 2
let gate_high = max(pin_p_max, pin_n_max)
let gate_low = min(pin_p_min, pin_n_min)
echo "pin_swing_vpp = $&pin_swing_vpp"
echo "pin_dc_v = $&pin_dc"
echo "gate_high_v = $&gate_high"
echo "gate_low_v = $&gate_low"

* PAIR HEADROOM
meas tran vce_p_max max vce_p from=$&start to=$&stop
meas tran vce_n_max max vce_n from=$&start to=$&stop
meas tran vce_p_min min vce_p from=$&start to=$&stop
meas tran vce_n_min min vce_n from=$&start to=$&stop
let pair_vce_max = max(vce_p_max, vce_n_max)
let pair_vce_min = min(vce_p_min, vce_n_min)
echo "pair_vce_max_v = $&pair_vce_max"
echo "pair_vce_min_v = $&pair_vce_min"

* CURRENTS
meas tran i_analog avg i(vi_a) from=$&start to=$&stop
meas tran i_digital avg i(vi_d) from=$&start to=$&stop
let obuf_ma = i_analog * 1e3
let obuf_vdd_ua = i_digital * 1e6
echo "obuf_ma = $&obuf_ma"
echo "obuf_vdd_ua = $&obuf_vdd_ua"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
