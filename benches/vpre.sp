vpre preset levels over temperature and supply
.include ../circuits/vpre.spice
.include ../circuits/lpf.spice
.include ../circuits/bias.spice
.include ../circuits/cp.spice
.option warn=1 method=trap

* SUPPLIES
vsup vdd 0 pwl(0 {vdd} 9.9e-07 {vdd} 1e-06 1.14 9e-06 1.14 9.01e-06 1.26)
vsupa vdda 0 {vdda}

* BIAS
xbias vbn iref vdda vdd 0 bias

* SELECT
* The code is 0 (0.575 V) until 1.5 us and then counts up every 0.5 us, through every
* code at vdd 1.14 V and again at 1.26 V. Each bit reaches vpre through 1 kOhm as from a
* logic gate.
vsel0 sel0_src 0 pwl(0 0 1.50u 0 1.501u {vdd} 2.00u {vdd} 2.001u 0 2.50u 0 2.501u {vdd} 3.00u {vdd} 3.001u 0 3.50u 0 3.501u {vdd} 4.00u {vdd} 4.001u 0 4.50u 0 4.501u {vdd} 5.00u {vdd} 5.001u 0 5.50u 0 5.501u {vdd} 6.00u {vdd} 6.001u 0 6.50u 0 6.501u {vdd} 7.00u {vdd} 7.001u 0 7.50u 0 7.501u {vdd} 8.00u {vdd} 8.001u 0 8.50u 0 8.501u {vdd} 9.00u {vdd} 9.001u 0 9.50u 0 9.501u {vdd} 10.00u {vdd} 10.001u 0 10.50u 0 10.501u {vdd} 11.00u {vdd} 11.001u 0 11.50u 0 11.501u {vdd} 12.00u {vdd} 12.001u 0 12.50u 0 12.501u {vdd} 13.00u {vdd} 13.001u 0 13.50u 0 13.501u {vdd} 14.00u {vdd} 14.001u 0 14.50u 0 14.501u {vdd} 15.00u {vdd} 15.001u 0 15.50u 0 15.501u {vdd} 16.00u {vdd} 16.001u 0 16.50u 0 16.501u {vdd})
vsel1 sel1_src 0 pwl(0 0 2.00u 0 2.001u {vdd} 3.00u {vdd} 3.001u 0 4.00u 0 4.001u {vdd} 5.00u {vdd} 5.001u 0 6.00u 0 6.001u {vdd} 7.00u {vdd} 7.001u 0 8.00u 0 8.001u {vdd} 9.00u {vdd} 9.001u 0 10.00u 0 10.001u {vdd} 11.00u {vdd} 11.001u 0 12.00u 0 12.001u {vdd} 13.00u {vdd} 13.001u 0 14.00u 0 14.001u {vdd} 15.00u {vdd} 15.001u 0 16.00u 0 16.001u {vdd})
vsel2 sel2_src 0 pwl(0 0 3.00u 0 3.001u {vdd} 5.00u {vdd} 5.001u 0 7.00u 0 7.001u {vdd} 9.00u {vdd} 9.001u 0 11.00u 0 11.001u {vdd} 13.00u {vdd} 13.001u 0 15.00u 0 15.001u {vdd})
vsel3 sel3_src 0 pwl(0 0 5.00u 0 5.001u {vdd} 9.00u {vdd} 9.001u 0 13.00u 0 13.001u {vdd})
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rsel3 sel3_src sel3 1k
xdut sel0 sel1 sel2 sel3 vbn vpre vdd 0 vpre

* FILTER
* The filter is the load that vpre sees in the top, with its preset switches off.
* The idle pump holds the filter's input and takes iref as in the top. With both
* thick-oxide switches off the filter's nodes have no other DC path, and without
* the pump the operating point fails at fast.
vpreset preset 0 0
xlpf in vtune preset vpre vdd vdda 0 lpf
vidle idle 0 0
xcp idle idle in idle idle idle idle idle iref vdd 0 cp

.control
set num_threads=1

