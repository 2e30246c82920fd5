lpf loop filter preset through vpre, its release and the pull of vmon
.include ../circuits/lpf.spice
.include ../circuits/vpre.spice
.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include ../circuits/coil.spice
.include ../circuits/vmon.spice
.include ../circuits/comp.spice
.option warn=1 method=trap

* SUPPLIES
vsup vdd 0 {vdd}
vsupa vdda 0 {vdda}

* BIAS
xbias vbn iref vdda vdd 0 bias
xpump iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4

* CONTROL
* preset is asserted for eight ctrl_clk cycles (121.2 ns) behind a logic gate's output
* resistance. Every select bit is driven the same way.
vpreset preset_src 0 pwl(0 0 0.1n {vdd} 121.3n {vdd} 121.4n 0)
rpreset preset_src preset 1k
vlow low 0 0
vhigh high 0 {vdd}
rsel0 low sel0 1k
rsel1 low sel1 1k
rsel2 low sel2 1k
rsel3 low sel3 1k
rup0 high up0 1k
rup1 high up1 1k
rup2 high up2 1k
rup3 low up3 1k
rdown0 high down0 1k
rdown1 low down1 1k
rdown2 low down2 1k
rdown3 high down3 1k
vclk clk_src 0 pulse(0 {vdd} 7.5758n 100p 100p 7.4758n 15.1515n)
rclk clk_src clk 100

* FILTERS
* Three cases are preset from their own vpre: 0.95 V to 0.575 V (code 0), 0 V to 0.75 V
* (code 7) and 0.95 V to 0.40 V (code 9). The first is built twice, and only one copy
* carries vmon, so the difference of their tuning voltages after release is the pull of
* vmon alone. The pump is off during a preset, so in is left open.
xlpf in vtune preset vpre vdd vdda 0 lpf
xvpre sel0 sel1 sel2 sel3 vbn vpre vdd 0 vpre
xvmon vtune clk above below vdd 0 vmon
xlpf_bare in_bare vtune_bare preset vpre_bare vdd vdda 0 lpf
xvpre_bare sel0 sel1 sel2 sel3 vbn vpre_bare vdd 0 vpre
xlpf_up in_up vtune_up preset vpre_up vdd vdda 0 lpf
xvpre_up up0 up1 up2 up3 vbn vpre_up vdd 0 vpre
xlpf_down in_down vtune_down preset vpre_down vdd vdda 0 lpf
xvpre_down down0 down1 down2 down3 vbn vpre_down vdd 0 vpre

* OSCILLATOR LOADS
* The oscillators' tails are held off, so the tuning inputs see the varactor
* network at its bias without an 8 GHz transient to follow.
vbank bank 0 0
vbank5 bank5 0 {vdd}
xcoil tank_p tank_n vdda 0 coil
xvco tank_p tank_n vtune bank bank bank bank bank bank5 0 vdda 0 vco
xcoil_bare tank_bare_p tank_bare_n vdda 0 coil
xvco_bare tank_bare_p tank_bare_n vtune_bare bank bank bank bank bank bank5 0 vdda 0 vco

* LOGIC LOADS ON VMON
xabove_n above_logic above 0 0 sg13_lv_nmos w=0.74u l=0.13u
xabove_p above_logic above vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xbelow_n below_logic below 0 0 sg13_lv_nmos w=0.74u l=0.13u
xbelow_p below_logic below vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* SWITCH PROBES
* Two more filters with their presets held high, at the ends of the window. The current
* forced into each C2 node leaves through the C2 switch alone, because an E source holds
* the C1 node at the same voltage.
vprobe_low level_low 0 0.40
iprobe_low 0 xprobe_low.nz 100u
eprobe_low in_low 0 xprobe_low.nz 0 1
xprobe_low in_low tune_low high level_low vdd vdda 0 lpf
vprobe_high level_high 0 0.75
iprobe_high 0 xprobe_high.nz 100u
eprobe_high in_high 0 xprobe_high.nz 0 1
xprobe_high in_high tune_high high level_high vdd vdda 0 lpf

