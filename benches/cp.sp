cp up and down currents over the tuning window

.include ../circuits/cp.spice
.option warn=1

* SUPPLY AND PUMP REFERENCE
* iref is the bias block's 50 uA with the output resistance of its hv PMOS.
vsup vdd 0 {vdd}
iiref vdd iref 50u
riref vdd iref 10meg

* INPUTS
.param up_on=0 dn_on=0 low_bits=1 top_bit=0
vup up_src 0 {vdd*up_on}
rup up_src up 100
vdn dn_src 0 {vdd*dn_on}
rdn dn_src dn 100
vk0 k0_src 0 {vdd*low_bits}
rk0 k0_src icp0 1k
vk1 k1_src 0 {vdd*low_bits}
rk1 k1_src icp1 1k
vk2 k2_src 0 {vdd*low_bits}
rk2 k2_src icp2 1k
vk3 k3_src 0 {vdd*top_bit}
rk3 k3_src icp3 1k
ven en_src 0 {vdd}
ren en_src en 1k

* DEVICE UNDER TEST
xdut up dn vout icp0 icp1 icp2 icp3 en iref vdd 0 cp
vout vout_src 0 0.575
rout vout_src vout 1

.control
set num_threads=1

* NOMINAL CODE
alterparam up_on=1
reset
dc vout 0.40 0.75 5m
let up_nom = i(vout)
alterparam up_on=0
alterparam dn_on=1
reset
dc vout 0.40 0.75 5m
let dn_nom = -i(vout)
alterparam dn_on=0

* TOP CODE
alterparam top_bit=1
alterparam up_on=1
reset
dc vout 0.40 0.75 5m
let up_top = i(vout)
alterparam up_on=0
alterparam dn_on=1
reset
dc vout 0.40 0.75 5m
let dn_top = -i(vout)
alterparam dn_on=0

* BOTTOM CODE
alterparam low_bits=0
alterparam top_bit=0
alterparam up_on=1
reset
dc vout 0.40 0.75 5m
let up_bottom = i(vout)
alterparam up_on=0
alterparam dn_on=1
reset
dc vout 0.40 0.75 5m
let dn_bottom = -i(vout)

* FIGURES
let match_nom = 200*(dc1.up_nom - dc2.dn_nom)/(dc1.up_nom + dc2.dn_nom)
let match_top = 200*(dc3.up_top - dc4.dn_top)/(dc3.up_top + dc4.dn_top)
let match_bottom = 200*(dc5.up_bottom - dc6.dn_bottom)/(dc5.up_bottom + dc6.dn_bottom)
let up_dn_match_pct = max(vecmax(abs(match_nom)), vecmax(abs(match_top)))
let match_bottom_pct = vecmax(abs(match_bottom))
let i_nom_ua = 0.5e6*(dc1.up_nom[35] + dc2.dn_nom[35])
let i_top_ua = 0.5e6*(dc3.up_top[35] + dc4.dn_top[35])
let i_bottom_ua = 0.5e6*(dc5.up_bottom[35] + dc6.dn_bottom[35])
let i_top_min_ua = 1e6*min(vecmin(dc3.up_top), vecmin(dc4.dn_top))
echo "up_dn_match_pct = $&up_dn_match_pct"
echo "match_bottom_pct = $&match_bottom_pct"
echo "i_nom_ua = $&i_nom_ua"
echo "i_top_ua = $&i_top_ua"
echo "i_top_min_ua = $&i_top_min_ua"
echo "i_bottom_ua = $&i_bottom_ua"

* SWITCH VOLTAGES
* The largest voltage between any two terminals of the four steering switches over
* every sweep. The kit reports no thin-oxide over-voltage, so it is measured here.
define span(w, x, y, z) max(max(w, x), max(y, z)) - min(min(w, x), min(y, z))
set switch_peak = 0
foreach sweep dc1 dc2 dc3 dc4 dc5 dc6
  setplot $sweep
  let ground = 0 * v(vdd)
  let up_out = vecmax(span(v(vout), v(xdut.upb), v(xdut.uo), v(vdd)))
  let up_dummy = vecmax(span(v(xdut.dummy), v(xdut.upd), v(xdut.uo), v(vdd)))
  let down_out = vecmax(span(v(vout), v(xdut.dnd), v(xdut.do), ground))
  let down_dummy = vecmax(span(v(xdut.dummy), v(xdut.dnb), v(xdut.do), ground))
  let worst = max(max($switch_peak, up_out), max(up_dummy, max(down_out, down_dummy)))
  set switch_peak = "$&worst"
end
echo "switch_peak_v = $switch_peak"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