* LEVELS
* One transient a temperature steps vdd to 1.14 V and then 1.26 V and visits every
* code for 0.5 us at each. A step is the change over four codes (0.1 V), so its error
* in mV over 100 mV reads in percent. A dc sweep is not used because it can carry
* the bandgap into its low state (0.67 V at -40 C).
set level_error = 0
set step_error = 0
foreach celsius -40 27 125
  option temp=$celsius
  tran 20n 1.7e-05 0 100n
  write oxide_{$celsius}.raw
  let error = 0
  let step = 0
  meas tran level0_114 find v(vpre) at=1.48e-06
  meas tran level1_114 find v(vpre) at=1.98e-06
  meas tran level2_114 find v(vpre) at=2.48e-06
  meas tran level3_114 find v(vpre) at=2.98e-06
  meas tran level4_114 find v(vpre) at=3.48e-06
  meas tran level5_114 find v(vpre) at=3.98e-06
  meas tran level6_114 find v(vpre) at=4.48e-06
  meas tran level7_114 find v(vpre) at=4.98e-06
  meas tran level8_114 find v(vpre) at=5.48e-06
  meas tran level9_114 find v(vpre) at=5.98e-06
  meas tran level10_114 find v(vpre) at=6.48e-06
  meas tran level11_114 find v(vpre) at=6.98e-06
  meas tran level12_114 find v(vpre) at=7.48e-06
  meas tran level13_114 find v(vpre) at=7.98e-06
  meas tran level14_114 find v(vpre) at=8.48e-06
  meas tran level15_114 find v(vpre) at=8.98e-06
  meas tran level0_126 find v(vpre) at=9.48e-06
  meas tran level1_126 find v(vpre) at=9.98e-06
  meas tran level2_126 find v(vpre) at=1.048e-05
  meas tran level3_126 find v(vpre) at=1.098e-05
  meas tran level4_126 find v(vpre) at=1.148e-05
  meas tran level5_126 find v(vpre) at=1.198e-05
  meas tran level6_126 find v(vpre) at=1.248e-05
  meas tran level7_126 find v(vpre) at=1.298e-05
  meas tran level8_126 find v(vpre) at=1.348e-05
  meas tran level9_126 find v(vpre) at=1.398e-05
  meas tran level10_126 find v(vpre) at=1.448e-05
  meas tran level11_126 find v(vpre) at=1.498e-05
  meas tran level12_126 find v(vpre) at=1.548e-05
  meas tran level13_126 find v(vpre) at=1.598e-05
  meas tran level14_126 find v(vpre) at=1.648e-05
  meas tran level15_126 find v(vpre) at=1.698e-05
  let gap = abs(level0_114 - 0.575) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level1_114 - 0.600) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level2_114 - 0.625) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level3_114 - 0.650) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level4_114 - 0.675) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level5_114 - 0.700) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level6_114 - 0.725) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level7_114 - 0.750) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level8_114 - 0.575) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level9_114 - 0.400) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level10_114 - 0.425) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level11_114 - 0.450) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level12_114 - 0.475) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level13_114 - 0.500) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level14_114 - 0.525) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level15_114 - 0.550) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level13_114 - level9_114 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level14_114 - level10_114 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level15_114 - level11_114 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level0_114 - level12_114 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level1_114 - level13_114 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level2_114 - level14_114 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level3_114 - level15_114 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level4_114 - level0_114 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level5_114 - level1_114 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level6_114 - level2_114 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level7_114 - level3_114 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level0_126 - 0.575) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level1_126 - 0.600) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level2_126 - 0.625) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level3_126 - 0.650) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level4_126 - 0.675) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level5_126 - 0.700) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level6_126 - 0.725) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level7_126 - 0.750) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level8_126 - 0.575) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level9_126 - 0.400) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level10_126 - 0.425) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level11_126 - 0.450) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level12_126 - 0.475) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level13_126 - 0.500) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level14_126 - 0.525) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level15_126 - 0.550) * 1000
  let error = error * (error ge gap) + gap * (gap gt error)
  let gap = abs(level13_126 - level9_126 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level14_126 - level10_126 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level15_126 - level11_126 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level0_126 - level12_126 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level1_126 - level13_126 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level2_126 - level14_126 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level3_126 - level15_126 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level4_126 - level0_126 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level5_126 - level1_126 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level6_126 - level2_126 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  let gap = abs(level7_126 - level3_126 - 0.1) * 1000
  let step = step * (step ge gap) + gap * (gap gt step)
  echo "at $celsius C: level error $&error mV, step error $&step percent"
  let worst = $level_error * ($level_error ge error) + error * (error gt $level_error)
  set level_error = "$&worst"
  let worst = $step_error * ($step_error ge step) + step * (step gt $step_error)
  set step_error = "$&worst"
end
echo "vpre_error_mv = $level_error"
echo "vpre_step_error_pct = $step_error"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
