.subckt vco tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda vss

* CORE
xq1 tank_p base_p tail vss npn13G2 Nx=4                 $ 4 mA peak, about 1 mA a unit
xq2 tank_n base_n tail vss npn13G2 Nx=4
xc1 tank_n base_p cap_cmim w=11.4u l=11.4u              $ 0.2 pF, base swing 0.9 of the collector's
xc2 tank_p base_n cap_cmim w=11.4u l=11.4u

* BASE BIAS
* The bases sit one PMOS V_SG below vdda and follow it, which keeps the pair's
* peak V_CE near 1.5 V and the tail collectors above vbn. A divider of the same
* low impedance would cost milliamps.
xp_base base_bias base_bias vdda vdda sg13_lv_pmos w=320u l=0.5u ng=64  $ V_SG about 0.45 V at 0.25 mA
xr_drop base_bias base_sink vss rppd w=1u l=7.6u        $ 2 kOhm keeps the sink's V_CE under 1.6 V
xq_sink base_sink vbn sink_emitter vss npn13G2 Nx=1
xr_sink sink_emitter vss vss rppd w=1u l=3u
xc_base base_bias vdda cap_cmim w=20u l=20u             $ 0.6 pF, bases follow vdda steps
xr1 base_bias base_p vss rppd w=2u l=3.8u               $ 0.5 kOhm
xr2 base_bias base_n vss rppd w=2u l=3.8u

* TAIL
* The tail capacitor holds the emitters still at twice the carrier. Without it the
* tail node swung 0.29 V there, riding on vdda, and under the divider's load that
* gave about 7 MHz/V of pushing at slow and cold.
xq3 tail vbn tail_e1 vss npn13G2 Nx=8                   $ 8 units of vbn, 2 mA
xr5 tail_e1 vss vss rppd w=8u l=3u
xq4 tail vbn tail_e2 vss npn13G2 Nx=8
xr6 tail_e2 vss vss rppd w=8u l=3u
xc_tail tail vss cap_cmim w=26u l=26u                   $ 1 pF, 10 Ohm at 17 GHz

* FIXED TANK CAPACITANCE
xc3 tank_p tank_n cap_cmim w=15.55u l=15.55u            $ 0.37 pF, puts 8.448 GHz near code 28 at typ

* VARACTOR
* Inversion-mode sg13_lv_nmos in two halves whose C-V edges sit about 0.27 V
* apart in vtune, so their gains add to a K_VCO that varies less over the
* window. The joined sources and drains follow vtune. The high half takes a
* smaller share of the tank swing to keep its gates under 1.5 V at slow and
* cold.
xc4 tank_p gate_low_p cap_cmim w=6.41u l=6.41u
xc5 tank_n gate_low_n cap_cmim w=6.41u l=6.41u
xc6 tank_p gate_high_p cap_cmim w=3.85u l=3.85u
xc7 tank_n gate_high_n cap_cmim w=3.85u l=3.85u
xm1 channel gate_low_p channel vss sg13_lv_nmos w=8.94u l=0.5u ng=3 rfmode=1
xm2 channel gate_low_n channel vss sg13_lv_nmos w=8.94u l=0.5u ng=3 rfmode=1
xm3 channel gate_high_p channel vss sg13_lv_nmos w=8.1u l=0.5u ng=3 rfmode=1
xm4 channel gate_high_n channel vss sg13_lv_nmos w=8.1u l=0.5u ng=3 rfmode=1
xr7 vtune channel vss rppd w=0.5u l=19u                 $ 10 kOhm keeps vtune high impedance
xr8 replica_low gate_low_p vss rppd w=0.5u l=9.5u       $ 5 kOhm, gate bias settles within 1 ns
xr9 replica_low gate_low_n vss rppd w=0.5u l=9.5u
xr10 replica_high gate_high_p vss rppd w=0.5u l=9.5u
xr11 replica_high gate_high_n vss rppd w=0.5u l=9.5u

