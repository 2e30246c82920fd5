.subckt vpre sel0 sel1 sel2 sel3 vbn out vdd vss

* REFERENCE CURRENT
* A unit npn on vbn with 0.7 of the unit emitter resistor runs at 1.37 times the
* replica's current density. The VBE difference takes a PTAT part off the emitter
* voltage, which cancels the tempco of rppd in the ladder. The current is mirrored
* into the ladder at 0.73, so every level is a ratio of rppd times that voltage.
xq_ref collector vbn emitter vss npn13G2 Nx=1
xr_ref_half emitter emitter_mid vss rppd w=1u l=3u m=2
xr_ref_fifth emitter_mid vss vss rppd w=1u l=3u m=5
xp_ref collector collector vdd vdd sg13_lv_pmos w=600u l=3u ng=60      $ 343 uA
xp_ladder head collector vdd vdd sg13_lv_pmos w=440u l=3u ng=44

* BUFFER BIAS
xq_bias bias vbn bias_emitter vss npn13G2 Nx=1
xr_bias bias_emitter vss vss rppd w=1u l=3u
xp_bias bias bias vdd vdd sg13_lv_pmos w=320u l=1u ng=32               $ 250 uA
xp_tail tail bias vdd vdd sg13_lv_pmos w=320u l=1u ng=32               $ 250 uA
xp_source out bias vdd vdd sg13_lv_pmos w=1280u l=1u ng=128          $ 1 mA pull-up

* LADDER
* xr_head drops about 0.2 V so that xp_ladder sees nearly the drain voltage of xp_ref.
* The taps are the levels divided by the buffer's gain, in steps of a sixteenth of
* the unit resistor.
xr_head head tap14 vss rppd w=1u l=3u
xr_s14 tap14 tap13 vss rppd w=1u l=3u m=16
xr_s13 tap13 tap12 vss rppd w=1u l=3u m=16
xr_s12 tap12 tap11 vss rppd w=1u l=3u m=16
xr_s11 tap11 tap10 vss rppd w=1u l=3u m=16
xr_s10 tap10 tap9 vss rppd w=1u l=3u m=16
xr_s9 tap9 tap8 vss rppd w=1u l=3u m=16
xr_s8 tap8 tap7 vss rppd w=1u l=3u m=16
xr_s7 tap7 tap6 vss rppd w=1u l=3u m=16
xr_s6 tap6 tap5 vss rppd w=1u l=3u m=16
xr_s5 tap5 tap4 vss rppd w=1u l=3u m=16
xr_s4 tap4 tap3 vss rppd w=1u l=3u m=16
xr_s3 tap3 tap2 vss rppd w=1u l=3u m=16
xr_s2 tap2 tap1 vss rppd w=1u l=3u m=16
xr_s1 tap1 tap0 vss rppd w=1u l=3u m=16
xr_bottom tap0 vss vss rppd w=1u l=2.98u                  $ shortened 0.5% for the buffer's offset

* SELECT DECODE
xi0n sel0_n sel0 vss vss sg13_lv_nmos w=1u l=0.13u
xi0p sel0_n sel0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi1n sel1_n sel1 vss vss sg13_lv_nmos w=1u l=0.13u
xi1p sel1_n sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2n sel2_n sel2 vss vss sg13_lv_nmos w=1u l=0.13u
xi2p sel2_n sel2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi3n sel3_n sel3 vss vss sg13_lv_nmos w=1u l=0.13u
xi3p sel3_n sel3 vdd vdd sg13_lv_pmos w=2u l=0.13u

