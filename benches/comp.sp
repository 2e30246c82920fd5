comp clocked comparator
.param period=15.1515n
.include ../circuits/comp.spice

.option warn=1 method=trap

* SUPPLIES
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_src clk 100

* INPUTS
* The detector's averaging output is stood in for by 5 kOhm and 1 pF a side.
vcm_n src_n 0 0.7
vcm_p cm_p 0 0.7
vdiff src_p cm_p pulse(0 0 {period/2+1n} 100p 100p 1u 2u)
rin_p src_p in_p 5k
rin_n src_n in_n 5k
cin_p in_p 0 1p
cin_n in_n 0 1p

xdut in_p in_n clk d vdd 0 comp

* LOGIC INPUT STAND-IN
xload_n d_logic d 0 0 sg13_lv_nmos w=0.74u l=0.13u
xload_p d_logic d vdd_logic vdd_logic sg13_lv_pmos w=1.12u l=0.13u
c_wd d 0 5f                                               $ 50 um of metal 2 to the logic, estimate

.control
set num_threads=1
let t_cycle = 15.1515e-9
let t_read = 2 * t_cycle - 0.3e-9

* THRESHOLD
* Each trial holds one input from the start and reads the second decision, which
* follows one whole cycle of kickback into the 5 kOhm sources. Ten halvings of
* +-25.6 mV leave 0.05 mV. The bracket must decide both ways, or no threshold is
* printed.
* Every vector that outlives a transient is made before the first one, because
* let writes a new vector into the plot of the last run.
let low = -25.6e-3
let high = 25.6e-3
let middle = 0
let low_decision = 0
let high_decision = 0
let threshold = 0
let dv = 0
let level_first = 0
let level_next = 0
let mag = 0

alter @vdiff[pulse] = [ $&low $&low 8.5758n 100p 100p 1u 2u ]
tran 10p 30.3n 0 75p
meas tran d_low find v(d) at=$&t_read
let low_decision = d_low
alter @vdiff[pulse] = [ $&high $&high 8.5758n 100p 100p 1u 2u ]
tran 10p 30.3n 0 75p
meas tran d_high find v(d) at=$&t_read
let high_decision = d_high
if low_decision lt 0.6 and high_decision gt 0.6
  repeat 10
    let middle = (low + high) / 2
    alter @vdiff[pulse] = [ $&middle $&middle 8.5758n 100p 100p 1u 2u ]
    tran 10p 30.3n 0 75p
    meas tran d_middle find v(d) at=$&t_read
    if d_middle gt 0.6
      let high = middle
    else
      let low = middle
    end
  end
  let threshold = (low + high) / 2
  let threshold_mv = threshold * 1e3
  echo "threshold_mv = $&threshold_mv"
else
  echo "Error: comp decides $&low_decision V at -25.6 mV and $&high_decision V at +25.6 mV, so its threshold lies outside"
end

* DECISIONS ABOUT THE THRESHOLD
* in_p starts on the opposite side of the threshold for the first decision, so d
* must change at the second clock edge.
foreach dvmv -10 -1 1 10
  let dv = $dvmv * 1e-3
  let level_first = threshold - dv
  let level_next = threshold + dv
  let mag = abs($dvmv)
  if $dvmv < 0
    set tag = m
  else
    set tag = p
  end
  alter @vdiff[pulse] = [ $&level_first $&level_next 8.5758n 100p 100p 1u 2u ]
  tran 10p 60.6n 0 75p

  let t_first = 1.5 * t_cycle
  let t_2 = 2 * t_cycle - 0.3e-9
  let t_3 = 3 * t_cycle - 0.3e-9
  let t_4 = 4 * t_cycle - 0.3e-9
  meas tran d_2 find v(d) at=$&t_2
  meas tran d_3 find v(d) at=$&t_3
  meas tran d_4 find v(d) at=$&t_4
  meas tran clk_to_d trig v(clk) val=0.6 rise=2 targ v(d) val=0.6 td=$&t_first cross=1
  meas tran i_vdd avg i(vsup) from=$&t_cycle to=$&t_4
  meas tran kick_pp pp v(in_p) from=$&t_3 to=$&t_4

  * changes among the last three decisions
  let b_2 = d_2 gt 0.6
  let b_3 = d_3 gt 0.6
  let b_4 = d_4 gt 0.6
  let decision = b_4
  let changes = abs(b_3 - b_2) + abs(b_4 - b_3)
  let delay_ps = clk_to_d * 1e12
  let idd_ua = -i_vdd * 1e6
  let kick_mv = kick_pp * 1000
  echo "decision_$tag$&mag = $&decision"
  echo "decision_changes_$tag$&mag = $&changes"
  echo "clk_to_d_ps_$tag$&mag = $&delay_ps"
  echo "idd_ua_$tag$&mag = $&idd_ua"
  echo "input_kick_mv_pp_$tag$&mag = $&kick_mv"
end
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
