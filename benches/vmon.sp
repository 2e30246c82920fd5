vmon tuning-voltage monitor decisions
.param period=15.1515n
.include ../circuits/comp.spice
.include ../circuits/vmon.spice

.option warn=1 method=trap

* SUPPLIES
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CLOCK
* ctrl_clk comes from the logic's clock buffer through about 300 Ohm of driver and wire.
vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_src clk 300
c_wclk clk 0 20f                                          $ 200 um of metal 2 from the logic, estimate

* TUNING VOLTAGE
* The filter output is stood in for by its last section, R3 and C3. The control
* section writes the level sequence into the source.
vtune tune_src 0 pwl(0 0.575 1 0.575)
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

.control
set num_threads=1

* LEVEL SEQUENCE
* From 0.575 V vtune goes to 0.40 V, 15 mV under and over the low tap, 0.575 V,
* 0.75 V, and 15 mV over and under the high tap, so each output is set and cleared
* once. The comparator inputs lag vtune through vmon's isolation, whose time
* constant runs from 1.5 us (fast, hot) to 4.5 us (slow, cold). Each level is held
* until, for any time constant from 1 to 5 us, the inputs would have come nearer
* to it than its distance from the nearest tap less 5 mV, and then for eight more
* cycles, whose last four decisions are read.
* Every vector that outlives an analysis is made before the first one, because
* let writes a new vector into the plot of the last run.
let levels = vector(7)
let expect_above = vector(7)
let expect_below = vector(7)
let hold_cycles = vector(7)
let step_end = vector(7)
let taus = 1e-6 + 0.25e-6 * vector(17)
let lagged = 0 * vector(17) + 0.575
let wave = vector(30)
let ref_high = 0
let ref_low = 0
let supply = 0
let t_cycle = 15.1515e-9
let margin = 0.005
let tap = 0
let allowed = 0
let need = 0
let wait = 0
let distance = 0
let cycles = 0
let t_stop = 0
let step = 0
let k = 0
let edge = 0
let t_read = 0
let wrong = 0
let wrong_here = 0
let kick = 0
let t_from = 0
let t_to = 0
let unread = 0

* LADDER TAPS
* The taps are ratios of vdd, so the levels beside them are read from the
* operating point at 0.575 V.
op
let ref_high = v(xdut.ref_high)
let ref_low = v(xdut.ref_low)
let supply = v(vdd)
echo "ref_high_v = $&ref_high"
echo "ref_low_v = $&ref_low"
if ref_low le 0.2 or ref_high le ref_low + 0.1 or ref_high ge supply - 0.2
  echo "Error: vmon's taps read $&ref_high and $&ref_low V, so the ladder was not found"
  let unread = 1
end
let levels[0] = 0.40
let levels[1] = ref_low - 0.015
let levels[2] = ref_low + 0.015
let levels[3] = 0.575
let levels[4] = 0.75
let levels[5] = ref_high + 0.015
let levels[6] = ref_high - 0.015

if unread eq 0

* HOLD TIMES
let step = 0
while step lt 7
  let expect_above[step] = levels[step] gt ref_high
  let expect_below[step] = levels[step] lt ref_low
  let tap = ref_low
  if abs(levels[step] - ref_high) lt abs(levels[step] - ref_low)
    let tap = ref_high
  end
  let allowed = abs(levels[step] - tap) - margin
  let need = 0
  let k = 0
  while k lt 17
    let distance = abs(lagged[k] - levels[step])
    if distance gt allowed
      let wait = taus[k] * ln(distance / allowed)
      if wait gt need
        let need = wait
      end
    end
    let k = k + 1
  end
  let cycles = ceil(need / t_cycle) + 8
  let hold_cycles[step] = cycles
  let lagged = levels[step] + (lagged - levels[step]) * exp(-cycles * t_cycle / taus)
  let step = step + 1
end

* Each step starts 3 ns after a falling clock edge, away from the clock's own
* breakpoints, with a 10 ns ramp.
let wave[1] = 0.575
let step = 0
while step lt 7
  let wave[4 * step + 2] = t_stop + 3e-9
  let wave[4 * step + 3] = wave[4 * step + 1]
  let wave[4 * step + 4] = t_stop + 13e-9
  let wave[4 * step + 5] = levels[step]
  let t_stop = t_stop + hold_cycles[step] * t_cycle
  let step_end[step] = t_stop
  let step = step + 1
end
let t_stop = t_stop + 3e-9
alter @vtune[pwl] = wave
tran 1n $&t_stop 0 2n

* DECISIONS
* The last four decisions of every step, each read just before the falling clock
* edge, must all match its level.
let step = 0
while step lt 7
  let wrong_here = 0
  let edge = 0
  while edge lt 4
    let t_read = step_end[step] - edge * t_cycle - 0.3e-9
    * A failed meas keeps the old value, so each read starts from one that no node can hold.
    let above_v = -1e3
    let below_v = -1e3
    meas tran above_v find v(above) at=$&t_read
    meas tran below_v find v(below) at=$&t_read
    if above_v lt -1 or below_v lt -1
      let unread = unread + 1
    end
    let above_bit = above_v gt supply / 2
    let below_bit = below_v gt supply / 2
    let wrong_here = wrong_here + (above_bit ne expect_above[step]) + (below_bit ne expect_below[step])
    let edge = edge + 1
  end
  let wrong = wrong + wrong_here
  let t_from = step_end[step] - 4 * t_cycle
  let t_to = step_end[step]
  meas tran kick_pp pp v(vtune) from=$&t_from to=$&t_to
  let kick = kick * (kick ge kick_pp) + kick_pp * (kick_pp gt kick)
  let level_mv = levels[step] * 1000
  let hold_us = hold_cycles[step] * t_cycle * 1e6
  echo "level $&level_mv mV for $&hold_us us: above $&above_bit below $&below_bit, $&wrong_here wrong"
  let step = step + 1
end

end
let kick_mv = kick * 1000
if unread eq 0
  echo "vmon_wrong_decisions = $&wrong"
  echo "vtune_kick_mv_pp = $&kick_mv"
else
  echo "Error: $&unread reads of vmon failed, so no decisions are counted"
end
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