* ONE-HOT LINES
xlow0_na low0 sel1 vss vss sg13_lv_nmos w=1u l=0.13u
xlow0_nb low0 sel0 vss vss sg13_lv_nmos w=1u l=0.13u
xlow0_pa low0_mid sel1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xlow0_pb low0 sel0 low0_mid vdd sg13_lv_pmos w=4u l=0.13u
xlow1_na low1 sel1 vss vss sg13_lv_nmos w=1u l=0.13u
xlow1_nb low1 sel0_n vss vss sg13_lv_nmos w=1u l=0.13u
xlow1_pa low1_mid sel1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xlow1_pb low1 sel0_n low1_mid vdd sg13_lv_pmos w=4u l=0.13u
xlow2_na low2 sel1_n vss vss sg13_lv_nmos w=1u l=0.13u
xlow2_nb low2 sel0 vss vss sg13_lv_nmos w=1u l=0.13u
xlow2_pa low2_mid sel1_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xlow2_pb low2 sel0 low2_mid vdd sg13_lv_pmos w=4u l=0.13u
xlow3_na low3 sel1_n vss vss sg13_lv_nmos w=1u l=0.13u
xlow3_nb low3 sel0_n vss vss sg13_lv_nmos w=1u l=0.13u
xlow3_pa low3_mid sel1_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xlow3_pb low3 sel0_n low3_mid vdd sg13_lv_pmos w=4u l=0.13u
xhigh0_na high0 sel3 vss vss sg13_lv_nmos w=1u l=0.13u
xhigh0_nb high0 sel2 vss vss sg13_lv_nmos w=1u l=0.13u
xhigh0_pa high0_mid sel3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xhigh0_pb high0 sel2 high0_mid vdd sg13_lv_pmos w=4u l=0.13u
xhigh1_na high1 sel3 vss vss sg13_lv_nmos w=1u l=0.13u
xhigh1_nb high1 sel2_n vss vss sg13_lv_nmos w=1u l=0.13u
xhigh1_pa high1_mid sel3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xhigh1_pb high1 sel2_n high1_mid vdd sg13_lv_pmos w=4u l=0.13u
xhigh2_na high2 sel3_n vss vss sg13_lv_nmos w=1u l=0.13u
xhigh2_nb high2 sel2 vss vss sg13_lv_nmos w=1u l=0.13u
xhigh2_pa high2_mid sel3_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xhigh2_pb high2 sel2 high2_mid vdd sg13_lv_pmos w=4u l=0.13u
xhigh3_na high3 sel3_n vss vss sg13_lv_nmos w=1u l=0.13u
xhigh3_nb high3 sel2_n vss vss sg13_lv_nmos w=1u l=0.13u
xhigh3_pa high3_mid sel3_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xhigh3_pb high3 sel2_n high3_mid vdd sg13_lv_pmos w=4u l=0.13u

* TAP SELECT
* The taps sit at 0.2 to 0.4 V, where n-channel pass devices have ample drive and a
* p-channel half would stay off. Codes 0000 and 1000 both reach tap7, the 0.575 V level.
xt0 group0 low0 tap7 vss sg13_lv_nmos w=2u l=0.13u
xt1 group0 low1 tap8 vss sg13_lv_nmos w=2u l=0.13u
xt2 group0 low2 tap9 vss sg13_lv_nmos w=2u l=0.13u
xt3 group0 low3 tap10 vss sg13_lv_nmos w=2u l=0.13u
xt4 group1 low0 tap11 vss sg13_lv_nmos w=2u l=0.13u
xt5 group1 low1 tap12 vss sg13_lv_nmos w=2u l=0.13u
xt6 group1 low2 tap13 vss sg13_lv_nmos w=2u l=0.13u
xt7 group1 low3 tap14 vss sg13_lv_nmos w=2u l=0.13u
xt8 group2 low0 tap7 vss sg13_lv_nmos w=2u l=0.13u
xt9 group2 low1 tap0 vss sg13_lv_nmos w=2u l=0.13u
xt10 group2 low2 tap1 vss sg13_lv_nmos w=2u l=0.13u
xt11 group2 low3 tap2 vss sg13_lv_nmos w=2u l=0.13u
xt12 group3 low0 tap3 vss sg13_lv_nmos w=2u l=0.13u
xt13 group3 low1 tap4 vss sg13_lv_nmos w=2u l=0.13u
xt14 group3 low2 tap5 vss sg13_lv_nmos w=2u l=0.13u
xt15 group3 low3 tap6 vss sg13_lv_nmos w=2u l=0.13u
xg0 ref high0 group0 vss sg13_lv_nmos w=2u l=0.13u
xg1 ref high1 group1 vss sg13_lv_nmos w=2u l=0.13u
xg2 ref high2 group2 vss sg13_lv_nmos w=2u l=0.13u
xg3 ref high3 group3 vss sg13_lv_nmos w=2u l=0.13u

* BUFFER
* Two stages with a gain of 1.96 set by xr_feedback and xr_ground, so the input pair
* works at 0.2 to 0.39 V and the output still reaches 0.75 V on vdd 1.14 V.
xp_minus stage1_diode fb tail vdd sg13_lv_pmos w=20u l=0.5u ng=2
xp_plus stage1 ref tail vdd sg13_lv_pmos w=20u l=0.5u ng=2
xn_diode stage1_diode stage1_diode vss vss sg13_lv_nmos w=48u l=1u ng=8
xn_mirror stage1 stage1_diode vss vss sg13_lv_nmos w=48u l=1u ng=8
xn_drive out stage1 vss vss sg13_lv_nmos w=384u l=1u ng=64
xr_zero stage1 zero vss rppd w=1u l=0.6u
xc_miller zero out cap_cmim w=71u l=71u                   $ 8 pF
xr_feedback out fb vss rppd w=1u l=60.5u
xr_ground fb vss vss rppd w=1u l=63u

* WIRE ESTIMATES
c_w1 out vss 10f $ 100 um of metal 2 to the filter, estimate
c_w2 vbn vss 5f $ 50 um of metal 2 from the vbn trunk, estimate
.ends
