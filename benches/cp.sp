cp charge pump at the typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
.param period=3.7879n width=200p edge=40p
.include ../circuits/cp.spice
.include ../circuits/lpf.spice
.include ../circuits/vpre.spice
.option warn=1 method=trap

* SUPPLIES
vsup vdd 0 {vdd}
vsupcp vddcp 0 {vdd}
iiref vdd iref 50u

* PFD STAND-IN
vup upsrc 0 dc 0 pulse(0 1.2 1n {edge} {edge} {width} {period})
rup upsrc up 100
vdn dnsrc 0 dc 0 pulse(0 1.2 1n {edge} {edge} {width} {period})
rdn dnsrc dn 100

* CONTROL
vk0 k0src 0 1.2
rk0 k0src icp0 1k
vk1 k1src 0 1.2
rk1 k1src icp1 1k
vk2 k2src 0 1.2
rk2 k2src icp2 1k
vk3 k3src 0 0
rk3 k3src icp3 1k
ven ensrc 0 1.2
ren ensrc en 1k
vsel sel 0 0
vpreset presetsrc 0 0
rpreset presetsrc preset 1k

* DEVICE UNDER TEST
xcp up dn vout icp0 icp1 icp2 icp3 en iref vddcp 0 cp

* The bench connects vout either to a forcing source (DC and AC) or to the filter (transient).
vforce force 0 dc 0.575 ac 1
rforce force vout 1m
vmeas vout fmeas 0
rfilter fmeas fin 1e12

* FILTER AND PRESET
xlpf fin vtune preset vpre vdd 0 lpf
xvpre sel sel vpre vdd 0 vpre

* OSCILLATOR INPUT
* Copy of the vco's vtune path with its gates held at the replica level, so the
* transient does not run the tank at 8.4 GHz. The lpf bench loads with the real vco.
vreplica replica 0 1.08
xvar vtune channel 0 rppd w=0.5u l=19u
xvarp channel replica channel 0 sg13_lv_nmos w=5.4u l=0.5u ng=6 rfmode=1
xvarn channel replica channel 0 sg13_lv_nmos w=5.4u l=0.5u ng=6 rfmode=1

.ic v(fin)=0.575 v(xlpf.nz)=0.575 v(vtune)=0.575

.control
set num_threads=1

* UP HELD ON
alter @vup[dc] = 1.2
dc vforce 0.3 0.9 5m
let iup = i(vforce)
meas dc iup_040 find iup at=0.40
meas dc iup_0575 find iup at=0.575
meas dc iup_075 find iup at=0.75

* DN HELD ON
alter @vup[dc] = 0
alter @vdn[dc] = 1.2
dc vforce 0.3 0.9 5m
let idn = -i(vforce)
meas dc idn_040 find idn at=0.40
meas dc idn_0575 find idn at=0.575
meas dc idn_075 find idn at=0.75

* MISMATCH OVER 0.40 TO 0.75 V
* Points 20 to 90 of the 5 mV sweep span exactly the window.
let mismatch = 100*(dc1.iup - idn)/(0.5*(dc1.iup + idn))
let window = mismatch[20,90]
let mismatch_worst_pct = vecmax(abs(window))
let up_040_ua = dc1.iup_040*1e6
let up_0575_ua = dc1.iup_0575*1e6
let up_075_ua = dc1.iup_075*1e6
let dn_040_ua = idn_040*1e6
let dn_0575_ua = idn_0575*1e6
let dn_075_ua = idn_075*1e6
echo "up_040_ua = $&up_040_ua"
echo "up_0575_ua = $&up_0575_ua"
echo "up_075_ua = $&up_075_ua"
echo "dn_040_ua = $&dn_040_ua"
echo "dn_0575_ua = $&dn_0575_ua"
echo "dn_075_ua = $&dn_075_ua"
echo "mismatch_worst_pct = $&mismatch_worst_pct"

* SUPPLY AT K = 7, BOTH OFF
alter @vdn[dc] = 0
op
let supply_k7_ua = -i(vsupcp)*1e6
echo "supply_k7_ua = $&supply_k7_ua"

* OUTPUT CAPACITANCE, BOTH OFF
ac lin 1 264meg 264meg
let cout_ff = -imag(i(vforce))/(2*pi*264e6)*1e15
echo "cout_ff = $&cout_ff"

* END CODES AT 0.575 V
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter @vup[dc] = 1.2
op
let up_k0_ua = i(vforce)*1e6
echo "up_k0_ua = $&up_k0_ua"
alter @vup[dc] = 0
alter @vdn[dc] = 1.2
op
let dn_k0_ua = -i(vforce)*1e6
echo "dn_k0_ua = $&dn_k0_ua"
alter vk0 dc = 1.2
alter vk1 dc = 1.2
alter vk2 dc = 1.2
alter vk3 dc = 1.2
op
let dn_k15_ua = -i(vforce)*1e6
echo "dn_k15_ua = $&dn_k15_ua"
alter @vup[dc] = 1.2
alter @vdn[dc] = 0
op
let up_k15_ua = i(vforce)*1e6
let supply_k15_ua = -i(vsupcp)*1e6
echo "up_k15_ua = $&up_k15_ua"
echo "supply_k15_ua = $&supply_k15_ua"

* PUMP OFF
alter ven dc = 0
op
let up_off_ua = i(vforce)*1e6
let supply_off_ua = -i(vsupcp)*1e6
echo "up_off_ua = $&up_off_ua"
echo "supply_off_ua = $&supply_off_ua"

* PULSES INTO THE FILTER AT K = 7
alter ven dc = 1.2
alter vk3 dc = 0
alter @vup[dc] = 0
alter @vdn[dc] = 0
alter rforce = 1e12
alter rfilter = 1m
tran 5p 80n 0 10p
meas tran charge integ i(vmeas) from=41.875n to=79.754n
meas tran supply_avg avg i(vsupcp) from=41.875n to=79.754n
meas tran vtune_end find v(vtune) at=79.754n
meas tran q_up_edge integ i(vup) from=42.667n to=42.867n
meas tran q_dn_edge integ i(vdn) from=42.667n to=42.867n
let cin_up_ff = -q_up_edge/1.2*1e15
let cin_dn_ff = -q_dn_edge/1.2*1e15
echo "cin_up_ff = $&cin_up_ff"
echo "cin_dn_ff = $&cin_dn_ff"
let charge_per_cycle_fc = charge/10*1e15
let supply_pulsed_ua = -supply_avg*1e6
echo "charge_per_cycle_fc = $&charge_per_cycle_fc"
echo "supply_pulsed_ua = $&supply_pulsed_ua"
echo "vtune_end = $&vtune_end"
rusage time
.endc
.end
