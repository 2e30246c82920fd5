.subckt div4 in_p in_n out_p out_n vbn vdda vss

* CLOCK LEVEL SHIFT
* The clock pairs sit one Vbe below the latch pairs, so the input is shifted
* down by followers. qload copies this section on Q.
xq_f1p vdda in_p ck1_p vss npn13G2 Nx=1
xq_f1n vdda in_n ck1_n vss npn13G2 Nx=1
xr_f1p ck1_p vss vss rhigh w=1u l=5u         $ 0.2 mA, sets the falling clock slew
xr_f1n ck1_n vss vss rhigh w=1u l=5u

* FIRST STAGE MASTER
xr_m1p vdda m1_p vss rppd w=1u l=2.06u       $ 600 Ohm, 0.3 V swing at 0.5 mA
xr_m1n vdda m1_n vss rppd w=1u l=2.06u
xq_m1dp m1_n s1_n m1_t vss npn13G2 Nx=1
xq_m1dn m1_p s1_p m1_t vss npn13G2 Nx=1
xq_m1hp m1_n m1_p m1_h vss npn13G2 Nx=1
xq_m1hn m1_p m1_n m1_h vss npn13G2 Nx=1
xq_m1cp m1_t ck1_p m1_e vss npn13G2 Nx=1
xq_m1cn m1_h ck1_n m1_e vss npn13G2 Nx=1
xq_m1t m1_e vbn m1_r vss npn13G2 Nx=2       $ two units, 0.5 mA
xr_m1t m1_r vss vss rppd w=2u l=3u

* FIRST STAGE SLAVE
xr_s1p vdda s1_p vss rppd w=1u l=2.06u
xr_s1n vdda s1_n vss rppd w=1u l=2.06u
xq_s1dp s1_n m1_p s1_t vss npn13G2 Nx=1
xq_s1dn s1_p m1_n s1_t vss npn13G2 Nx=1
xq_s1hp s1_n s1_p s1_h vss npn13G2 Nx=1
xq_s1hn s1_p s1_n s1_h vss npn13G2 Nx=1
xq_s1cp s1_t ck1_n s1_e vss npn13G2 Nx=1
xq_s1cn s1_h ck1_p s1_e vss npn13G2 Nx=1
xq_s1t s1_e vbn s1_r vss npn13G2 Nx=2
xr_s1t s1_r vss vss rppd w=2u l=3u

* SECOND STAGE CLOCK SHIFT
xq_f2p vdda s1_p ck2_p vss npn13G2 Nx=1
xq_f2n vdda s1_n ck2_n vss npn13G2 Nx=1
xr_f2p ck2_p vss vss rhigh w=1u l=10u        $ 0.1 mA
xr_f2n ck2_n vss vss rhigh w=1u l=10u

* SECOND STAGE MASTER
xr_m2p vdda m2_p vss rppd w=1u l=4.4u        $ 1.2 kOhm, 0.3 V swing at 0.25 mA
xr_m2n vdda m2_n vss rppd w=1u l=4.4u
xq_m2dp m2_n out_n m2_t vss npn13G2 Nx=1
xq_m2dn m2_p out_p m2_t vss npn13G2 Nx=1
xq_m2hp m2_n m2_p m2_h vss npn13G2 Nx=1
xq_m2hn m2_p m2_n m2_h vss npn13G2 Nx=1
xq_m2cp m2_t ck2_p m2_e vss npn13G2 Nx=1
xq_m2cn m2_h ck2_n m2_e vss npn13G2 Nx=1
xq_m2t m2_e vbn m2_r vss npn13G2 Nx=1
xr_m2t m2_r vss vss rppd w=1u l=3u

* SECOND STAGE SLAVE
xr_s2p vdda out_p vss rppd w=1u l=4.4u
xr_s2n vdda out_n vss rppd w=1u l=4.4u
xq_s2dp out_n m2_p s2_t vss npn13G2 Nx=1
xq_s2dn out_p m2_n s2_t vss npn13G2 Nx=1
xq_s2hp out_n out_p s2_h vss npn13G2 Nx=1
xq_s2hn out_p out_n s2_h vss npn13G2 Nx=1
xq_s2cp s2_t ck2_n s2_e vss npn13G2 Nx=1
xq_s2cn s2_h ck2_p s2_e vss npn13G2 Nx=1
xq_s2t s2_e vbn s2_r vss npn13G2 Nx=1
xr_s2t s2_r vss vss rppd w=1u l=3u

* BIAS DECOUPLING
* The tail collectors kick vbn through their base-collector capacitance by
* about 50 mV peak-to-peak at the bench's bias, so vbn is held locally.
xc_bn vbn vss cap_cmim w=26u l=26u           $ 1 pF

* WIRE ESTIMATES
c_w1 ck1_p vss 5f                            $ 50 um of metal 2 to both first-stage latches, estimate
c_w2 ck1_n vss 5f                            $ 50 um of metal 2 to both first-stage latches, estimate
c_w3 m1_p vss 2f                             $ 20 um of metal 2, estimate
c_w4 m1_n vss 2f                             $ 20 um of metal 2, estimate
c_w5 s1_p vss 3f                             $ 30 um of metal 2, estimate
c_w6 s1_n vss 3f                             $ 30 um of metal 2, estimate
c_w7 ck2_p vss 3f                            $ 30 um of metal 2, estimate
c_w8 ck2_n vss 3f                            $ 30 um of metal 2, estimate
c_w9 m2_p vss 2f                             $ 20 um of metal 2, estimate
c_w10 m2_n vss 2f                            $ 20 um of metal 2, estimate
c_w11 out_p vss 5f                           $ 50 um of metal 2 to c2c, estimate
c_w12 out_n vss 5f                           $ 50 um of metal 2 to c2c, estimate
.ends
