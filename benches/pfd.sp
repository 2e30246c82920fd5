pfd phase sweep at the typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
.param period=3.78788n edge=50p
.option warn=1 method=trap

.include ../circuits/pfd.spice
.include ../circuits/cp.spice

* SUPPLIES
vpfd vdd_pfd 0 {vdd}

* REFERENCE AND FEEDBACK
* fb starts 1 ns after ref so that a negative delay needs no negative time.
vref ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref ref_src ref 100
vfb fb_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rfb fb_src fb 100

* DEVICE UNDER TEST
xdut ref fb up dn vdd_pfd 0 pfd

* PUMP AS THE LOAD
* Nominal current setting (icp 0111), vout held at the lock point.
vcp vdd_cp 0 {vdd}
iiref vdd_cp iref 50u
vk0 icp0 0 {vdd}
vk1 icp1 0 {vdd}
vk2 icp2 0 {vdd}
vk3 icp3 0 0
ven en 0 {vdd}
vout vout 0 0.575
xcp up dn vout icp0 icp1 icp2 icp3 en iref vdd_cp 0 cp

.tran 1p 20n 0 18.9p

.control
set num_threads=1
let delays = vector(5)
let delays[0] = -200p
let delays[1] = -50p
let delays[2] = 0
let delays[3] = 50p
let delays[4] = 200p
let start = 4*3.78788n + 0.5n
let index = 0
while index lt length(delays)
  let delay = delays[index]
  let fb_delay = 1n + delay
  alter @vfb[pulse] = [ 0 1.2 $&fb_delay 50p 50p 1.84394n 3.78788n ]
  run
  let up_width = 0
  let dn_width = 0
  meas tran up_width trig v(up) val=0.6 rise=1 td=$&start targ v(up) val=0.6 fall=1 td=$&start
  meas tran dn_width trig v(dn) val=0.6 rise=1 td=$&start targ v(dn) val=0.6 fall=1 td=$&start
  meas tran i_avg avg i(vpfd) from=$&start to=$&start+3.78788n
  let delay_ps = delay*1e12
  let up_ps = up_width*1e12
  let dn_ps = dn_width*1e12
  let difference_ps = up_ps - dn_ps
  let idd_ua = -i_avg*1e6
  echo "fb_delay_ps = $&delay_ps"
  echo "up_width_ps = $&up_ps"
  echo "dn_width_ps = $&dn_ps"
  echo "up_minus_dn_ps = $&difference_ps"
  let reset_ps = (up_ps lt dn_ps)*up_ps + (up_ps ge dn_ps)*dn_ps
  echo "reset_width_ps = $&reset_ps"
  echo "idd_pfd_ua = $&idd_ua"
  rusage time
  let index = index + 1
end

* INPUT CAPACITANCE
* Charge drawn through the source resistor over one rising edge, the
* Miller charge of the first inverter included.
let edge_start = 1n + 4*3.78788n
let edge_stop = edge_start + 400p
meas tran q_ref integ i(vref) from=$&edge_start to=$&edge_stop
meas tran q_fb integ i(vfb) from=$&edge_start+200p to=$&edge_stop+200p
let c_ref_ff = -q_ref/1.2*1e15
let c_fb_ff = -q_fb/1.2*1e15
echo "c_ref_ff = $&c_ref_ff"
echo "c_fb_ff = $&c_fb_ff"
let sim_time_ns = length(delays)*20
echo "sim_time_ns = $&sim_time_ns"
rusage totalcputime
.endc
.end
