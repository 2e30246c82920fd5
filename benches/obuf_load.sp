obuf pins into the stated mixer-switch load

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
.param period=236.742p edge=40p
.param high={vdda} low={vdda-0.3} mid={vdda-0.15}

.include ../circuits/bias.spice
.include ../circuits/obuf.spice

* SUPPLIES AND BIAS
vanalog vdda 0 {vdda}
vdigital vdd 0 {vdd}
xbias vbn iref vdda vdd 0 bias
xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4        $ the pump's reference diode

* INPUT
* CML from the divider behind 50 Ohm, both sides starting at the common mode so
* that the pins start centred on lo_bias.
vin_p src_p 0 pwl(0 {mid} {edge/2} {high} {period/2-edge/2} {high} {period/2+edge/2} {low}
+ {period-edge/2} {low} {period+edge/2} {high}) r={edge/2}
vin_n src_n 0 pwl(0 {mid} {edge/2} {low} {period/2-edge/2} {low} {period/2+edge/2} {high}
+ {period-edge/2} {high} {period+edge/2} {low}) r={edge/2}
rs_p src_p in_p 50
rs_n src_n in_n 50

xdut in_p in_n out_p out_n pin_p pin_n vbn vdda vdd 0 obuf

* MIXER SWITCH LOAD
vmixer mixer 0 0.6
xm_p_1 mixer pin_p mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_p_2 mixer pin_p mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_n_1 mixer pin_n mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm_n_2 mixer pin_n mixer 0 sg13_lv_nmos w=20u l=0.13u ng=10
c_pin_p pin_p 0 10f
c_pin_n pin_n 0 10f
c_out_p out_p 0 30f                                      $ detector input
c_out_n out_n 0 30f

.tran 1p 50n 0 1.18p
.control
set num_threads=1
run
meas tran gate_high_v max v(pin_p) from=40n to=50n
meas tran gate_low_v min v(pin_p) from=40n to=50n
let pin_diff = v(pin_p) - v(pin_n)
meas tran pin_swing_vpp pp pin_diff from=40n to=50n
let switch_on = gate_high_v - 0.6
let switch_off = gate_low_v - 0.6
echo "switch_on_vgs = $&switch_on"
echo "switch_off_vgs = $&switch_off"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
