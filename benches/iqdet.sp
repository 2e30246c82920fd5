iqdet gain and offset between the output buffers and the comparator
.option warn=1 method=trap
.param period=236.742p edge=40p skew=-5
.param qdelay={period/4 + skew/360*period}

* SUPPLIES
vsup_a vdda 0 {vdda}
vsup_d vdd 0 {vdd}
vi_det vdda vdda_detector 0

* BIAS
xbias vbn iref vdda vdd 0 bias
xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4          $ the pump's reference diode

* I AND Q FROM THE QUADRATURE DIVIDER
* Both sides hang from vdda like the divider's 300 Ohm loads and start at the
* common mode. Positive skew delays Q by more than a quarter period.
vi_p i_src vdda pwl(0 -0.15 {edge/2} 0 {period/2-edge/2} 0 {period/2+edge/2} -0.3 {period-edge/2} -0.3 {period+edge/2} 0) r={edge/2}
vi_n i_srcn vdda pwl(0 -0.15 {edge/2} -0.3 {period/2-edge/2} -0.3 {period/2+edge/2} 0 {period-edge/2} 0 {period+edge/2} -0.3) r={edge/2}
vq_p q_src vdda pwl(0 -0.15 {qdelay} -0.15 {qdelay+edge/2} 0 {qdelay+period/2-edge/2} 0 {qdelay+period/2+edge/2} -0.3 {qdelay+period-edge/2} -0.3 {qdelay+period+edge/2} 0) r={qdelay+edge/2}
vq_n q_srcn vdda pwl(0 -0.15 {qdelay} -0.15 {qdelay+edge/2} -0.3 {qdelay+period/2-edge/2} -0.3 {qdelay+period/2+edge/2} 0 {qdelay+period-edge/2} 0 {qdelay+period+edge/2} -0.3) r={qdelay+edge/2}
ri_p i_src i_in_p 50
ri_n i_srcn i_in_n 50
rq_p q_src q_in_p 50
rq_n q_srcn q_in_n 50

* OUTPUT BUFFERS
xbuffer_i i_in_p i_in_n i_p i_n lo_ip lo_in vbn vdda vdd 0 obuf
xbuffer_q q_in_p q_in_n q_p q_n lo_qp lo_qn vbn vdda vdd 0 obuf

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

* DEVICE UNDER TEST
xdut i_p i_n q_p q_n out_p out_n vbn vdda_detector vdd 0 iqdet

* COMPARATOR
* The clock starts high, resets the comparator at 7.1 ns and decides at 14.7 ns.
vclock clock_src 0 pulse({vdd} 0 7.1n 100p 100p {15.1515n/2-100p} 15.1515n)
rclock clock_src clock 100
xcomparator out_p out_n clock decision vdd 0 comp

.tran 4.7348p 14.8n 0 4.7348p

.control
set num_threads=1

* SKEWS
* The output is read over the last nanosecond before the decision, which is
* what the comparator sees, kick residue included. That is under three time
* constants of the averaging after the start, so both skews read short of
* settled by the same share (about 7%). The gain is low by that share and the
* offset in degrees is not affected.
let start = 13.6e-9
let stop = 14.6e-9
let outputs = vector(2)
let index = 0
foreach skew -5 5
  alterparam skew = $skew
  reset
  run
  meas tran out_p_avg avg v(out_p) from=$&start to=$&stop
  meas tran out_n_avg avg v(out_n) from=$&start to=$&stop
  let outputs[index] = out_p_avg - out_n_avg
  let index = index + 1
end

* GAIN, OFFSET AND LEVELS
meas tran i_avg avg i(vi_det) from=$&start to=$&stop
let gain_mv_per_deg = (outputs[1] - outputs[0]) / 10 * 1e3
let offset_mv = (outputs[1] + outputs[0]) / 2 * 1e3
let offset_deg = offset_mv / gain_mv_per_deg
let out_cm = (out_p_avg + out_n_avg) / 2
let iqdet_ma = i_avg * 1e3
echo "gain_mv_per_deg = $&gain_mv_per_deg"
echo "offset_mv = $&offset_mv"
echo "offset_deg = $&offset_deg"
echo "out_cm_v = $&out_cm"
echo "iqdet_ma = $&iqdet_ma"
rusage everything
.endc
.end
