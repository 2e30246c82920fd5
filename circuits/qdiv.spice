.subckt qdiv ck_p ck_n i_p i_n q_p q_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 vbn vdda vdd vss

* CLOCK INPUT
* Each side is AC-coupled, so the tank's common mode does not matter, and
* rebiased at vdda, the latch high level, where the clock devices take over
* from the latch pairs.
xc1 ck_p clock_p cap_cmim w=5u l=5u                    $ 38 fF
xc2 ck_n clock_n cap_cmim w=5u l=5u
xr1 vdda clock_p vss rppd w=0.5u l=10u                 $ 5.3 kOhm, 0.2 ns high-pass with the coupling cap
xr2 vdda clock_n vss rppd w=0.5u l=10u

* TAIL BIAS
* The tails take their base from a local diode with a quarter of the bias block's
* degeneration, which puts them about 0.16 V below vbn. Tail, cascode and latch pair
* need that room at slow and cold, where each base-collector junction must stay
* within 0.3 V forward.
xq23 reference vbn degen_reference vss npn13G2 Nx=1     $ copy of a unit tail, 0.25 mA
xr14 degen_reference vss vss rppd w=1u l=3u
xm38 reference reference vdda vdda sg13_hv_pmos w=200u l=2u ng=20   $ V_SG near 1.1 V at slow and cold keeps the copy out of saturation
xm39 tail_bias reference vdda vdda sg13_hv_pmos w=200u l=2u ng=20
xq24 tail_bias tail_bias degen_tail_bias vss npn13G2 Nx=1
xr15 degen_tail_bias vss vss rppd w=1u l=0.5u           $ 200 Ohm, 50 mV
xc5 tail_bias vss cap_cmim w=26u l=26u                  $ 1 pF, the tails kick it through Cbc

* CASCODE BIAS
* The cascode bases sit a fixed drop below vdda. That drop is the current of
* two unit tails in an rppd, so it tracks the tails over the corners.
xr3 vdda cascode_bias vss rppd w=2u l=12.25u            $ 1.62 kOhm, 0.81 V
xq1 cascode_bias cascode_bias cascode_diode vss npn13G2 Nx=2
xq2 cascode_diode tail_bias degen_cascode vss npn13G2 Nx=2
xr4 degen_cascode vss vss rppd w=2u l=0.5u
xc3 cascode_bias vss cap_cmim w=26u l=26u              $ 1 pF

* MASTER LATCH (I)
* Each pair has its own cascoded tail, and a clock device on the same emitters
* takes that tail while its base is above vdda. The track pair runs while ck_p
* is high.
xr5 vdda i_p vss rppd w=2u l=2.04u                     $ 300 Ohm
xr6 vdda i_n vss rppd w=2u l=2.04u
xq3 i_n q_n master_track vss npn13G2 Nx=1
xq4 i_p q_p master_track vss npn13G2 Nx=1
xq5 i_n i_p master_hold vss npn13G2 Nx=1
xq6 i_p i_n master_hold vss npn13G2 Nx=1
xq7 vdda clock_n master_track vss npn13G2 Nx=1
xq8 vdda clock_p master_hold vss npn13G2 Nx=1
xq9 master_track cascode_bias tail_master_track vss npn13G2 Nx=3
xq10 tail_master_track tail_bias degen_master_track vss npn13G2 Nx=3   $ three units, 0.75 mA
xr7 degen_master_track vss vss rppd w=3u l=0.5u
xq11 master_hold cascode_bias tail_master_hold vss npn13G2 Nx=4   $ carries up to 1.5 mA, four units hold its V_BE down
xq12 tail_master_hold tail_bias degen_master_hold vss npn13G2 Nx=2     $ two units, 0.5 mA before the corrector
xr8 degen_master_hold vss vss rppd w=2u l=0.5u

* SLAVE LATCH (Q)
* Tracks while ck_n is high and copies I, so Q lags I by a quarter period.
xr9 vdda q_p vss rppd w=2u l=2.04u
xr10 vdda q_n vss rppd w=2u l=2.04u
xq13 q_n i_p slave_track vss npn13G2 Nx=1
xq14 q_p i_n slave_track vss npn13G2 Nx=1
xq15 q_n q_p slave_hold vss npn13G2 Nx=1
xq16 q_p q_n slave_hold vss npn13G2 Nx=1
xq17 vdda clock_p slave_track vss npn13G2 Nx=1
xq18 vdda clock_n slave_hold vss npn13G2 Nx=1
xq19 slave_track cascode_bias tail_slave_track vss npn13G2 Nx=3
xq20 tail_slave_track tail_bias degen_slave_track vss npn13G2 Nx=3
xr11 degen_slave_track vss vss rppd w=3u l=0.5u
xq21 slave_hold cascode_bias tail_slave_hold vss npn13G2 Nx=4
xq22 tail_slave_hold tail_bias degen_slave_hold vss npn13G2 Nx=2
xr12 degen_slave_hold vss vss rppd w=2u l=0.5u

