bias tail and pump references, over temperature and from a supply ramp
.include ../circuits/bias.spice

.option warn=1 method=trap

* SUPPLIES
* Both rails hold their level for the operating points and ramp from zero over 1 us
* for the transient, vdd 0.2 us behind vdda.
vsupa vdda 0 dc {vdda} pwl(0 0 1u {vdda})
vsup vdd 0 dc {vdd} pwl(0 0 0.2u 0 1.2u {vdd})
vload vdda_load 0 dc {vdda} pwl(0 0 1u {vdda})

xdut vbn iref vdda vdd 0 bias

* TAIL LOADS
* One measured unit tail and ten tails of ten units, about the load of the whole top
* on vbn. Their collectors sit 1 V below vdda as in a CML stage.
xq_unit unit_collector vbn unit_emitter 0 npn13G2 Nx=1
xr_unit unit_emitter 0 0 rppd w=1u l=3u
xr_unit_load vdda_load unit_sense 0 rppd w=1u l=15.3u
vtail unit_sense unit_collector 0
xq_ten ten_collector vbn ten_emitter 0 npn13G2 Nx=10 m=10
xr_ten ten_emitter 0 0 rppd w=10u l=3u m=10
xr_ten_load vdda_load ten_collector 0 rppd w=100u l=15.3u

* PUMP REFERENCE LOAD
viref iref pump_gate 0
xpump pump_gate pump_gate 0 0 sg13_lv_nmos w=32u l=2u ng=4

.control
set num_threads=1

* OPERATING POINT AT THE CORNER
op
let vbn_v = v(vbn)
let tail_ua = i(vtail) * 1e6
let iref_ua = i(viref) * 1e6
let bias_ma = (-i(vsupa) - i(vsup)) * 1e3
echo "vbn_v = $&vbn_v"
echo "tail_ua = $&tail_ua"
echo "iref_ua = $&iref_ua"
echo "bias_ma = $&bias_ma"
set vbn_corner = "$&vbn_v"
set iref_corner = "$&iref_ua"

* START-UP FROM THE SUPPLY RAMP
* startup_ns is the last time vbn or iref was more than 1% from the operating point.
tran 1n 3u 0 5n
let vbn_error = abs(v(vbn) / $vbn_corner - 1)
let iref_error = abs(i(viref) * 1e6 / $iref_corner - 1)
let worst_error = vbn_error * (vbn_error ge iref_error) + iref_error * (iref_error gt vbn_error)
meas tran settle_time when worst_error=0.01 cross=last
meas tran end_error find worst_error at=3u
let startup_ns = settle_time * 1e9
let startup_ok = end_error lt 0.01
echo "startup_ns = $&startup_ns"
echo "startup_ok = $&startup_ok"

* PUMP REFERENCE OVER TEMPERATURE
* The drift is taken against 27 C at the corner's process and supplies.
set iref_drift = 0
foreach celsius 27 -40 125
  option temp=$celsius
  op
  let iref_here = i(viref) * 1e6
  if $celsius eq 27
    set iref_room = "$&iref_here"
  end
  let drift = abs(iref_here / $iref_room - 1) * 100
  let worst = $iref_drift * ($iref_drift ge drift) + drift * (drift gt $iref_drift)
  set iref_drift = "$&worst"
  echo "iref at $celsius C: $&iref_here uA"
end
echo "iref_drift_pct = $iref_drift"
rusage everything
shell python3 $ROOT/benches/cpu.py --ngspice
.endc
.end
