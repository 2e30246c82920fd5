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
xp_tail tail bias vdd vdd sg13_lv_pmos w=640u l=1u ng=64               $ 500 uA
xp_source out bias vdd vdd sg13_lv_pmos w=2560u l=1u ng=256          $ 2 mA pull-up, C2 from 0 V to 0.75 V in about 40 ns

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

* SELECT INVERTERS
xi0n sel0_n sel0 vss vss sg13_lv_nmos w=1u l=0.13u
xi0p sel0_n sel0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi1n sel1_n sel1 vss vss sg13_lv_nmos w=1u l=0.13u
xi1p sel1_n sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2n sel2_n sel2 vss vss sg13_lv_nmos w=1u l=0.13u
xi2p sel2_n sel2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi3n sel3_n sel3 vss vss sg13_lv_nmos w=1u l=0.13u
xi3p sel3_n sel3 vdd vdd sg13_lv_pmos w=2u l=0.13u

* TAP TREE
* A binary tree of n-channel pass devices, one level a select bit, so every node of it
* is always driven from a tap. The taps sit at 0.2 to 0.4 V, where n-channel devices
* have ample drive and a p-channel half would stay off. Codes 0000 and 1000 both reach
* tap7, the 0.575 V level.
xb0_0 first0 sel0_n tap7 vss sg13_lv_nmos w=2u l=0.13u      $ no DC current, four in series settle ref within 20 ns
xb0_1 first0 sel0 tap8 vss sg13_lv_nmos w=2u l=0.13u
xb0_2 first1 sel0_n tap9 vss sg13_lv_nmos w=2u l=0.13u
xb0_3 first1 sel0 tap10 vss sg13_lv_nmos w=2u l=0.13u
xb0_4 first2 sel0_n tap11 vss sg13_lv_nmos w=2u l=0.13u
xb0_5 first2 sel0 tap12 vss sg13_lv_nmos w=2u l=0.13u
xb0_6 first3 sel0_n tap13 vss sg13_lv_nmos w=2u l=0.13u
xb0_7 first3 sel0 tap14 vss sg13_lv_nmos w=2u l=0.13u
xb0_8 first4 sel0_n tap7 vss sg13_lv_nmos w=2u l=0.13u
xb0_9 first4 sel0 tap0 vss sg13_lv_nmos w=2u l=0.13u
xb0_10 first5 sel0_n tap1 vss sg13_lv_nmos w=2u l=0.13u
xb0_11 first5 sel0 tap2 vss sg13_lv_nmos w=2u l=0.13u
xb0_12 first6 sel0_n tap3 vss sg13_lv_nmos w=2u l=0.13u
xb0_13 first6 sel0 tap4 vss sg13_lv_nmos w=2u l=0.13u
xb0_14 first7 sel0_n tap5 vss sg13_lv_nmos w=2u l=0.13u
xb0_15 first7 sel0 tap6 vss sg13_lv_nmos w=2u l=0.13u
xb1_0 second0 sel1_n first0 vss sg13_lv_nmos w=2u l=0.13u
xb1_1 second0 sel1 first1 vss sg13_lv_nmos w=2u l=0.13u
xb1_2 second1 sel1_n first2 vss sg13_lv_nmos w=2u l=0.13u
xb1_3 second1 sel1 first3 vss sg13_lv_nmos w=2u l=0.13u
xb1_4 second2 sel1_n first4 vss sg13_lv_nmos w=2u l=0.13u
xb1_5 second2 sel1 first5 vss sg13_lv_nmos w=2u l=0.13u
xb1_6 second3 sel1_n first6 vss sg13_lv_nmos w=2u l=0.13u
xb1_7 second3 sel1 first7 vss sg13_lv_nmos w=2u l=0.13u
xb2_0 third0 sel2_n second0 vss sg13_lv_nmos w=2u l=0.13u
xb2_1 third0 sel2 second1 vss sg13_lv_nmos w=2u l=0.13u
xb2_2 third1 sel2_n second2 vss sg13_lv_nmos w=2u l=0.13u
xb2_3 third1 sel2 second3 vss sg13_lv_nmos w=2u l=0.13u
xb3_0 ref sel3_n third0 vss sg13_lv_nmos w=2u l=0.13u
xb3_1 ref sel3 third1 vss sg13_lv_nmos w=2u l=0.13u

* BUFFER
* Two stages with a gain of 1.96 set by xr_feedback and xr_ground, so the input pair
* works at 0.2 to 0.39 V and the output still reaches 0.75 V on vdd 1.14 V.
xp_minus stage1_diode fb tail vdd sg13_lv_pmos w=80u l=0.5u ng=8      $ weak inversion, so the tail keeps its headroom at 0.39 V in
xp_plus stage1 ref tail vdd sg13_lv_pmos w=80u l=0.5u ng=8
xn_diode stage1_diode stage1_diode vss vss sg13_lv_nmos w=48u l=0.5u ng=8   $ 250 uA, the length of xn_drive
xn_mirror stage1 stage1_diode vss vss sg13_lv_nmos w=48u l=0.5u ng=8
xn_drive out stage1 vss vss sg13_lv_nmos w=384u l=0.5u ng=64          $ eight mirrors, matched to the pull-up
xr_zero stage1 zero vss rppd w=1u l=4.5u                  $ 1.2 kOhm, zero on the output pole with C2 switched on
xc_miller zero out cap_cmim w=54u l=54u                   $ 4.6 pF
xr_feedback out fb vss rppd w=1u l=60.5u
xr_ground fb vss vss rppd w=1u l=63u

* WIRE ESTIMATES
c_w1 out vss 10f $ 100 um of metal 2 to the filter, estimate
c_w2 vbn vss 5f $ 50 um of metal 2 from the vbn trunk, estimate
.ends
