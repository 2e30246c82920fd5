pfd reset pulse, dead zone and hold into the charge pump

.include ../circuits/pfd.spice
.include ../circuits/cp.spice
.option warn=1 reltol=2e-4
.param period=3.78788n edge=50p
.param fb_start=1n

* SUPPLY AND PUMP REFERENCE
vsup vdd 0 {vdd}
iiref vdd iref 50u
riref vdd iref 10meg

* REFERENCE AND DIVIDED CLOCK
vref ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref ref_src ref 100
vfb fb_src 0 pulse(0 {vdd} {fb_start} {edge} {edge} {period/2-edge} {period})
rfb fb_src fb 100

* DEVICE UNDER TEST AND PUMP LOAD
vk0 icp0 0 {vdd}
vk1 icp1 0 {vdd}
vk2 icp2 0 {vdd}
vk3 icp3 0 0
ven en 0 {vdd}
xdut ref fb up dn vdd 0 pfd
xcp up dn vout icp0 icp1 icp2 icp3 en iref vdd 0 cp
vhold hold 0 0.575
rhold hold vout 1

.tran 5p 23.8n 0 20p

.control
set num_threads=1
let period = 3.78788e-9
let found = vector(7)
let from = 1e-9 + 3*period - 0.5e-9
let to = from + 3*period
let edge_at = 1e-9 + 5*period - 0.5e-9

* DIVIDED CLOCK 10 PS LATE
alterparam fb_start = 1.01n
reset
run
let half = 0.5*v(vdd)[0]
meas tran q_late integ i(vhold) from=$&from to=$&to
meas tran dn_late trig v(dn) val=$&half rise=1 td=$&edge_at targ v(dn) val=$&half fall=1 td=$&edge_at
let found[0] = q_late
let found[1] = dn_late

* DIVIDED CLOCK 10 PS EARLY
alterparam fb_start = 0.99n
reset
run
let half = 0.5*v(vdd)[0]
meas tran q_early integ i(vhold) from=$&from to=$&to
meas tran up_early trig v(up) val=$&half rise=1 td=$&edge_at targ v(up) val=$&half fall=1 td=$&edge_at
let found[2] = q_early
let found[3] = up_early

* FIRST THREE DIVIDED EDGES MISSING
* up is set by the first reference edge and must hold for three periods until
* the divided clock arrives. The pump's turn-on is read on the same edge.
alterparam fb_start = 12.36364n
reset
run
let half = 0.5*v(vdd)[0]
meas tran up_set when v(up)=$&half rise=1
let up_set_start = up_set + 0.5e-9
let up_set_end = 1e-9 + 3*period
meas tran up_hold min v(up) from=$&up_set_start to=$&up_set_end
meas tran i_full find i(vhold) at=2.5e-9
let i_90 = 0.9*i_full
meas tran pump_on when i(vhold)=$&i_90 rise=1
let found[4] = pump_on - up_set
let found[5] = up_hold
let found[6] = i_full

* FIGURES
let widths = vector(2)
let widths[0] = found[1]
let widths[1] = found[3]
let reset_width_ps = 1e12*vecmin(widths)
let turn_on_ps = 1e12*found[4]
let reset_margin_ps = reset_width_ps - turn_on_ps
let small_error_gain = (found[0] - found[2])/(20e-12*3*found[6])
let up_hold_v = found[5]
echo "reset_width_ps = $&reset_width_ps"
echo "turn_on_ps = $&turn_on_ps"
echo "reset_margin_ps = $&reset_margin_ps"
echo "small_error_gain = $&small_error_gain"
echo "up_hold_v = $&up_hold_v"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
