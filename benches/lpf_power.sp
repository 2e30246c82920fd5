lpf preset switches through power-up in either rail order
.include ../circuits/lpf.spice
.include ../circuits/vpre.spice
.include ../circuits/bias.spice
.option warn=1 method=trap

* VDDA FIRST
* vdda is up by 1 us and vdd ramps from 2 to 3 us. The logic asserts preset in reset,
* so preset follows vdd, and it is released at 5 us, after the sequencer's 2 us
* start-up wait.
vsupa_first vdda_first 0 pwl(0 0 1u {vdda})
vsup_first vdd_first 0 pwl(0 0 2u 0 3u {vdd})
vpreset_first preset_first_src 0 pwl(0 0 2u 0 3u {vdd} 5u {vdd} 5.0001u 0)
rpreset_first preset_first_src preset_first 1k
xbias_first vbn_first iref_first vdda_first vdd_first 0 bias
xpump_first iref_first iref_first 0 0 sg13_lv_nmos w=32u l=2u ng=4
xvpre_first 0 0 0 0 vbn_first vpre_first vdd_first 0 vpre
xlpf_first in_first vtune_first preset_first vpre_first vdd_first vdda_first 0 lpf

* VDD FIRST
vsup_second vdd_second 0 pwl(0 0 1u {vdd})
vsupa_second vdda_second 0 pwl(0 0 2u 0 3u {vdda})
vpreset_second preset_second_src 0 pwl(0 0 1u {vdd} 5u {vdd} 5.0001u 0)
rpreset_second preset_second_src preset_second 1k
xbias_second vbn_second iref_second vdda_second vdd_second 0 bias
xpump_second iref_second iref_second 0 0 sg13_lv_nmos w=32u l=2u ng=4
xvpre_second 0 0 0 0 vbn_second vpre_second vdd_second 0 vpre
xlpf_second in_second vtune_second preset_second vpre_second vdd_second vdda_second 0 lpf

* The filters start discharged. With the switches off their nodes have no DC path.
.ic v(in_first)=0 v(xlpf_first.nz)=0 v(vtune_first)=0 v(in_second)=0 v(xlpf_second.nz)=0 v(vtune_second)=0

.control
set num_threads=1
tran 1n 5.1u 0 5n
write oxide_power.raw

* SWITCHES OFF WITHOUT VDD
meas tran gate_peak max v(xlpf_first.gate) from=0 to=2u
let gate_without_vdd_v = gate_peak
echo "gate_without_vdd_v = $&gate_without_vdd_v"

* FIRST PRESET
* C2 against vpre at the end of the start-up wait, just before the release.
meas tran c2_first find v(xlpf_first.nz) at=4.99u
meas tran level_first find v(vpre_first) at=4.99u
meas tran c2_second find v(xlpf_second.nz) at=4.99u
meas tran level_second find v(vpre_second) at=4.99u
let vdda_first_mv = abs(c2_first - level_first) * 1000
let vdd_first_mv = abs(c2_second - level_second) * 1000
let power_preset_mv = max(vdda_first_mv, vdd_first_mv)
echo "vdda_first_mv = $&vdda_first_mv"
echo "vdd_first_mv = $&vdd_first_mv"
echo "power_preset_mv = $&power_preset_mv"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
