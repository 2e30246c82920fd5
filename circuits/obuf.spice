.subckt obuf in_p in_n out_p out_n pin_p pin_n vbn vdda vdd vss

* INPUT COUPLING
* The pair's bases sit near 1.9 V, well below the 2.35 V input common mode,
* to keep its V_CE between 0.5 and 1.5 V.
xc_in_p in_p base_p cap_cmim w=13u l=13u       $ 250 fF, about 85% of the swing reaches the base
xc_in_n in_n base_n cap_cmim w=13u l=13u
xr_top vdda base_bias vss rppd w=1u l=21.65u   $ 100 uA divider
xr_bottom base_bias vss vss rppd w=1u l=72.4u
xr_base_p base_bias base_p vss rppd w=1u l=19u $ 5 kOhm, 1.7 ns high-pass
xr_base_n base_bias base_n vss rppd w=1u l=19u

* SWITCHING PAIR
xq_p out_n base_p tail vss npn13G2 Nx=2        $ 2 mA per unit near peak fT
xq_n out_p base_n tail vss npn13G2 Nx=2
xr_load_p vdda out_p vss rppd w=4u l=3.45u     $ 242 Ohm, 0.9 V single-ended swing at 3.8 mA
xr_load_n vdda out_n vss rppd w=4u l=3.45u

* TAIL
* Two tails of eight units each give 4 mA from vbn.
xq_tail_a tail vbn emitter_a vss npn13G2 Nx=8
xr_tail_a emitter_a vss vss rppd w=8u l=3u
xq_tail_b tail vbn emitter_b vss npn13G2 Nx=8
xr_tail_b emitter_b vss vss rppd w=8u l=3u

* OUTPUT COUPLING
xc_out_p out_p pin_p cap_cmim w=31.6u l=31.6u  $ 1.5 pF
xc_out_n out_n pin_n cap_cmim w=31.6u l=31.6u

* PIN BIAS
* The pins sit near 1.0 V, not at 0.6 V, because the mixer switches hold
* their drains and sources at 0.6 V and would never turn on.
xr_lo_top vdd lo_bias vss rppd w=1u l=38u      $ 20 uA divider from vdd
xr_lo_bottom lo_bias vss vss rppd w=1u l=192u
xr_pin_p lo_bias pin_p vss rppd w=1u l=19u     $ 5 kOhm, 8 ns high-pass with the coupling cap
xr_pin_n lo_bias pin_n vss rppd w=1u l=19u

* WIRE ESTIMATES
c_w1 out_p vss 5f $ 50 um of metal 3 to the coupling cap and the detector, estimate
c_w2 out_n vss 5f $ 50 um of metal 3 to the coupling cap and the detector, estimate
c_w3 base_p vss 2f $ 20 um of metal 2, estimate
c_w4 base_n vss 2f $ 20 um of metal 2, estimate
.ends
