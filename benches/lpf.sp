lpf loop filter and vpre preset at the typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
.include ../circuits/lpf.spice
.include ../circuits/vpre.spice
.include ../circuits/vco.spice
.include ../circuits/coil.spice
.include ../circuits/vmon.spice
.include ../circuits/comp.spice
.option warn=1 method=trap

* SUPPLIES
vsuplpf vddlpf 0 {vdd}
vsuppre vddpre 0 {vdd}
vsup vdd 0 {vdd}
vsupa vdda 0 {vdda}

* TAIL BIAS
ivbn vdda vbn 250u
xqbias vbn vbn vbn_e 0 npn13G2 Nx=1
xrbias vbn_e 0 0 rppd w=1u l=3u

* CONTROL
vpreset presetsrc 0 dc 0 pulse(0 1.2 0 100p 100p 100n 1)
rpreset presetsrc preset 1k
vsel0 sel0src 0 0
rsel0 sel0src sel0 1k
vsel1 sel1src 0 0
rsel1 sel1src sel1 1k

* DEVICE UNDER TEST
iin 0 in dc 0 ac 1
xlpf in vtune preset vpre vddlpf 0 lpf
xvpre sel0 sel1 vpre vddpre 0 vpre

* NEXT STAGES
vbank bank 0 0
vbank5 bank5 0 1.2                                       $ mid code
xcoil tank_p tank_n vdda 0 coil
xvco tank_p tank_n vtune bank bank bank bank bank bank5 vbn vdda 0 vco
vclk clk 0 0
xvmon vtune clk above below vdd 0 vmon

* SWITCH PROBE
* A second filter with its preset held high measures the switch resistance against a forced vpre.
vprobe vpreprobe 0 dc 0.575
iprobe 0 inprobe 100u
vpresetprobe presetprobe 0 1.2
xprobe inprobe vtuneprobe presetprobe vpreprobe vdd 0 lpf
vleak leaksrc 0 dc 0.75
rleak leaksrc inprobe 1e12

.ic v(in)=0.95 v(xlpf.nz)=0.95 v(vtune)=0.95

.control
set num_threads=1

* PRESET LEVELS
op
let vpre_00 = v(vpre)
let supply_vpre_ua = -i(vsuppre)*1e6
echo "vpre_00 = $&vpre_00"
echo "supply_vpre_ua = $&supply_vpre_ua"
alter vsel0 dc = 1.2
op
let vpre_01 = v(vpre)
echo "vpre_01 = $&vpre_01"
alter vsel0 dc = 0
alter vsel1 dc = 1.2
op
let vpre_10 = v(vpre)
echo "vpre_10 = $&vpre_10"
alter vsel0 dc = 1.2
op
let vpre_11 = v(vpre)
echo "vpre_11 = $&vpre_11"
alter vsel0 dc = 0
alter vsel1 dc = 0

* SWITCH RESISTANCE
dc vprobe 0.4 0.8 5m
let ron = (v(inprobe) - v(vpreprobe))/100u
meas dc ron_040 find ron at=0.40
meas dc ron_0575 find ron at=0.575
meas dc ron_080 find ron at=0.80
let ron_worst_ohm = vecmax(ron)
echo "ron_worst_ohm = $&ron_worst_ohm"

* SWITCH LEAKAGE, PRESET LOW, 0.35 V ACROSS
alter vpresetprobe dc = 0
alter iprobe dc = 0
alter rleak = 1m
alter vprobe dc = 0.40
op
let leak_into_in_pa = i(vleak)*1e12
echo "leak_into_in_pa = $&leak_into_in_pa"

* IMPEDANCE AT IN
* The two -45 degree crossings f1 and f2 of a single zero and pole satisfy
* f1 + f2 = fp - fz and f1*f2 = fz*fp, which gives both back exactly.
ac dec 50 10k 1g
let phase_deg = 180/pi*cph(v(in))
meas ac f1 when phase_deg=-45 rise=1
meas ac f2 when phase_deg=-45 fall=1
let sum = f1 + f2
let zero_mhz = (-sum + sqrt(sum^2 + 4*f1*f2))/2/1e6
let pole_mhz = zero_mhz + sum/1e6
meas ac z_1mhz find vm(in) at=1meg
echo "zero_mhz = $&zero_mhz"
echo "pole_mhz = $&pole_mhz"

* PRESET FROM 0.95 V
tran 2.4p 140n 0 2.4p
meas tran nz_100 find v(xlpf.nz) at=100n
meas tran vtune_120 find v(vtune) at=120.2n
meas tran nz_120 find v(xlpf.nz) at=120.2n
meas tran supply_peak min i(vsuppre) from=0 to=100n
let nz_100_err_mv = (nz_100 - 0.575)*1e3
let vtune_err_mv = (vtune_120 - 0.575)*1e3
let nz_err_mv = (nz_120 - 0.575)*1e3
let supply_vpre_peak_ua = -supply_peak*1e6
echo "nz_100_err_mv = $&nz_100_err_mv"
echo "vtune_120_err_mv = $&vtune_err_mv"
echo "nz_120_err_mv = $&nz_err_mv"
echo "supply_vpre_peak_ua = $&supply_vpre_peak_ua"
rusage time
.endc
.end
