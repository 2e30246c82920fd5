tspc and sdiv feedback dividers at the typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
.option warn=1 method=trap

.include ../circuits/tspc.spice
.include ../circuits/sdiv.spice
.include ../circuits/pfd.spice

* SUPPLIES
vtspc vdd_tspc 0 {vdd}
vsdiv vdd_sdiv 0 {vdd}
vpfd vdd_pfd 0 {vdd}

* CLOCK FROM THE CML-TO-CMOS CONVERTER
* The control loop below rewrites the pulse for each clock frequency.
vck ck_src 0 pulse(0 {vdd} 0 60p 60p 413.5p 947p)
rck ck_src ck 100

* DIVIDERS
xtspc ck half vdd_tspc 0 tspc
xsdiv half fb vdd_sdiv 0 sdiv

* PFD AS THE LOAD ON FB
* ref is held low, so dn latches high once and only the fb buffer keeps
* switching.
xpfd 0 fb up dn vdd_pfd 0 pfd

.control
set num_threads=1
let frequencies = vector(4)
let frequencies[0] = 1.056e9
let frequencies[1] = 1.5e9
let frequencies[2] = 2.0e9
let frequencies[3] = 2.5e9
let highest_ghz = 0
let sim_time = 0
let index = 0
while index lt length(frequencies)
  let period = 1/frequencies[index]
  let high_time = period/2 - 60p
  let max_step = period/50
  let stop = 44*period
  let start = 12*period
  alter @vck[pulse] = [ 0 1.2 0 60p 60p $&high_time $&period ]
  tran 1p $&stop 0 $&max_step
  let sim_time = sim_time + stop

* Eight output periods of tspc and four of sdiv, after twelve clock cycles.
* The spans are cleared first because a failed measurement keeps its old value.
  let half_span = 0
  let fb_span = 0
  meas tran half_span trig v(half) val=0.6 rise=1 td=$&start targ v(half) val=0.6 rise=9 td=$&start
  meas tran fb_span trig v(fb) val=0.6 rise=1 td=$&start targ v(fb) val=0.6 rise=5 td=$&start
  meas tran half_max max v(half) from=$&start to=$&stop
  meas tran half_min min v(half) from=$&start to=$&stop
  meas tran q_ck integ i(vck) from=$&start to=$&start+period/2
  meas tran i_tspc avg i(vtspc) from=$&start to=$&stop
  meas tran i_sdiv avg i(vsdiv) from=$&start to=$&stop
  let ck_ghz = frequencies[index]*1e-9
  let half_ghz = 8e-9/half_span
  let fb_mhz = 4e-6/fb_span
  let half_ratio = frequencies[index]*half_span/8
  let fb_ratio = frequencies[index]*fb_span/4
  let c_ck_ff = -q_ck/1.2*1e15
  let idd_tspc_ua = -i_tspc*1e6
  let idd_sdiv_ua = -i_sdiv*1e6
  echo "ck_ghz = $&ck_ghz"
  echo "tspc_out_ghz = $&half_ghz"
  echo "tspc_ratio = $&half_ratio"
  echo "fb_mhz = $&fb_mhz"
  echo "fb_ratio = $&fb_ratio"
  echo "tspc_swing_max_v = $&half_max"
  echo "tspc_swing_min_v = $&half_min"
  echo "c_ck_ff = $&c_ck_ff"
  echo "idd_tspc_ua = $&idd_tspc_ua"
  echo "idd_sdiv_ua = $&idd_sdiv_ua"

* tspc divides when its output runs at exactly half the clock with full swing
  if abs(half_ratio - 2) lt 0.01 & half_max gt 1.0 & half_min lt 0.2
    let highest_ghz = ck_ghz
  end
  let index = index + 1
end
echo "tspc_highest_dividing_ghz = $&highest_ghz"
let sim_time_ns = sim_time*1e9
echo "sim_time_ns = $&sim_time_ns"
rusage time
rusage totalcputime
.endc
.end
