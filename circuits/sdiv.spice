.subckt sdiv ck fb vdd vss

* CLOCK INVERTER
xp0 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xn0 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u

* MASTER LATCH
xn1 d ckb m vss sg13_lv_nmos w=0.5u l=0.13u
xp1 d ck m vdd sg13_lv_pmos w=0.5u l=0.13u
xp2 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper, gated so it never fights the input
xn3 mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u
xn4 mf ck m vss sg13_lv_nmos w=0.3u l=0.13u
xp4 mf ckb m vdd sg13_lv_pmos w=0.3u l=0.13u

* SLAVE LATCH
xn5 mb ck s vss sg13_lv_nmos w=0.5u l=0.13u
xp5 mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u
xp6 fb s vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn6 fb s vss vss sg13_lv_nmos w=0.8u l=0.13u
xp7 d fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ keeper, also drives d
xn7 d fb vss vss sg13_lv_nmos w=0.3u l=0.13u
xn8 d ckb s vss sg13_lv_nmos w=0.3u l=0.13u
xp8 d ck s vdd sg13_lv_pmos w=0.3u l=0.13u

* WIRE ESTIMATES
c_w1 fb vss 5f $ 50 um of metal 2 to the pfd, estimate
.ends
