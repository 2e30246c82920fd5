.subckt lpf in vtune preset vpre vdd vdda vss

* LOOP FILTER
xc1 in vss cap_cmim w=32u l=32.4u                      $ 1.56 pF
xr2 in nz vss rppd w=1u l=30.87u                        $ 8 kOhm
xc2 nz vss cap_cmim w=204u l=204.1u                     $ 62.5 pF
xr3 in vtune vss rppd w=1u l=3.62u                      $ 1 kOhm
xc3 vtune vss cap_cmim w=25.8u l=25.75u                 $ 1 pF

* LEVEL SHIFTER
* preset pulls shifted down against a weak pull-up from vdda. While vdd is absent
* preset sits at vss, so shifted stays high and the switch gates stay low.
xn_pull shifted preset vss vss sg13_hv_nmos w=2u l=0.45u          $ 1.14 V of drive holds shifted near vss
xp_load shifted vss vdda vdda sg13_hv_pmos w=0.5u l=1u            $ weak, draws current only while preset is high
xp_gate gate shifted vdda vdda sg13_hv_pmos w=4u l=0.4u           $ switches on within 3 ns of preset rising
xn_gate gate shifted vss vss sg13_hv_nmos w=1u l=0.45u            $ switches off within 4 ns of preset falling
xp_back gate_back gate vdda vdda sg13_hv_pmos w=2u l=0.4u           $ dummies on just after the switches are off
xn_back gate_back gate vss vss sg13_hv_nmos w=1u l=0.45u

* PRESET SWITCHES
* The dummies take back the charge that the switches leave on the filter as they turn
* off. They turn on just after the switches, and are 0.7 of the switch width because
* more than half of the channel charge reaches the filter side, vpre being no ideal
* source at the gate's edge. That width centres the offset over corners and levels.
xswitch1 in gate vpre vss sg13_hv_nmos w=10u l=0.45u                $ small, so its charge barely moves vtune
xswitch2 nz gate vpre vss sg13_hv_nmos w=120u l=0.45u ng=12         $ 42 Ohm at 0.75 V, slow corner
xdummy1 in gate_back in vss sg13_hv_nmos w=7u l=0.45u                $ 0.7 of xswitch1
xdummy2 nz gate_back nz vss sg13_hv_nmos w=84u l=0.45u ng=6         $ 0.7 of xswitch2

* WIRE ESTIMATES
c_w1 vpre vss 10f $ 100 um of metal 2 between the two switches, estimate
c_w2 vtune vss 10f $ 100 um of metal 3 to the oscillator, estimate
c_w3 gate vss 5f $ 50 um of metal 2 to both switches, estimate
.ends
