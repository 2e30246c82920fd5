vpre preset levels over temperature and supply, and settling onto the filter
.include ../circuits/vpre.spice
.include ../circuits/lpf.spice
.include ../circuits/bias.spice
.option warn=1 method=trap

* SUPPLIES
vsup vdd 0 pwl(0 {vdd} 9.9e-07 {vdd} 1e-06 1.14 9e-06 1.14 9.01e-06 1.26)
vsupa vdda 0 {vdda}

* BIAS
xbias vbn iref vdda vdd 0 bias
xpump iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4

* SELECT
* vcode holds the unsigned code, 0 (0.575 V) until vsweep moves it after the preset.
* Each bit reaches vpre through 1 kOhm as from a logic gate.
vcode code sweep dc 0
vsweep sweep 0 pwl(0 0 1e-06 0 1.01e-06 0 1.5e-06 0 1.51e-06 1 2e-06 1 2.01e-06 2 2.5e-06 2 2.51e-06 3 3e-06 3 3.01e-06 4 3.5e-06 4 3.51e-06 5 4e-06 5 4.01e-06 6 4.5e-06 6 4.51e-06 7 5e-06 7 5.01e-06 8 5.5e-06 8 5.51e-06 9 6e-06 9 6.01e-06 10 6.5e-06 10 6.51e-06 11 7e-06 11 7.01e-06 12 7.5e-06 12 7.51e-06 13 8e-06 13 8.01e-06 14 8.5e-06 14 8.51e-06 15 9e-06 15 9.01e-06 0 9.5e-06 0 9.51e-06 1 1e-05 1 1.001e-05 2 1.05e-05 2 1.051e-05 3 1.1e-05 3 1.101e-05 4 1.15e-05 4 1.151e-05 5 1.2e-05 5 1.201e-05 6 1.25e-05 6 1.251e-05 7 1.3e-05 7 1.301e-05 8 1.35e-05 8 1.351e-05 9 1.4e-05 9 1.401e-05 10 1.45e-05 10 1.451e-05 11 1.5e-05 11 1.501e-05 12 1.55e-05 12 1.551e-05 13 1.6e-05 13 1.601e-05 14 1.65e-05 14 1.651e-05 15 1.7e-05 15)
bsel0 sel0_src 0 v = v(vdd) * (floor(v(code) + 0.25) - 2 * floor(v(code) / 2 + 0.125))
bsel1 sel1_src 0 v = v(vdd) * (floor(v(code) / 2 + 0.125) - 2 * floor(v(code) / 4 + 0.0625))
bsel2 sel2_src 0 v = v(vdd) * (floor(v(code) / 4 + 0.0625) - 2 * floor(v(code) / 8 + 0.03125))
bsel3 sel3_src 0 v = v(vdd) * floor(v(code) / 8 + 0.03125)
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rsel3 sel3_src sel3 1k
xdut sel0 sel1 sel2 sel3 vbn vpre vdd 0 vpre

* FILTER
vpreset preset_src 0 pwl(0 0 0.1n {vdd} 100n {vdd} 100.1n 0)
rpreset preset_src preset 1k
xlpf in vtune preset vpre vdd 0 lpf

* SWITCH PROBE
vprobe vpreprobe 0 dc 0.575
iprobe 0 inprobe 100u
vpresetprobe presetprobe 0 {vdd}
xprobe inprobe vtuneprobe presetprobe vpreprobe vdd 0 lpf

* The filter starts 0.375 V above the 0.575 V level, as after a loop that ran high.
* The switches have the least drive near 0.575 V.
.ic v(in)=0.95 v(xlpf.nz)=0.95 v(vtune)=0.95

.control
set num_threads=1

* SWITCH RESISTANCE
dc vprobe 0.4 0.75 10m
let ron = (v(inprobe) - v(vpreprobe))/100u
let preset_ron_ohm = vecmax(ron)
echo "preset_ron_ohm = $&preset_ron_ohm"

* PRESET ONTO C2
* The error is taken against the level of the same corner with the filter open.
op
set level_open = "$&v(vpre)"
tran 10p 110n 0 100p
meas tran nz_end find v(xlpf.nz) at=100n
let preset_settle_mv = abs(nz_end - $level_open) * 1000
echo "preset_settle_mv = $&preset_settle_mv"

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