* The filters start from their cases' voltages, as after a loop that ran high or low.
* With the switches off the filter nodes have no DC path, so every one is given a start.
.ic v(in)=0.95 v(xlpf.nz)=0.95 v(vtune)=0.95 v(in_bare)=0.95 v(xlpf_bare.nz)=0.95 v(vtune_bare)=0.95
.ic v(in_up)=0 v(xlpf_up.nz)=0 v(vtune_up)=0 v(in_down)=0.95 v(xlpf_down.nz)=0.95 v(vtune_down)=0.95

.control
set num_threads=1

* PRESET AND RELEASE
tran 20p 240n 0 200p
write oxide_preset.raw

* SWITCH RESISTANCE
* With the gate at vdda the C2 switch is worst at the top level.
meas tran probe_low find v(xprobe_low.nz) at=0
meas tran probe_high find v(xprobe_high.nz) at=0
let ron_040_ohm = (probe_low - 0.40) / 100u
let ron_075_ohm = (probe_high - 0.75) / 100u
let preset_ron_ohm = max(ron_040_ohm, ron_075_ohm)
echo "ron_040_ohm = $&ron_040_ohm"
echo "ron_075_ohm = $&ron_075_ohm"
echo "preset_ron_ohm = $&preset_ron_ohm"

* PRESET SETTLING
* Each case is taken against its vpre's level at the start, with the filter open.
meas tran settle_mid find v(xlpf.nz) at=100n
meas tran settle_up find v(xlpf_up.nz) at=100n
meas tran settle_down find v(xlpf_down.nz) at=100n
meas tran open_mid find v(vpre) at=0
meas tran open_up find v(vpre_up) at=0
meas tran open_down find v(vpre_down) at=0
let settle_mid_mv = (settle_mid - open_mid) * 1000
let settle_up_mv = (settle_up - open_up) * 1000
let settle_down_mv = (settle_down - open_down) * 1000
let preset_settle_mv = max(max(abs(settle_mid_mv), abs(settle_up_mv)), abs(settle_down_mv))
echo "settle_mid_mv = $&settle_mid_mv"
echo "settle_up_mv = $&settle_up_mv"
echo "settle_down_mv = $&settle_down_mv"
echo "preset_settle_mv = $&preset_settle_mv"

* RELEASE
* The filter is read 100 ns after its switch gate has fallen below a tenth of vdda,
* against the level and the tuning voltage it held at the release.
let gate_off = 0.1 * v(vdda)[0]
let step_worst = 0
let offset_worst = 0
foreach case bare up down
  meas tran gate_low when v(xlpf_{$case}.gate)=$&gate_off fall=1
  let read = gate_low + 100n
  meas tran held find v(vpre_{$case}) at=121.3n
  meas tran tune_held find v(vtune_{$case}) at=121.3n
  meas tran c2 find v(xlpf_{$case}.nz) at=$&read
  meas tran tune find v(vtune_{$case}) at=$&read
  let offset = (c2 - held) * 1000
  let step = (tune - tune_held) * 1000
  let delay = (gate_low - 121.3n) * 1e9
  echo "c2_offset_mv_{$case} = $&offset"
  echo "release_step_mv_{$case} = $&step"
  echo "gate_delay_ns_{$case} = $&delay"
  let offset_worst = max(offset_worst, abs(offset))
  let step_worst = max(step_worst, abs(step))
end
let c2_offset_mv = offset_worst
let release_step_mv = step_worst
echo "c2_offset_mv = $&c2_offset_mv"
echo "release_step_mv = $&release_step_mv"

* VMON
meas tran vtune_20 find v(vtune) at=141.3n
meas tran bare_20 find v(vtune_bare) at=141.3n
let vmon_pull_mv = abs(vtune_20 - bare_20) * 1000
echo "vmon_pull_mv = $&vmon_pull_mv"

rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
