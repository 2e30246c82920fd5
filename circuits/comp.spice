.subckt comp in_p in_n clk d vdd vss pair_w=32u pair_l=1u pair_ng=8

* INPUT PAIR
* Pelgrom estimate at the default size: sqrt(2) * 3.9 mV um / sqrt(32 um * 1 um) = 1.0 mV for the pair
xm1 fall_p in_p tail vss sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}   $ long channel for matching, see estimate above
xm2 fall_n in_n tail vss sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
* The tail is starved on purpose. The pair then runs at a lower overdrive and
* builds more gain on fall_p and fall_n before the latch pairs turn on, which
* divides their offset. It costs delay, up to 1.9 ns from clk to d at slow.
xm0 tail clk vss vss sg13_lv_nmos w=2u l=0.5u

* REGENERATION
xm3 latch_p latch_n fall_p vss sg13_lv_nmos w=8u l=0.5u ng=2   $ 4 um2 a device for matching
xm4 latch_n latch_p fall_n vss sg13_lv_nmos w=8u l=0.5u ng=2
xm5 latch_p latch_n vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2      $ same size as the nmos, so neither side rules the regeneration
xm6 latch_n latch_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* PRECHARGE
xm7 latch_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm8 latch_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm9 fall_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm10 fall_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* BUFFERS
* The SR latch must not load the latch nodes directly. Its gate load there depends on the held
* state of d and pulls each decision toward the opposite of the last one. The buffer outputs
* are reset low every cycle, so the load they present is the same whatever d holds.
xm11 set_p latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u
xm12 set_p latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xm13 set_n latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xm14 set_n latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* SR LATCH
xm15 d_b set_p vss vss sg13_lv_nmos w=1u l=0.13u
xm16 d set_n vss vss sg13_lv_nmos w=1u l=0.13u
xm17 d d_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xm18 d d_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u           $ keeper, weak against xm16
xm19 d_b d vss vss sg13_lv_nmos w=0.3u l=0.13u
xm20 d_b d vdd vdd sg13_lv_pmos w=0.5u l=0.13u           $ keeper, weak against xm15

* WIRE ESTIMATES
c_w1 latch_p vss 2f                                       $ 20 um of metal 1, estimate
c_w2 latch_n vss 2f                                       $ 20 um of metal 1, estimate
c_w3 d vss 3f                                             $ 30 um of metal 2, estimate
c_w4 d_b vss 2f                                           $ 20 um of metal 1, estimate
.ends
