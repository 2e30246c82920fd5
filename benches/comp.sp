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
* The detector's averaging output is stood in for by 5 kOhm and 1 pF a side. in_p starts on the
* opposite side of in_n for the first decision, so d must change at the second clock edge.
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

.tran 10p {4*period} 0 75p

.control
set num_threads=1
let t_cycle = 15.1515e-9

foreach dvmv -10 -1 1 10
  let dv = $dvmv * 1e-3
  let ndv = -dv
  let mag = abs($dvmv)
  if $dvmv < 0
    set tag = m
  else
    set tag = p
  end
  alter @vdiff[pulse] = [ $&ndv $&dv 8.5758n 100p 100p 1u 2u ]
  run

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
