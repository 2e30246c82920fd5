.subckt vco tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda vss

* CORE
xq1 tank_p base_p tail vss npn13G2 Nx=4                 $ 5 mA peak, about 1.2 mA a unit
xq2 tank_n base_n tail vss npn13G2 Nx=4
xc1 tank_n base_p cap_cmim w=11.4u l=11.4u              $ 0.2 pF, base swing 0.9 of the collector's
xc2 tank_p base_n cap_cmim w=11.4u l=11.4u

* BASE BIAS
* The collectors swing to 2 V above the emitters, past vce_max, so the bases
* are held from a stiff divider (under 4 kOhm at DC) rather than left floating.
xr1 vdda base_bias vss rppd w=1u l=15.1u                $ 4 kOhm, 0.25 mA
xr2 base_bias vss vss rppd w=1u l=22.8u                 $ 6 kOhm, bases at 0.6 vdda (1.48 V)
xr3 base_bias base_p vss rppd w=1u l=5.5u               $ 1.5 kOhm, about 4 kOhm across the tank
xr4 base_bias base_n vss rppd w=1u l=5.5u

* TAIL
xq3 tail vbn tail_e1 vss npn13G2 Nx=10                  $ 10 units of vbn, 2.5 mA
xr5 tail_e1 vss vss rppd w=10u l=3u
xq4 tail vbn tail_e2 vss npn13G2 Nx=10                  $ 10 units of vbn, 2.5 mA
xr6 tail_e2 vss vss rppd w=10u l=3u

* FIXED TANK CAPACITANCE
xc3 tank_p tank_n cap_cmim w=15.9u l=15.9u              $ 0.38 pF, puts code 0 at 9.1 GHz

* VARACTOR
* Gates take the tank swing and sit at the replica voltage, and the joined
* sources and drains follow vtune, so the C-V edge moves with the threshold.
* The gates already peak near 1.48 V against vss, so the coupling caps must
* not grow without lowering the replica voltage.
xc4 tank_p gate_p cap_cmim w=8.25u l=8.25u               $ 0.1 pF, 0.35 V gate swing keeps the C-V smooth
xc5 tank_n gate_n cap_cmim w=8.25u l=8.25u
xm1 channel gate_p channel vss sg13_lv_nmos w=5.9u l=0.5u ng=6 rfmode=1   $ 2.5 bank steps over the tuning window
xm2 channel gate_n channel vss sg13_lv_nmos w=5.9u l=0.5u ng=6 rfmode=1
xr7 vtune channel vss rppd w=0.5u l=19u                 $ 10 kOhm keeps vtune high impedance
xr8 replica gate_p vss rppd w=0.5u l=38u                $ 20 kOhm, over 50 kOhm across the tank
xr9 replica gate_n vss rppd w=0.5u l=38u

* REPLICA
xm3 replica replica vss vss sg13_lv_nmos w=0.3u l=0.5u  $ same length as the varactor
xr10 vdda replica vss rppd w=0.5u l=52u                 $ 27 kOhm, replica at 1.08 V and 52 uA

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
