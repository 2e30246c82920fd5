lpf loop filter preset through vpre and the pull of vmon after release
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
* preset is asserted from 0 to 100 ns behind a logic gate's output resistance.
vpreset preset_src 0 pwl(0 0 0.1n {vdd} 100n {vdd} 100.1n 0)
rpreset preset_src preset 1k
vsel sel_src 0 0
rsel0 sel_src sel0 1k
rsel1 sel_src sel1 1k
rsel2 sel_src sel2 1k
rsel3 sel_src sel3 1k
vclk clk_src 0 pulse(0 {vdd} 7.5758n 100p 100p 7.4758n 15.1515n)
rclk clk_src clk 100

* FILTERS
* Two copies preset from their own vpre. Only the first carries vmon, so the
* difference of their tuning voltages after release is the pull of vmon alone.
* The pump is off during a preset, so in is left open.
xlpf in vtune preset vpre vdd 0 lpf
xvpre sel0 sel1 sel2 sel3 vbn vpre vdd 0 vpre
xvmon vtune clk above below vdd 0 vmon
xlpf_bare in_bare vtune_bare preset vpre_bare vdd 0 lpf
xvpre_bare sel0 sel1 sel2 sel3 vbn vpre_bare vdd 0 vpre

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

* SWITCH PROBE
* A third filter with its preset held high measures the switch resistance against a
* level forced through the switches.
vprobe vpreprobe 0 dc 0.575
iprobe 0 inprobe 100u
vpresetprobe presetprobe 0 {vdd}
xprobe inprobe vtuneprobe presetprobe vpreprobe vdd 0 lpf

* The filter starts 0.375 V above the preset level, as after a loop that ran high.
.ic v(in)=0.95 v(xlpf.nz)=0.95 v(vtune)=0.95 v(in_bare)=0.95 v(xlpf_bare.nz)=0.95 v(vtune_bare)=0.95

.control
set num_threads=1

* SWITCH RESISTANCE
dc vprobe 0.4 0.8 10m
let ron = (v(inprobe) - v(vpreprobe))/100u
let ron_worst_ohm = vecmax(ron)
echo "ron_worst_ohm = $&ron_worst_ohm"

* PRESET AND RELEASE
tran 10p 130n 0 100p
meas tran nz_end find v(xlpf.nz) at=100n
meas tran vpre_end find v(vpre) at=100n
meas tran vtune_20 find v(vtune) at=120n
meas tran bare_20 find v(vtune_bare) at=120n
let preset_error_mv = abs(nz_end - vpre_end) * 1000
let vmon_pull_mv = abs(vtune_20 - bare_20) * 1000
echo "c2_preset_error_mv = $&preset_error_mv"
echo "vmon_pull_mv = $&vmon_pull_mv"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
