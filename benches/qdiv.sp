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
* 1 fF more on both I wires alone moves the mid-code skew by about -0.37 degrees.
vkick kick 0 pulse(0 1 20p 20p)
c_kick_ip kick i_p 2f
c_kick_in i_n 0 2f
c_kick_qp q_p 0 2f
c_kick_qn q_n 0 2f

* LAYOUT SENSITIVITIES
* Zero in signoff runs. Runs by hand set one of them with --at (for example
* --at sense_i=1e-15) to read how far a layout asymmetry moves the mid-code skew.
.param sense_i=0 sense_q=0 sense_single=0 sense_couple=0 sense_cross=0 sense_clock=0 sense_clock_in=0
.param sense_master=0 sense_slave=0 sense_hold=0
c_sense_ip i_p 0 {sense_i}
c_sense_in i_n 0 {sense_i}
c_sense_qp q_p 0 {sense_q}
c_sense_qn q_n 0 {sense_q}
c_sense_single i_p 0 {sense_single}
c_sense_couple_p i_p q_p {sense_couple}
c_sense_couple_n i_n q_n {sense_couple}
c_sense_cross_p i_p q_n {sense_cross}
c_sense_cross_n i_n q_p {sense_cross}
c_sense_clock xqdiv.clock_p 0 {sense_clock}
c_sense_clock_in ck_p 0 {sense_clock_in}
c_sense_master_track xqdiv.master_track 0 {sense_master}
c_sense_master_hold xqdiv.master_hold 0 {sense_master}
c_sense_slave_track xqdiv.slave_track 0 {sense_slave}
c_sense_slave_hold xqdiv.slave_hold 0 {sense_slave}
c_sense_hold xqdiv.tail_master_hold 0 {sense_hold}

.save v(i_p) v(i_n) v(q_p) v(q_n) v(pin_ip) v(pin_in) v(pin_qp) v(pin_qn) i(vi_qdiv) v(vbn)
.save v(xqdiv.tail_bias) v(xqdiv.reference) v(xqdiv.degen_reference)
.save v(xqdiv.cascode_bias) v(xqdiv.cascode_diode) v(xqdiv.degen_cascode)
.save v(xqdiv.master_track) v(xqdiv.tail_master_track) v(xqdiv.degen_master_track)
.save v(xqdiv.master_hold) v(xqdiv.tail_master_hold) v(xqdiv.degen_master_hold)
.save v(xqdiv.slave_track) v(xqdiv.tail_slave_track) v(xqdiv.degen_slave_track)
.save v(xqdiv.slave_hold) v(xqdiv.tail_slave_hold) v(xqdiv.degen_slave_hold)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let t_clock = 1 / 8.448e9
let t_step = t_clock / 50
let t_stop = 3e-9 + 10 * t_clock

* CODES 0, 127 AND 64
* benches/qdiv_figures.py reads the three wave files after the run.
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
  tran $&t_step $&t_stop 0 $&t_step
  wrdata qdiv_code{$code}.txt v(i_p) v(i_n) v(q_p) v(q_n) v(pin_ip) v(pin_in) v(pin_qp) v(pin_qn) i(vi_qdiv)
  + v(vbn) v(xqdiv.tail_bias) v(xqdiv.reference) v(xqdiv.degen_reference)
  + v(xqdiv.cascode_bias) v(xqdiv.cascode_diode) v(xqdiv.degen_cascode)
  + v(xqdiv.master_track) v(xqdiv.tail_master_track) v(xqdiv.degen_master_track)
  + v(xqdiv.master_hold) v(xqdiv.tail_master_hold) v(xqdiv.degen_master_hold)
  + v(xqdiv.slave_track) v(xqdiv.tail_slave_track) v(xqdiv.degen_slave_track)
  + v(xqdiv.slave_hold) v(xqdiv.tail_slave_hold) v(xqdiv.degen_slave_hold)
end
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
