pfd and cp net charge with the reference and divided clock in phase

.include ../circuits/pfd.spice
.include ../circuits/cp.spice
* The figure is the small difference of two pulses of about 130 fC. At the
* default reltol it moved by 0.7 fC between 5 ps and 20 ps steps. At 2e-4 and
* 20 ps it lands within 0.1 fC of the 5 ps run.
.option warn=1 reltol=2e-4
.param period=3.78788n edge=50p
.param ref_start=1n fb_start=1n ref_first=0 fb_first=0

* SUPPLY AND PUMP REFERENCE
vsup vdd 0 {vdd}
iiref vdd iref 50u
riref vdd iref 10meg

* REFERENCE AND DIVIDED CLOCK
* A late start drops the first edge of the train and puts in one lone pulse
* 0.5 ns late, so the clocks are in phase from the second edge on.
vref ref_train 0 pulse(0 {vdd} {ref_start} {edge} {edge} {period/2-edge} {period})
vref_first ref_src ref_train pulse(0 {vdd*ref_first} 1.5n {edge} {edge} 1.3n 1)
rref ref_src ref 100
vfb fb_train 0 pulse(0 {vdd} {fb_start} {edge} {edge} {period/2-edge} {period})
vfb_first fb_src fb_train pulse(0 {vdd*fb_first} 1.5n {edge} {edge} 1.3n 1)
rfb fb_src fb 100

* DEVICES UNDER TEST
vk0 icp0 0 {vdd}
vk1 icp1 0 {vdd}
vk2 icp2 0 {vdd}
vk3 icp3 0 0
ven en 0 {vdd}
xpfd ref fb up dn vdd 0 pfd
xcp up dn vout icp0 icp1 icp2 icp3 en iref vdd 0 cp
vhold hold 0 0.575                $ filter node held at the lock point
rhold hold vout 1

.tran 5p 27.3n 0 20p

.control
set num_threads=1
let period = 3.78788e-9
let from = 1e-9 + 5*period - 0.5e-9
let to = from + 2*period
let charge = vector(3)

* IN PHASE FROM THE START
run
meas tran q_in_phase integ i(vhold) from=$&from to=$&to
let charge[0] = q_in_phase/2

* DIVIDED CLOCK STARTS LATE
alterparam fb_start = 4.78788n
alterparam fb_first = 1
reset
run
meas tran q_fb_late integ i(vhold) from=$&from to=$&to
let charge[1] = q_fb_late/2

* REFERENCE STARTS LATE
alterparam fb_start = 1n
alterparam fb_first = 0
alterparam ref_start = 4.78788n
alterparam ref_first = 1
reset
run
meas tran q_ref_late integ i(vhold) from=$&from to=$&to
let charge[2] = q_ref_late/2

* FIGURES
let q_offset_fc = charge[0]*1e15
let q_fb_late_fc = charge[1]*1e15
let q_ref_late_fc = charge[2]*1e15
let q_spread_fc = (vecmax(charge) - vecmin(charge))*1e15
echo "q_offset_fc = $&q_offset_fc"
echo "q_fb_late_fc = $&q_fb_late_fc"
echo "q_ref_late_fc = $&q_ref_late_fc"
echo "q_spread_fc = $&q_spread_fc"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
