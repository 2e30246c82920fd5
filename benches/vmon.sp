vmon tuning-voltage monitor thresholds
.param period=15.1515n
.include ../circuits/comp.spice
.include ../circuits/vmon.spice

.option warn=1 method=trap

* SUPPLIES
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_src clk 100

* TUNING VOLTAGE
* The filter output is stood in for by its last section, R3 and C3.
vtune tune_src 0 0.575
xr3 tune_src vtune 0 rppd w=1u l=3.62u                  $ 1 kOhm
xc3 vtune 0 cap_cmim w=25.8u l=25.75u                   $ 1 pF

xdut vtune clk above below vdd 0 vmon

* LOGIC INPUT STAND-INS
xabove_n above_logic above 0 0 sg13_lv_nmos w=0.74u l=0.13u
xabove_p above_logic above vdd_logic vdd_logic sg13_lv_pmos w=1.12u l=0.13u
xbelow_n below_logic below 0 0 sg13_lv_nmos w=0.74u l=0.13u
xbelow_p below_logic below vdd_logic vdd_logic sg13_lv_pmos w=1.12u l=0.13u
c_wa above 0 5f                                           $ 50 um of metal 2 to the logic, estimate
c_wb below 0 5f                                           $ 50 um of metal 2 to the logic, estimate

.tran 10p {6*period} 0 75p

.control
set num_threads=1

* LADDER TAPS
* The taps are ratios of vdd, so the comparators are tested 15 mV either side of
* the taps themselves as well as at three fixed levels.
op
set ref_high = "$&v(xdut.ref_high)"
set ref_low = "$&v(xdut.ref_low)"
echo "ref_high_v = $ref_high"
echo "ref_low_v = $ref_low"
let high_minus = $ref_high - 0.015
let high_plus = $ref_high + 0.015
let low_minus = $ref_low - 0.015
let low_plus = $ref_low + 0.015

* DECISIONS
* The four decisions after the first two clock edges must all match the level.
set supply = "$&v(vdd)"
set wrong = 0
set kick = 0
foreach level 0.40 $&low_minus $&low_plus 0.575 $&high_minus $&high_plus 0.75
  alter vtune dc = $level
  run
  let expect_above = $level gt $ref_high
  let expect_below = $level lt $ref_low
  let wrong_here = 0
  foreach edge 3 4 5 6
    let t_read = $edge * 15.1515e-9 - 0.3e-9
    meas tran above_v find v(above) at=$&t_read
    meas tran below_v find v(below) at=$&t_read
    let above_bit = above_v gt $supply/2
    let below_bit = below_v gt $supply/2
    let wrong_here = wrong_here + (above_bit ne expect_above) + (below_bit ne expect_below)
  end
  meas tran kick_pp pp v(vtune) from=30.303n to=90.909n
  let kick_mv = kick_pp * 1000
  let total = $wrong + wrong_here
  set wrong = "$&total"
  let kick_worst = $kick * ($kick ge kick_mv) + kick_mv * (kick_mv gt $kick)
  set kick = "$&kick_worst"
  let level_mv = $level * 1000
  echo "level $&level_mv mV: above $&above_bit below $&below_bit"
end
echo "vmon_wrong_decisions = $wrong"
echo "vtune_kick_mv_pp = $kick"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