* REPLICA
* A unit tail on vbn sets 0.25 mA, mirrored down to 25 uA so that the replica
* runs near threshold from a current that does not depend on vdda. The source
* is lifted to about 0.45 V, so the replica's threshold carries the body effect
* of the varactor's channel in the middle of the window. Part of that lift is
* rhigh, whose negative tempco lowers the gates by about 0.7 mV/C to cancel the
* tank's own drift, which would otherwise move the lock point 0.16 V from -40
* to 125 C.
xq_replica replica_mirror vbn replica_emitter vss npn13G2 Nx=1
xr_replica replica_emitter vss vss rppd w=1u l=3u
xp_mirror replica_mirror replica_mirror vdda vdda sg13_hv_pmos w=80u l=1u ng=8
xp_feed replica_high replica_mirror vdda vdda sg13_hv_pmos w=8u l=1u
xr_offset replica_high replica_low vss rppd w=0.5u l=24.5u   $ edge offset of the high half
* The replica taps sit at 18 and 31 kOhm, and their noise reaches the varactor
* gates directly. 5 pF on each puts the corner near 1 MHz and keeps the gates
* still while vtune moves.
xc_replica_high replica_high vss cap_cmim w=57.7u l=57.7u   $ 5 pF
xc_replica_low replica_low vss cap_cmim w=57.7u l=57.7u     $ 5 pF
xm_replica replica_low replica_low replica_source vss sg13_lv_nmos w=10u l=0.5u ng=2
xr_body replica_source body_tap vss rppd w=0.5u l=16.3u
xr_body_tempco body_tap vss vss rhigh w=0.5u l=3u

* BANK
* Each bit is a cap_cmim from each side to a series switch, with its drains
* held at ground by rppd. Switch widths double from bit to bit. Every cap is
* about 1 um2 larger than binary to make up for the fixed off-state load of
* its switch and resistors, which otherwise leaves a 1.7 step gap at code 32.
xcb0p tank_p bank0_p cap_cmim w=2.43u l=2.43u           $ about 20 MHz a step near 8.4 GHz
xcb0n tank_n bank0_n cap_cmim w=2.43u l=2.43u
xmb0 bank0_p bank0 bank0_n vss sg13_lv_nmos w=4u l=0.13u ng=1   $ on-state Q about 25
xrb0p bank0_p vss vss rppd w=0.5u l=19u                  $ 10 kOhm
xrb0n bank0_n vss vss rppd w=0.5u l=19u
xcb1p tank_p bank1_p cap_cmim w=2.28u l=4.73u
xcb1n tank_n bank1_n cap_cmim w=2.28u l=4.73u
xmb1 bank1_p bank1 bank1_n vss sg13_lv_nmos w=8u l=0.13u ng=2
xrb1p bank1_p vss vss rppd w=0.5u l=19u
xrb1n bank1_n vss vss rppd w=0.5u l=19u
xcb2p tank_p bank2_p cap_cmim w=4.56u l=4.51u
xcb2n tank_n bank2_n cap_cmim w=4.56u l=4.51u
xmb2 bank2_p bank2 bank2_n vss sg13_lv_nmos w=16u l=0.13u ng=4
xrb2p bank2_p vss vss rppd w=0.5u l=19u
xrb2n bank2_n vss vss rppd w=0.5u l=19u
xcb3p tank_p bank3_p cap_cmim w=4.56u l=8.79u
xcb3n tank_n bank3_n cap_cmim w=4.56u l=8.79u
xmb3 bank3_p bank3 bank3_n vss sg13_lv_nmos w=32u l=0.13u ng=8
xrb3p bank3_p vss vss rppd w=0.5u l=19u
xrb3n bank3_n vss vss rppd w=0.5u l=19u
xcb4p tank_p bank4_p cap_cmim w=9.12u l=8.68u
xcb4n tank_n bank4_n cap_cmim w=9.12u l=8.68u
xmb4 bank4_p bank4 bank4_n vss sg13_lv_nmos w=64u l=0.13u ng=16
xrb4p bank4_p vss vss rppd w=0.5u l=19u
xrb4n bank4_n vss vss rppd w=0.5u l=19u
xcb5p tank_p bank5_p cap_cmim w=9.12u l=17.26u
xcb5n tank_n bank5_n cap_cmim w=9.12u l=17.26u
xmb5 bank5_p bank5 bank5_n vss sg13_lv_nmos w=128u l=0.13u ng=32
xrb5p bank5_p vss vss rppd w=0.5u l=19u
xrb5n bank5_n vss vss rppd w=0.5u l=19u

* WIRE ESTIMATES
c_w1 tank_p vss 10f                    $ 100 um of top metal to the bank and divider, estimate
c_w2 tank_n vss 10f                    $ 100 um of top metal to the bank and divider, estimate
c_w3 base_p vss 3f                     $ 30 um of metal 2, estimate
c_w4 base_n vss 3f                     $ 30 um of metal 2, estimate
.ends
