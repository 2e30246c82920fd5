iqdet gain, offset and settling between the output buffers and the comparator
.option warn=1 method=trap
.param period=236.742p edge=40p before=-5 after=5 step=17.25n
.param qdelay_a={period/4 + before/360*period}
.param qdelay_b={period/4 + after/360*period}

* SUPPLIES
vsup_a vdda 0 {vdda}
vsup_d vdd 0 {vdd}
vi_det vdda vdda_detector 0

* BIAS
xbias vbn iref vdda vdd 0 bias
xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4          $ the pump's reference diode

* I AND Q FROM THE QUADRATURE DIVIDER
* Both sides hang from vdda like the divider's 300 Ohm loads and start at the
* common mode. Positive skew delays Q by more than a quarter period. Q is
* blended from two copies, so that its skew steps from before to after at a
* falling edge of the comparator clock, as a code step does.
vi_p i_src vdda pwl(0 -0.15 {edge/2} 0 {period/2-edge/2} 0 {period/2+edge/2} -0.3 {period-edge/2} -0.3 {period+edge/2} 0) r={edge/2}
vi_n i_srcn vdda pwl(0 -0.15 {edge/2} -0.3 {period/2-edge/2} -0.3 {period/2+edge/2} 0 {period-edge/2} 0 {period+edge/2} -0.3) r={edge/2}
vqa_p qa_p 0 pwl(0 -0.15 {qdelay_a} -0.15 {qdelay_a+edge/2} 0 {qdelay_a+period/2-edge/2} 0 {qdelay_a+period/2+edge/2} -0.3 {qdelay_a+period-edge/2} -0.3 {qdelay_a+period+edge/2} 0) r={qdelay_a+edge/2}
vqa_n qa_n 0 pwl(0 -0.15 {qdelay_a} -0.15 {qdelay_a+edge/2} -0.3 {qdelay_a+period/2-edge/2} -0.3 {qdelay_a+period/2+edge/2} 0 {qdelay_a+period-edge/2} 0 {qdelay_a+period+edge/2} -0.3) r={qdelay_a+edge/2}
vqb_p qb_p 0 pwl(0 -0.15 {qdelay_b} -0.15 {qdelay_b+edge/2} 0 {qdelay_b+period/2-edge/2} 0 {qdelay_b+period/2+edge/2} -0.3 {qdelay_b+period-edge/2} -0.3 {qdelay_b+period+edge/2} 0) r={qdelay_b+edge/2}
vqb_n qb_n 0 pwl(0 -0.15 {qdelay_b} -0.15 {qdelay_b+edge/2} -0.3 {qdelay_b+period/2-edge/2} -0.3 {qdelay_b+period/2+edge/2} 0 {qdelay_b+period-edge/2} 0 {qdelay_b+period+edge/2} -0.3) r={qdelay_b+edge/2}
vblend blend 0 pwl(0 0 {step} 0 {step+edge} 1)
bq_p q_src vdda v=v(qa_p)*(1-v(blend))+v(qb_p)*v(blend)
bq_n q_srcn vdda v=v(qa_n)*(1-v(blend))+v(qb_n)*v(blend)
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
* The clock starts high, resets the comparator at 2.1 ns and decides at
* 9.68 ns, 24.83 ns and 39.98 ns. The skew steps at the reset in between.
vclock clock_src 0 pulse({vdd} 0 2.1n 100p 100p {15.1515n/2-100p} 15.1515n)
rclock clock_src clock 100
xcomparator out_p out_n clock decision vdd 0 comp

.tran 4.7348p 40.1n 0 4.7348p

.control
set num_threads=1
run

* DECISIONS
* The gain and offset come from the output over the last nanosecond before
* the first and the last decision, kick residue included. The settling is
* read from the output 20 ps before the clock rises, where the kick residue
* and the ripple are the same at every decision, because the clock is locked
* to I and Q.
let first = 9.68e-9 - 20e-12
let second = first + 15.1515e-9
let third = second + 15.1515e-9
let output = v(out_p) - v(out_n)
meas tran level_before find output at=$&first
meas tran level_next find output at=$&second
meas tran level_after find output at=$&third
let start = first - 1e-9
meas tran average_before avg output from=$&start to=$&first
let start = third - 1e-9
meas tran average_after avg output from=$&start to=$&third

