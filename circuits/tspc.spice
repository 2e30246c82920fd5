.subckt tspc ck out vdd vss

* INPUT P-LATCH
xp1 a qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xp2 x ck a vdd sg13_lv_pmos w=1.2u l=0.13u
xn1 x qb vss vss sg13_lv_nmos w=0.5u l=0.13u

* PRECHARGE STAGE
xp3 y ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2 y x b vss sg13_lv_nmos w=1u l=0.13u
xn3 b ck vss vss sg13_lv_nmos w=1u l=0.13u

* OUTPUT N-LATCH
xp4 qb y vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn4 qb ck c vss sg13_lv_nmos w=1u l=0.13u
xn5 c y vss vss sg13_lv_nmos w=1u l=0.13u

* BUFFER
xp5 out qb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn6 out qb vss vss sg13_lv_nmos w=0.8u l=0.13u

* WIRE ESTIMATES
c_w1 out vss 2f $ 20 um of metal 2 to sdiv, estimate
.ends
