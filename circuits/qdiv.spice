.subckt qdiv ck_p ck_n i_p i_n q_p q_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 vbn vdda vdd vss

* CLOCK INPUT
* The tank sits at vdda, so each side is AC-coupled and the clock bases are
* rebiased from clock_bias.
xc1 ck_p clock_p cap_cmim w=5u l=5u                    $ 38 fF, about 10 fF of load on each tank side
xc2 ck_n clock_n cap_cmim w=5u l=5u
xr1 clock_bias clock_p vss rppd w=0.5u l=10u           $ 5.3 kOhm, 0.2 ns high-pass with the coupling cap
xr2 clock_bias clock_n vss rppd w=0.5u l=10u

* BIAS LADDER
xq1 vdda vdda cascode_bias vss npn13G2 Nx=1
xr3 cascode_bias clock_bias vss rppd w=1u l=2.2u       $ 160 mV at one unit, clock bases near 1.5 V
xq2 clock_bias vbn ladder_degen vss npn13G2 Nx=1
xr4 ladder_degen vss vss rppd w=1u l=3u

* MASTER LATCH (I)
* Tracks while ck_p is high.
xr5 vdda i_p vss rppd w=2u l=2.04u                     $ 300 Ohm, 0.25 to 0.4 V swing over the trim range
xr6 vdda i_n vss rppd w=2u l=2.04u
xq3 i_n q_n master_track vss npn13G2 Nx=1
xq4 i_p q_p master_track vss npn13G2 Nx=1
xq5 i_n i_p master_hold vss npn13G2 Nx=1
xq6 i_p i_n master_hold vss npn13G2 Nx=1
xq7 master_track clock_p master_tail vss npn13G2 Nx=1
xq8 master_hold clock_n master_tail vss npn13G2 Nx=1
xq9 master_tail vbn master_degen vss npn13G2 Nx=3      $ three units, 0.75 mA
xr7 master_degen vss vss rppd w=3u l=3u

* SLAVE LATCH (Q)
* Tracks while ck_n is high and copies I, so Q lags I by a quarter period.
xr8 vdda q_p vss rppd w=2u l=2.04u
xr9 vdda q_n vss rppd w=2u l=2.04u
xq10 q_n i_p slave_track vss npn13G2 Nx=1
xq11 q_p i_n slave_track vss npn13G2 Nx=1
xq12 q_n q_p slave_hold vss npn13G2 Nx=1
xq13 q_p q_n slave_hold vss npn13G2 Nx=1
xq14 slave_track clock_n slave_tail vss npn13G2 Nx=1
xq15 slave_hold clock_p slave_tail vss npn13G2 Nx=1
xq16 slave_tail vbn slave_degen vss npn13G2 Nx=3
xr10 slave_degen vss vss rppd w=3u l=3u

* CORRECTOR CASCODES
* Current added to a hold pair slows that latch. The cascodes keep the MOS
* switches below 1.5 V from the 1.6 V hold nodes.
xq17 master_hold cascode_bias steer_master vss npn13G2 Nx=1
xq18 slave_hold cascode_bias steer_slave vss npn13G2 Nx=1

* CORRECTOR DAC
* Each bit is an npn13G2 on vbn over its own rppd, like the unit tail, so the
* steered current follows the latch tails over the corners. A set bit turns on
* the nmos and sends its current to the slave, a clear bit the pmos and the
* master, so the skew rises with the code. The resistors below the MSB are
* lengthened for the lower Vbe at lower current density, to keep the weights
* binary.
xm1 steer_slave iq6 cell6 vss sg13_lv_nmos w=16u l=0.13u ng=8
xm2 cell6 iq6 steer_master vdd sg13_lv_pmos w=8u l=0.13u ng=4
xq19 cell6 vbn degen6 vss npn13G2 Nx=1                 $ 250 uA, one unit
xr11 degen6 vss vss rppd w=1u l=3u
xm3 steer_slave iq5 cell5 vss sg13_lv_nmos w=8u l=0.13u ng=4
xm4 cell5 iq5 steer_master vdd sg13_lv_pmos w=4u l=0.13u ng=2
xq20 cell5 vbn degen5 vss npn13G2 Nx=1
xr12 degen5 vss vss rppd w=0.5u l=3.39u
xm5 steer_slave iq4 cell4 vss sg13_lv_nmos w=4u l=0.13u ng=2
xm6 cell4 iq4 steer_master vdd sg13_lv_pmos w=2u l=0.13u
xq21 cell4 vbn degen4 vss npn13G2 Nx=1
xr13 degen4 vss vss rppd w=0.5u l=7.71u
xm7 steer_slave iq3 cell3 vss sg13_lv_nmos w=2u l=0.13u
xm8 cell3 iq3 steer_master vdd sg13_lv_pmos w=1u l=0.13u
xq22 cell3 vbn degen3 vss npn13G2 Nx=1
xr14 degen3 vss vss rppd w=0.5u l=16.93u
xm9 steer_slave iq2 cell2 vss sg13_lv_nmos w=0.5u l=0.13u
xm10 cell2 iq2 steer_master vdd sg13_lv_pmos w=0.5u l=0.13u
xq23 cell2 vbn degen2 vss npn13G2 Nx=1
xr15 degen2 vss vss rppd w=0.5u l=36.52u
xm11 steer_slave iq1 cell1 vss sg13_lv_nmos w=0.5u l=0.13u
xm12 cell1 iq1 steer_master vdd sg13_lv_pmos w=0.5u l=0.13u
xq24 cell1 vbn degen1 vss npn13G2 Nx=1
xr16 degen1 vss vss rppd w=0.5u l=78.02u
xm13 steer_slave iq0 cell0 vss sg13_lv_nmos w=0.5u l=0.13u
xm14 cell0 iq0 steer_master vdd sg13_lv_pmos w=0.5u l=0.13u
xq25 cell0 vbn degen0 vss npn13G2 Nx=1                 $ 3.9 uA, 1/64 of the MSB
xr17 degen0 vss vss rppd w=0.5u l=165.67u

* BIAS DECOUPLING
* The tails couple their 2f ripple into vbn through Cbc, and the DAC cells turn
* it into about 0.6 degrees of skew at mid code. Both bias nodes are held
* locally.
xc3 vbn vss cap_cmim w=26u l=26u                       $ 1 pF, 10 Ohm at 17 GHz
xc4 clock_bias vss cap_cmim w=18u l=18u                $ 0.5 pF

* WIRE ESTIMATES
c_w1 clock_p vss 3f                                    $ 30 um of metal 2 to both latches, estimate
c_w2 clock_n vss 3f                                    $ 30 um of metal 2 to both latches, estimate
c_w3 i_p vss 3f                                        $ 30 um of metal 2 between the latches, estimate
c_w4 i_n vss 3f                                        $ 30 um of metal 2 between the latches, estimate
c_w5 q_p vss 3f                                        $ 30 um of metal 2 between the latches, estimate
c_w6 q_n vss 3f                                        $ 30 um of metal 2 between the latches, estimate
c_w7 master_hold vss 2f                                $ 20 um of metal 2 to the cascode, estimate
c_w8 slave_hold vss 2f                                 $ 20 um of metal 2 to the cascode, estimate
.ends
