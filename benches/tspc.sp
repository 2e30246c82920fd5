tspc and sdiv feedback dividers driven by the converter's output stage
.option warn=1 method=trap

.include ../circuits/tspc.spice
.include ../circuits/sdiv.spice
.include ../circuits/pfd.spice

* SUPPLIES
vdriver vdd_driver 0 {vdd}
vtspc vdd_tspc 0 {vdd}
vsdiv vdd_sdiv 0 {vdd}
vpfd vdd_pfd 0 {vdd}

* CLOCK FROM THE CML-TO-CMOS CONVERTER
* The two output inverters of c2c, at their own sizes, give the real edge and source
* impedance. The control loop below rewrites the pulse for each clock frequency.
vck ck_src 0 pulse(0 {vdd} 0 100p 100p 373.5p 947p)
xdrive_p1 mid ck_src vdd_driver vdd_driver sg13_lv_pmos w=2u l=0.13u
xdrive_n1 mid ck_src 0 0 sg13_lv_nmos w=1u l=0.13u
xdrive_p2 ck mid vdd_driver vdd_driver sg13_lv_pmos w=4u l=0.13u
xdrive_n2 ck mid 0 0 sg13_lv_nmos w=2u l=0.13u
c_wire ck 0 3f                                            $ 30 um of metal 2 from c2c, estimate

* DIVIDERS
xtspc ck half vdd_tspc 0 tspc
xsdiv half fb vdd_sdiv 0 sdiv

* PFD AS THE LOAD ON FB
* ref is held low, so dn latches high once and only the fb buffer keeps switching.
xpfd 0 fb up dn vdd_pfd 0 pfd

.control
set num_threads=1
op
set supply = "$&v(vdd_tspc)"
set fmax_ghz = 0
set dividing = 1
foreach mhz 1056 1300 2000
  let period = 1e-6/$mhz
  let high_time = period/2 - 100p
  let max_step = period/50
  let stop = 26*period
  let start = 10*period
  set stop = "$&stop"
  set start = "$&start"
  set max_step = "$&max_step"
  alter @vck[pulse] = [ 0 $supply 0 100p 100p $&high_time $&period ]
  tran 1p $stop 0 $max_step

* Four output periods of tspc and two of sdiv after ten clock cycles. The spans are
* cleared first because a failed measurement keeps its old value.
  let threshold = $supply/2
  let half_span = 0
  let fb_span = 0
  meas tran half_span trig v(half) val=$&threshold rise=1 td=$start targ v(half) val=$&threshold rise=5 td=$start
  meas tran fb_span trig v(fb) val=$&threshold rise=1 td=$start targ v(fb) val=$&threshold rise=3 td=$start
  meas tran half_max max v(half) from=$start to=$stop
  meas tran half_min min v(half) from=$start to=$stop
  let half_ratio = $mhz*1e6*half_span/4
  let fb_ratio = $mhz*1e6*fb_span/2

* A divider works when its output runs at exactly half its clock with full swing.
  let swing_ok = (half_max gt 0.85*$supply) & (half_min lt 0.15*$supply)
  let works = (abs(half_ratio - 2) lt 0.01) & (abs(fb_ratio - 4) lt 0.01) & swing_ok
  let ghz = $mhz*1e-3
  echo "tspc_ratio_$mhz = $&half_ratio"
  echo "sdiv_ratio_$mhz = $&fb_ratio"
  if $mhz eq 1056
    meas tran i_tspc avg i(vtspc) from=$start to=$stop
    meas tran i_sdiv avg i(vsdiv) from=$start to=$stop
    let tspc_ua = -i_tspc*1e6
    let sdiv_ua = -i_sdiv*1e6
    echo "idd_tspc_ua = $&tspc_ua"
    echo "idd_sdiv_ua = $&sdiv_ua"

* Clock to output, each output edge from the clock edge before it
    meas tran half_rise when v(half)=$&threshold rise=1 td=$start
    meas tran half_fall when v(half)=$&threshold fall=1 td=$start
    let rise_from = half_rise - 1e-6/$mhz
    let fall_from = half_fall - 1e-6/$mhz
    meas tran ck_before_rise when v(ck)=$&threshold rise=1 td=$&rise_from
    meas tran ck_before_fall when v(ck)=$&threshold rise=1 td=$&fall_from
    let delay_ps = 0.5e12*(half_rise - ck_before_rise + half_fall - ck_before_fall)
    echo "tspc_delay_ps = $&delay_ps"
  end

* The figure is the highest frequency below which every step divided.
  let still = $dividing & works
  set dividing = "$&still"
  if still
    set fmax_ghz = "$&ghz"
  end
end
echo "tspc_fmax_ghz = $fmax_ghz"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
