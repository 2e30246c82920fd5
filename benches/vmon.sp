vmon tuning-voltage monitor at the typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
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
xr3 tune_src vtune 0 rppd w=2u l=6.4u                    $ about 1 kOhm
xc3 vtune 0 cap_cmim w=26u l=26u                         $ about 1 pF

xdut vtune clk above below vdd 0 vmon

* LOGIC INPUT STAND-INS
xabove_n above_logic above 0 0 sg13_lv_nmos w=0.74u l=0.13u
xabove_p above_logic above vdd_logic vdd_logic sg13_lv_pmos w=1.12u l=0.13u
xbelow_n below_logic below 0 0 sg13_lv_nmos w=0.74u l=0.13u
xbelow_p below_logic below vdd_logic vdd_logic sg13_lv_pmos w=1.12u l=0.13u
c_wa above 0 5f                                           $ 50 um of metal 2 to the logic, estimate
c_wb below 0 5f                                           $ 50 um of metal 2 to the logic, estimate

.tran 10p {40*period} 0 75p

.control
set num_threads=1
let t_cycle = 15.1515e-9
let t_start = 37 * t_cycle
let t_end = 40 * t_cycle - 0.3e-9

foreach vt 0.40 0.46 0.575 0.69 0.72
  alter vtune dc = $vt
  run

  meas tran above_v find v(above) at=$&t_end
  meas tran below_v find v(below) at=$&t_end
  meas tran i_vdd avg i(vsup) from=$&t_start to=$&t_end
  meas tran kick_pp pp v(vtune) from=$&t_start to=$&t_end
  let vt_mv = $vt * 1000
  let above_bit = above_v gt 0.6
  let below_bit = below_v gt 0.6
  let idd_ua = -i_vdd * 1e6
  let kick_mv = kick_pp * 1000
  echo "above_$&vt_mv = $&above_bit"
  echo "below_$&vt_mv = $&below_bit"
  echo "idd_ua_$&vt_mv = $&idd_ua"
  echo "vtune_kick_mv_pp_$&vt_mv = $&kick_mv"
end
meas tran ref_high_v avg v(xdut.ref_high) from=$&t_start to=$&t_end
meas tran ref_low_v avg v(xdut.ref_low) from=$&t_start to=$&t_end
echo "ref_high_v = $&ref_high_v"
echo "ref_low_v = $&ref_low_v"
rusage
.endc
.end