* GAIN, OFFSET AND SETTLING
let gain_mv_per_deg = (average_after - average_before) / 10 * 1e3
let offset_mv = (average_after + average_before) / 2 * 1e3
let offset_deg = offset_mv / gain_mv_per_deg
let step_residual_pct = (level_after - level_next) / (level_after - level_before) * 100

* RIPPLE
* Peak-to-peak of the 8.448 GHz ripple over two of its periods before the last
* decision. Half of it over the gain is the worst offset that a sampling phase
* can add.
let ripple_start = third - 236.742e-12
meas tran ripple_max max output from=$&ripple_start to=$&third
meas tran ripple_min min output from=$&ripple_start to=$&third
let ripple_mv = (ripple_max - ripple_min) * 1e3
let ripple_deg = ripple_mv / 2 / gain_mv_per_deg

* SKEW AT THE DETECTOR INPUTS
* The phase of the fundamental of differential Q against differential I, less
* 90 deg, over the four I periods before the first and the last decision. Under
* mismatch the buffers add a skew of their own, which the detector rightly
* reports, so its own offset is the output offset over the gain of the step it
* saw, less the mean of the two.
let omega = 2 * pi / 236.742e-12
let i_diff = v(i_p) - v(i_n)
let q_diff = v(q_p) - v(q_n)
let i_cos = i_diff * cos(omega * time)
let i_sin = i_diff * sin(omega * time)
let q_cos = q_diff * cos(omega * time)
let q_sin = q_diff * sin(omega * time)
let window_end = first
let window_start = first - 4 * 236.742e-12
meas tran i_cos_before integ i_cos from=$&window_start to=$&window_end
meas tran i_sin_before integ i_sin from=$&window_start to=$&window_end
meas tran q_cos_before integ q_cos from=$&window_start to=$&window_end
meas tran q_sin_before integ q_sin from=$&window_start to=$&window_end
let window_end = third
let window_start = third - 4 * 236.742e-12
meas tran i_cos_after integ i_cos from=$&window_start to=$&window_end
meas tran i_sin_after integ i_sin from=$&window_start to=$&window_end
meas tran q_cos_after integ q_cos from=$&window_start to=$&window_end
meas tran q_sin_after integ q_sin from=$&window_start to=$&window_end
let skew_before = ph((q_cos_before + j(q_sin_before)) / (i_cos_before + j(i_sin_before))) * 180 / pi - 90
let skew_after = ph((q_cos_after + j(q_sin_after)) / (i_cos_after + j(i_sin_after))) * 180 / pi - 90
let input_skew_deg = (skew_before + skew_after) / 2
let input_step_deg = skew_after - skew_before
let detector_offset_deg = offset_mv / (average_after - average_before) / 1e3 * input_step_deg - input_skew_deg

* LEVELS AND CURRENT
meas tran i_avg avg i(vi_det) from=$&start to=$&third
meas tran out_p_avg avg v(out_p) from=$&start to=$&third
meas tran out_n_avg avg v(out_n) from=$&start to=$&third
let out_cm = (out_p_avg + out_n_avg) / 2
let iqdet_ma = i_avg * 1e3
echo "gain_mv_per_deg = $&gain_mv_per_deg"
echo "offset_mv = $&offset_mv"
echo "offset_deg = $&offset_deg"
echo "step_residual_pct = $&step_residual_pct"
echo "ripple_mv = $&ripple_mv"
echo "ripple_deg = $&ripple_deg"
echo "input_skew_deg = $&input_skew_deg"
echo "input_step_deg = $&input_step_deg"
echo "detector_offset_deg = $&detector_offset_deg"
echo "out_cm_v = $&out_cm"
echo "iqdet_ma = $&iqdet_ma"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