* CORRECTOR REFERENCE
* The cell gate is set by a resistor from vdda, so the steered current follows
* the tails' 1/R over the corners and moves only 6% with vdda.
xr13 vdda dac_gate vss rppd w=1u l=30u                  $ 8 kOhm, 0.25 mA
xm1 dac_gate dac_gate vss vss sg13_lv_nmos w=128u l=1u ng=32       $ 32 cell fingers

* CORRECTOR DAC
* Current added to a hold tail slows that latch. A set bit sends its cell
* current to the slave, a clear bit to the master, so the skew rises with the
* code. The switches join the tails below the cascodes, where the node stays
* near 1 V and within the thin-oxide limit.
xm2 dac6 dac_gate vss vss sg13_lv_nmos w=256u l=1u ng=64           $ 0.5 mA
xm3 tail_master_hold iq6_n dac6 vss sg13_lv_nmos w=16u l=0.13u ng=4
xm4 tail_slave_hold iq6 dac6 vss sg13_lv_nmos w=16u l=0.13u ng=4
xm5 dac5 dac_gate vss vss sg13_lv_nmos w=128u l=1u ng=32
xm6 tail_master_hold iq5_n dac5 vss sg13_lv_nmos w=8u l=0.13u ng=2
xm7 tail_slave_hold iq5 dac5 vss sg13_lv_nmos w=8u l=0.13u ng=2
xm8 dac4 dac_gate vss vss sg13_lv_nmos w=64u l=1u ng=16
xm9 tail_master_hold iq4_n dac4 vss sg13_lv_nmos w=4u l=0.13u
xm10 tail_slave_hold iq4 dac4 vss sg13_lv_nmos w=4u l=0.13u
xm11 dac3 dac_gate vss vss sg13_lv_nmos w=32u l=1u ng=8
xm12 tail_master_hold iq3_n dac3 vss sg13_lv_nmos w=2u l=0.13u
xm13 tail_slave_hold iq3 dac3 vss sg13_lv_nmos w=2u l=0.13u
xm14 dac2 dac_gate vss vss sg13_lv_nmos w=16u l=1u ng=4
xm15 tail_master_hold iq2_n dac2 vss sg13_lv_nmos w=1u l=0.13u
xm16 tail_slave_hold iq2 dac2 vss sg13_lv_nmos w=1u l=0.13u
xm17 dac1 dac_gate vss vss sg13_lv_nmos w=8u l=1u ng=2
xm18 tail_master_hold iq1_n dac1 vss sg13_lv_nmos w=0.5u l=0.13u
xm19 tail_slave_hold iq1 dac1 vss sg13_lv_nmos w=0.5u l=0.13u
xm20 dac0 dac_gate vss vss sg13_lv_nmos w=4u l=1u                  $ 7.8 uA, one finger
xm21 tail_master_hold iq0_n dac0 vss sg13_lv_nmos w=0.5u l=0.13u
xm22 tail_slave_hold iq0 dac0 vss sg13_lv_nmos w=0.5u l=0.13u
xm23 tail_master_hold dac_gate vss vss sg13_lv_nmos w=4u l=1u      $ one finger always on the master, so code 64 splits 64 to 64

* CODE INVERTERS
xm24 iq6_n iq6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm25 iq6_n iq6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm26 iq5_n iq5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm27 iq5_n iq5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm28 iq4_n iq4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm29 iq4_n iq4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm30 iq3_n iq3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm31 iq3_n iq3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm32 iq2_n iq2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm33 iq2_n iq2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm34 iq1_n iq1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm35 iq1_n iq1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm36 iq0_n iq0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm37 iq0_n iq0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* BIAS DECOUPLING
xc4 vbn vss cap_cmim w=26u l=26u                       $ 1 pF, the reference copies what reaches vbn

* WIRE ESTIMATES
c_w1 clock_p vss 3f                                    $ 30 um of metal 2 to both latches, estimate
c_w2 clock_n vss 3f                                    $ 30 um of metal 2 to both latches, estimate
c_w3 i_p vss 3f                                        $ 30 um of metal 2 between the latches, estimate
c_w4 i_n vss 3f                                        $ 30 um of metal 2 between the latches, estimate
c_w5 q_p vss 3f                                        $ 30 um of metal 2 between the latches, estimate
c_w6 q_n vss 3f                                        $ 30 um of metal 2 between the latches, estimate
c_w7 tail_master_hold vss 4f                           $ 40 um of metal 2 to the corrector switches, estimate
c_w8 tail_slave_hold vss 4f                            $ 40 um of metal 2 to the corrector switches, estimate
.ends
