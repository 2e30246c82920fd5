.subckt iqdet i_p i_n q_p q_n out_p out_n vbn vdda vdd vss

* INPUT BIAS
xr_bias_top vdda upper_bias vss rppd w=0.5u l=54.5u     $ 20 uA divider, upper bases at 1.93 V
xr_bias_mid upper_bias lower_bias vss rppd w=0.5u l=52.6u $ lower bases at 1.38 V
xr_bias_bottom lower_bias vss vss rppd w=0.5u l=132.4u

* INPUT COUPLING
* Each input is AC-coupled twice, through a capacitive divider that leaves
* about 0.15 V of its 0.4 V amplitude at the bases, to keep the stack
* out of saturation.
xc_i_p_upper i_p i_p_upper cap_cmim w=4.47u l=4.47u     $ 30 fF
xc_i_n_upper i_n i_n_upper cap_cmim w=4.47u l=4.47u
xc_q_p_upper q_p q_p_upper cap_cmim w=4.47u l=4.47u
xc_q_n_upper q_n q_n_upper cap_cmim w=4.47u l=4.47u
xc_i_p_lower i_p i_p_lower cap_cmim w=3.65u l=3.65u     $ 20 fF
xc_i_n_lower i_n i_n_lower cap_cmim w=3.65u l=3.65u
xc_q_p_lower q_p q_p_lower cap_cmim w=3.65u l=3.65u
xc_q_n_lower q_n q_n_lower cap_cmim w=3.65u l=3.65u

xs_i_p_upper i_p_upper vss cap_cmim w=4.47u l=4.47u
xs_i_n_upper i_n_upper vss cap_cmim w=4.47u l=4.47u
xs_q_p_upper q_p_upper vss cap_cmim w=4.47u l=4.47u
xs_q_n_upper q_n_upper vss cap_cmim w=4.47u l=4.47u
xs_i_p_lower i_p_lower vss cap_cmim w=3.65u l=3.65u
xs_i_n_lower i_n_lower vss cap_cmim w=3.65u l=3.65u
xs_q_p_lower q_p_lower vss cap_cmim w=3.65u l=3.65u
xs_q_n_lower q_n_lower vss cap_cmim w=3.65u l=3.65u

xr_i_p_upper upper_bias i_p_upper vss rppd w=0.5u l=38.2u $ 20 kOhm, 1.5 ns high-pass
xr_i_n_upper upper_bias i_n_upper vss rppd w=0.5u l=38.2u
xr_q_p_upper upper_bias q_p_upper vss rppd w=0.5u l=38.2u
xr_q_n_upper upper_bias q_n_upper vss rppd w=0.5u l=38.2u
xr_i_p_lower lower_bias i_p_lower vss rppd w=0.5u l=38.2u
xr_i_n_lower lower_bias i_n_lower vss rppd w=0.5u l=38.2u
xr_q_p_lower lower_bias q_p_lower vss rppd w=0.5u l=38.2u
xr_q_n_lower lower_bias q_n_lower vss rppd w=0.5u l=38.2u

* MULTIPLIER A, I BELOW AND Q ABOVE
xqa_lower_p a_p i_p_lower a_tail vss npn13G2 Nx=1
xqa_lower_n a_n i_n_lower a_tail vss npn13G2 Nx=1
xqa_upper_1 sum_p q_p_upper a_p vss npn13G2 Nx=1
xqa_upper_2 sum_n q_n_upper a_p vss npn13G2 Nx=1
xqa_upper_3 sum_n q_p_upper a_n vss npn13G2 Nx=1
xqa_upper_4 sum_p q_n_upper a_n vss npn13G2 Nx=1
xqa_tail a_tail vbn a_emitter vss npn13G2 Nx=1          $ unit tail, 250 uA
xra_tail a_emitter vss vss rppd w=1u l=3u

* MULTIPLIER B, Q BELOW AND I ABOVE
xqb_lower_p b_p q_p_lower b_tail vss npn13G2 Nx=1
xqb_lower_n b_n q_n_lower b_tail vss npn13G2 Nx=1
xqb_upper_1 sum_p i_p_upper b_p vss npn13G2 Nx=1
xqb_upper_2 sum_n i_n_upper b_p vss npn13G2 Nx=1
xqb_upper_3 sum_n i_p_upper b_n vss npn13G2 Nx=1
xqb_upper_4 sum_p i_n_upper b_n vss npn13G2 Nx=1
xqb_tail b_tail vbn b_emitter vss npn13G2 Nx=1
xrb_tail b_emitter vss vss rppd w=1u l=3u

* LOAD AND AVERAGING
* The sums carry the whole DC drop of the loads, so 0.1 % between the loads is
* already 0.8 mV, about 0.05 deg. The loads are wide and long for matching.
xr_load_p vdda sum_p vss rppd w=4u l=48u                $ 3.1 kOhm, sums near 1.73 V
xr_load_n vdda sum_n vss rppd w=4u l=48u
xc_average sum_p sum_n cap_cmim w=11.5u l=11.5u         $ 0.2 pF across, 1.3 ns with the loads

* OUTPUT FOLLOWERS
* The comparator's input pair kicks its gates by up to 0.9 V at each clock
* edge, so the outputs are driven by followers. A thick-oxide follower is used
* because an npn13G2 follower on vdda would see 1.8 V V_CE. The followers are
* 48 um2 each for matching. They pass much more of the 8.448 GHz ripple of the
* sums than the small ones did, so 500 Ohm and 0.5 pF filter it ahead of the
* comparator. No DC flows in the filter resistors, so their mismatch adds no
* offset.
xm_follow_p vdda sum_p follow_p vss sg13_hv_nmos w=48u l=1u ng=4 $ 0.74 V out at typ
xm_follow_n vdda sum_n follow_n vss sg13_hv_nmos w=48u l=1u ng=4
xq_sink_p follow_p vbn sink_p vss npn13G2 Nx=1
xr_sink_p sink_p vss vss rppd w=4u l=34.8u              $ 100 uA from vbn, wide for matching
xq_sink_n follow_n vbn sink_n vss npn13G2 Nx=1
xr_sink_n sink_n vss vss rppd w=4u l=34.8u
xr_out_p follow_p out_p vss rppd w=2u l=3.6u            $ 500 Ohm
xr_out_n follow_n out_n vss rppd w=2u l=3.6u
xc_out_p out_p vss cap_cmim w=18.2u l=18.2u             $ 0.5 pF
xc_out_n out_n vss cap_cmim w=18.2u l=18.2u

* WIRE ESTIMATES
c_w1 sum_p vss 3f $ 30 um of metal 2, estimate
c_w2 sum_n vss 3f $ 30 um of metal 2, estimate
c_w3 a_p vss 1f $ 10 um of metal 1, estimate
c_w4 a_n vss 1f $ 10 um of metal 1, estimate
c_w5 b_p vss 1f $ 10 um of metal 1, estimate
c_w6 b_n vss 1f $ 10 um of metal 1, estimate
.ends
