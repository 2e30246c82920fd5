iqdet gain and offset at the typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
.param period=236.742p edge=40p
.option warn=1 method=trap

.include ../circuits/obuf.spice
.include ../circuits/iqdet.spice
.include ../circuits/comp.spice

* SUPPLIES
vanalog vdda 0 {vdda}
vdigital vdd 0 {vdd}
vdetector vdda vdda_detector 0

* TAIL BIAS
* Stands in for the bias block, which does not exist yet.
ibias vdda vbn 250u
xq_bias vbn vbn bias_emitter 0 npn13G2 Nx=1
xr_bias bias_emitter 0 0 rppd w=1u l=3u

* I AND Q SOURCES
* CML from the divider, 2.2 to 2.5 V a side behind 50 Ohm. The Q delay is
* set by alter in the loop below.
vi_p i_src_p 0 pulse({vdda-0.3} {vdda} 100p {edge} {edge} {period/2-edge} {period})
vi_n i_src_n 0 pulse({vdda} {vdda-0.3} 100p {edge} {edge} {period/2-edge} {period})
vq_p q_src_p 0 pulse({vdda-0.3} {vdda} 159.2p {edge} {edge} {period/2-edge} {period})
vq_n q_src_n 0 pulse({vdda} {vdda-0.3} 159.2p {edge} {edge} {period/2-edge} {period})
ri_p i_src_p i_in_p 50
ri_n i_src_n i_in_n 50
rq_p q_src_p q_in_p 50
rq_n q_src_n q_in_n 50

* OUTPUT BUFFERS
xbuffer_i i_in_p i_in_n i_p i_n lo_ip lo_in vbn vdda vdd 0 obuf
xbuffer_q q_in_p q_in_n q_p q_n lo_qp lo_qn vbn vdda vdd 0 obuf

* MIXER SWITCH LOAD
vmixer mixer 0 0.6
xm_ip_1 mixer lo_ip mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_ip_2 mixer lo_ip mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_in_1 mixer lo_in mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_in_2 mixer lo_in mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_qp_1 mixer lo_qp mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_qp_2 mixer lo_qp mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_qn_1 mixer lo_qn mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_qn_2 mixer lo_qn mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
c_pin_ip lo_ip 0 10f
c_pin_in lo_in 0 10f
c_pin_qp lo_qp 0 10f
c_pin_qn lo_qn 0 10f

* DEVICE UNDER TEST
xdut i_p i_n q_p q_n out_p out_n vbn vdda_detector vdd 0 iqdet

* COMPARATOR
vclock clock_src 0 pulse(0 {vdd} 2n 100p 100p {15.1515n/2-100p} 15.1515n)
rclock clock_src clock 100
xcomparator out_p out_n clock decision vdd 0 comp

.tran 1p 50n 0 1.18p

.control
set num_threads=1

* SKEW SWEEP
* Positive skew delays Q by more than a quarter period. Each figure is
* averaged over exactly one comparator period, so that the kickback averages out.
let period = 236.742e-12
compose skews values -5 0 5
let result = vector(3)
let index = 0
while index < 3
  let skew = skews[index]
  let q_delay = 100e-12 + period/4 + skew/360*period
  alter @vq_p[pulse] = [ 2.2 2.5 $&q_delay 40p 40p 78.371p 236.742p ]
  alter @vq_n[pulse] = [ 2.5 2.2 $&q_delay 40p 40p 78.371p 236.742p ]
  run
  meas tran out_p_avg avg v(out_p) from=34.7273n to=49.8788n
  meas tran out_n_avg avg v(out_n) from=34.7273n to=49.8788n
  meas tran i_avg avg i(vdetector) from=34.7273n to=49.8788n
  meas tran decision_last find v(decision) at=49.8n
  let out_diff = out_p_avg - out_n_avg
  let result[index] = out_diff
  let out_mv = out_diff*1e3
  let cm_v = (out_p_avg + out_n_avg)/2
  let ia_ma = i_avg*1e3
  echo "skew_deg = $&skew"
  echo "out_diff_mv = $&out_mv"
  echo "out_cm_v = $&cm_v"
  echo "idd_vdda_ma = $&ia_ma"
  echo "decision = $&decision_last"
  let index = index + 1
end

* GAIN AND OFFSET
let gain = (result[2] - result[0])/10*1e3
let offset = result[1]*1e3
let offset_deg = result[1]*1e3/gain
echo "gain_mv_per_deg = $&gain"
echo "offset_mv = $&offset"
echo "offset_deg = $&offset_deg"
rusage
.endc
.end
