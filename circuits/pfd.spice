.subckt pfd ref fb up dn vdd vss

* INPUT BUFFERS
xp1 refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 refk refb vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 refk refb vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u
xn3 fbb fb vss vss sg13_lv_nmos w=0.5u l=0.13u
xp4 fbk fbb vdd vdd sg13_lv_pmos w=1u l=0.13u
xn4 fbk fbb vss vss sg13_lv_nmos w=0.5u l=0.13u

* UP FLIP-FLOP
* ux is armed while refk is low and cleared by rst. uy has no keeper that holds
* it low, so the cell has one DC state (up and dn low) at any input levels. A
* set uy is pulled low again on every high half of refk and rests on its own
* capacitance in between, against the weak pull-up xp13. The weaker pull-down
* xn13 only decides ux at DC with ref held high. A stronger one (l = 8 um)
* pulled ux down during the set at ss and -40 C and stalled uy half-way.
xp10 ua refk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp11 ux rst ua vdd sg13_lv_pmos w=0.8u l=0.13u
xn10 ux rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xp12 uy rstb vdd vdd sg13_lv_pmos w=3u l=0.13u
xn11 uy ux ub vss sg13_lv_nmos w=3u l=0.13u
xn12 ub refk vss vss sg13_lv_nmos w=3u l=0.13u
xp13 uy vss vdd vdd sg13_lv_pmos w=0.15u l=8u
xn13 ux vdd vss vss sg13_lv_nmos w=0.15u l=40u
xp14 up uy vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ the pump gives up and dn equal loads
xn14 up uy vss vss sg13_lv_nmos w=4u l=0.13u

* DOWN FLIP-FLOP
xp20 da fbk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp21 dx rst da vdd sg13_lv_pmos w=0.8u l=0.13u
xn20 dx rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xp22 dy rstb vdd vdd sg13_lv_pmos w=3u l=0.13u
xn21 dy dx db vss sg13_lv_nmos w=3u l=0.13u
xn22 db fbk vss vss sg13_lv_nmos w=3u l=0.13u
xp23 dy vss vdd vdd sg13_lv_pmos w=0.15u l=8u
xn23 dx vdd vss vss sg13_lv_nmos w=0.15u l=40u
xp24 dn dy vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xn24 dn dy vss vss sg13_lv_nmos w=4u l=0.13u

* RESET PATH
xp30 rn up vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp31 rn dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn30 rn up rm vss sg13_lv_nmos w=1u l=0.13u
xn31 rm dn vss vss sg13_lv_nmos w=1u l=0.13u
* When up and dn fall together the stack dumps its channel charge on rm,
* which then floats near -0.3 V and puts 1.5 V across xn30. The capacitor
* holds that step to about 0.15 V.
xc30 rm vss cap_cmim w=2u l=2u
xn34 rm vdd vss vss sg13_lv_nmos w=0.15u l=2u              $ gives rm a DC path while up and dn are low
xp32 rst rn vdd vdd sg13_lv_pmos w=2u l=0.13u
xn32 rst rn vss vss sg13_lv_nmos w=1u l=0.13u
xp33 rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xn33 rstb rst vss vss sg13_lv_nmos w=1u l=0.13u

* RESET WITHOUT A REFERENCE
* armed is charged on every high half of ref and decays through xn35 once the
* reference stops. While it is low, xp16 and xp26 hold uy and dy high. Without
* them the operating point hung on xp13 and xp23 alone, which lose to the
* solver's gmin shunts from a few tenths of a uS up, so up and dn sat at
* mid-rail and the whole top folded there. The first reference edge after a
* still start sets up about 14 ps late at typical while armed charges.
xp34 armed refb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn35 armed vdd vss vss sg13_lv_nmos w=0.15u l=40u
xc34 armed vss cap_cmim w=3u l=3u
xp16 uy armed vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xp26 dy armed vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xp36 vdd fbb vdd vdd sg13_lv_pmos w=0.15u l=0.13u          $ gives fbb the load xp34 puts on refb

* WIRE ESTIMATES
c_w1 up vss 3f $ 30 um of metal 2 to the pump, estimate
c_w2 dn vss 3f $ 30 um of metal 2 to the pump, estimate
.ends
