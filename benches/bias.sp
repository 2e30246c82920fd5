bias tail and pump references at the typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdda=2.5
.include ../circuits/bias.spice

.option warn=1 method=trap

* SUPPLIES
vsupa vdda 0 {vdda}
vsup vdd 0 {vdd}
vload vdda_load 0 {vdda}

xdut vbn iref vdda vdd 0 bias

* TAIL LOADS
* One measured unit tail and three tails of ten units, 31 units on vbn. Their collectors
* sit 1 V below vdda as in a CML stage.
xq_unit unit_collector vbn unit_emitter 0 npn13G2 Nx=1
xr_unit unit_emitter 0 0 rppd w=1u l=3u
xr_unit_load vdda_load unit_sense 0 rppd w=1u l=15.3u
vtail unit_sense unit_collector 0
xq_ten1 ten_collector1 vbn ten_emitter1 0 npn13G2 Nx=10
xr_ten1 ten_emitter1 0 0 rppd w=10u l=3u
xr_ten_load1 vdda_load ten_collector1 0 rppd w=10u l=15.3u
xq_ten2 ten_collector2 vbn ten_emitter2 0 npn13G2 Nx=10
xr_ten2 ten_emitter2 0 0 rppd w=10u l=3u
xr_ten_load2 vdda_load ten_collector2 0 rppd w=10u l=15.3u
xq_ten3 ten_collector3 vbn ten_emitter3 0 npn13G2 Nx=10
xr_ten3 ten_emitter3 0 0 rppd w=10u l=3u
xr_ten_load3 vdda_load ten_collector3 0 rppd w=10u l=15.3u

* PUMP REFERENCE LOAD
viref iref pump_gate 0
xpump pump_gate pump_gate 0 0 sg13_lv_nmos w=4u l=1u

.control
set num_threads=1
op
let vbn_v = v(vbn)
let tail_ua = i(vtail) * 1e6
let iref_ua = i(viref) * 1e6
let idda_ma = -i(vsupa) * 1e3
let idd_ua = -i(vsup) * 1e6
set iref_nominal = "$&iref_ua"
echo "vbn_v = $&vbn_v"
echo "tail_ua = $&tail_ua"
echo "iref_ua = $&iref_ua"
echo "idda_ma = $&idda_ma"
echo "idd_ua = $&idd_ua"

* TEMPERATURE ENDS
* Run by hand, not by the corner runs.
foreach celsius -40 125
  option temp=$celsius
  op
  let vbn_v = v(vbn)
  let tail_ua = i(vtail) * 1e6
  let iref_ua = i(viref) * 1e6
  let idda_ma = -i(vsupa) * 1e3
  let idd_ua = -i(vsup) * 1e6
  let iref_change_pct = (iref_ua / $iref_nominal - 1) * 100
  if $celsius < 0
    set tag = m40
  else
    set tag = p125
  end
  echo "vbn_v_$tag = $&vbn_v"
  echo "tail_ua_$tag = $&tail_ua"
  echo "iref_ua_$tag = $&iref_ua"
  echo "iref_change_pct_$tag = $&iref_change_pct"
  echo "idda_ma_$tag = $&idda_ma"
  echo "idd_ua_$tag = $&idd_ua"
end
rusage
.endc
.end
