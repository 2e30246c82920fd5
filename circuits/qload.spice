.subckt qload in_p in_n vbn vdda vss

* CLOCK LEVEL SHIFT
xq_fp vdda in_p ck_p vss npn13G2 Nx=1
xq_fn vdda in_n ck_n vss npn13G2 Nx=1
xr_fp ck_p vss vss rhigh w=1u l=5u           $ 0.2 mA, as in div4
xr_fn ck_n vss vss rhigh w=1u l=5u

* CLOCK PAIR REPLICA
* Each side stands for the master and slave clock devices that div4 hangs on
* one follower. Their emitter nodes carry the same waveform in div4, so one
* pair of twice the size on a four-unit tail is the same load.
xq_cp col ck_p tail vss npn13G2 Nx=2
xq_cn col ck_n tail vss npn13G2 Nx=2
xq_t tail vbn tail_r vss npn13G2 Nx=4        $ 1 mA, both first-stage tails of div4
xr_t tail_r vss vss rppd w=4u l=3u
xr_col vdda col vss rppd w=2u l=6.3u         $ 0.84 V drop puts the collectors at the latch emitter level

* WIRE ESTIMATES
c_w1 ck_p vss 5f                             $ 50 um of metal 2, as in div4, estimate
c_w2 ck_n vss 5f                             $ 50 um of metal 2, as in div4, estimate
.ends
