div4 and qload on the quadrature divider's outputs, c2c into tspc
.option warn=1 method=trap
.param tin=236.742p edge=40p

* SUPPLIES
vsup_a vdda 0 {vdda}
vsup_d vdd 0 {vdd}
vi_div vdda vdda_div 0
vi_q vdda vdda_q 0
vi_ca vdda vdda_c 0
vi_cd vdd vdd_c 0

* BIAS
xbias vbn iref vdda vdd 0 bias
xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4          $ the pump's reference diode

* I AND Q FROM THE QUADRATURE DIVIDER
* Both sides hang from vdda like the divider's 300 Ohm loads and start at the
* common mode. Q follows I by a quarter period.
vi_p i_src vdda pwl(0 -0.15 {edge/2} 0 {tin/2-edge/2} 0 {tin/2+edge/2} -0.3 {tin-edge/2} -0.3 {tin+edge/2} 0) r={edge/2}
vi_n i_srcn vdda pwl(0 -0.15 {edge/2} -0.3 {tin/2-edge/2} -0.3 {tin/2+edge/2} 0 {tin-edge/2} 0 {tin+edge/2} -0.3) r={edge/2}
vq_p q_src vdda pwl(0 -0.15 {tin/4} -0.15 {tin/4+edge/2} 0 {3*tin/4-edge/2} 0 {3*tin/4+edge/2} -0.3 {5*tin/4-edge/2} -0.3 {5*tin/4+edge/2} 0) r={tin/4+edge/2}
vq_n q_srcn vdda pwl(0 -0.15 {tin/4} -0.15 {tin/4+edge/2} -0.3 {3*tin/4-edge/2} -0.3 {3*tin/4+edge/2} 0 {5*tin/4-edge/2} 0 {5*tin/4+edge/2} -0.3) r={tin/4+edge/2}
ri_p i_src in_p 50
ri_n i_srcn in_n 50
rq_p q_src qin_p 50
rq_n q_srcn qin_n 50

* BLOCKS
xdiv in_p in_n d4_p d4_n vbn vdda_div 0 div4
xqload qin_p qin_n vbn vdda_q 0 qload
xc2c d4_p d4_n f1056 vbn vdda_c vdd_c 0 c2c
xtspc f1056 f528 vdd 0 tspc

.tran 2.3674p 9n 0 2.3674p

.control
set num_threads=1
run
let t_start = 4e-9
let supply = v(vdd)[0]
let threshold = supply / 2
let diff_in = v(in_p) - v(in_n)
let diff_d4 = v(d4_p) - v(d4_n)

* DIVISION
* Four periods of the divider and the converter after 4 ns, timed against
* sixteen input periods.
meas tran in_first when diff_in=0 rise=1 td=$&t_start
meas tran in_last when diff_in=0 rise=17 td=$&t_start
meas tran d4_first when diff_d4=0 rise=1 td=$&t_start
meas tran d4_last when diff_d4=0 rise=5 td=$&t_start
meas tran c2c_first when v(f1056)=$&threshold rise=1 td=$&t_start
meas tran c2c_fall when v(f1056)=$&threshold fall=1 td=$&c2c_first
meas tran c2c_last when v(f1056)=$&threshold rise=5 td=$&t_start
meas tran tspc_first when v(f528)=$&threshold rise=1 td=$&t_start
meas tran tspc_last when v(f528)=$&threshold rise=2 td=$&t_start
let t_measured = (in_last - in_first) / 16
let div4_ratio = (d4_last - d4_first) / 4 / t_measured
let c2c_ratio = (c2c_last - c2c_first) / 4 / t_measured
let tspc_ratio = (tspc_last - tspc_first) / t_measured
let c2c_duty_pct = 100 * (c2c_fall - c2c_first) / (c2c_last - c2c_first) * 4
meas tran c2c_high max v(f1056) from=$&c2c_first to=$&c2c_last
meas tran c2c_low min v(f1056) from=$&c2c_first to=$&c2c_last
meas tran d4_high max v(d4_p) from=$&c2c_first to=$&c2c_last
meas tran d4_low min v(d4_p) from=$&c2c_first to=$&c2c_last
let d4_swing = d4_high - d4_low

* A divider works when each stage runs at its own ratio and c2c swings rail to rail.
let ratios_ok = (abs(div4_ratio - 4) lt 0.01) & (abs(c2c_ratio - 4) lt 0.01) & (abs(tspc_ratio - 8) lt 0.02)
let swing_ok = (c2c_high gt 0.9 * supply) & (c2c_low lt 0.1 * supply)
let divides = ratios_ok & swing_ok
echo "div4_ratio = $&div4_ratio"
echo "c2c_ratio = $&c2c_ratio"
echo "tspc_ratio = $&tspc_ratio"
echo "divides = $&divides"
echo "c2c_duty_pct = $&c2c_duty_pct"
echo "c2c_high_v = $&c2c_high"
echo "c2c_low_v = $&c2c_low"
echo "div4_swing_v = $&d4_swing"

* CURRENTS
* Over whole output periods.
meas tran i_div avg i(vi_div) from=$&c2c_first to=$&c2c_last
meas tran i_q avg i(vi_q) from=$&c2c_first to=$&c2c_last
meas tran i_ca avg i(vi_ca) from=$&c2c_first to=$&c2c_last
meas tran i_cd avg i(vi_cd) from=$&c2c_first to=$&c2c_last
let div4_ma = i_div * 1e3
let qload_ma = i_q * 1e3
let c2c_vdda_ma = i_ca * 1e3
let c2c_vdd_ma = i_cd * 1e3
echo "div4_ma = $&div4_ma"
echo "qload_ma = $&qload_ma"
echo "c2c_vdda_ma = $&c2c_vdda_ma"
echo "c2c_vdd_ma = $&c2c_vdd_ma"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
