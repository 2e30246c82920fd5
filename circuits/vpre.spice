.subckt vpre sel0 sel1 out vdd vss

* LADDER
* The taps are ratios of vdd, so the levels follow vdd in this first cut.
xrt vdd t675 vss rppd w=1u l=40.6u                       $ 10.5 kOhm
xra t675 t575 vss rppd w=1u l=7.51u                      $ 2 kOhm a step of 0.1 V
xrb t575 t475 vss rppd w=1u l=7.51u
xrl t475 vss vss rppd w=1u l=36.71u                      $ 9.5 kOhm

* TAP SELECT
* The p-channel switches have their wells on the tap side, so that they pass 0.5 V with the gate at vss.
xla a sel0 t475 vss sg13_lv_nmos w=1u l=0.13u
xlb a sel0 t575 t575 sg13_lv_pmos w=1u l=0.13u
xlc b sel0 t575 vss sg13_lv_nmos w=1u l=0.13u
xld b sel0 t675 t675 sg13_lv_pmos w=1u l=0.13u
xma ref sel1 a a sg13_lv_pmos w=1u l=0.13u
xmb ref sel1 b vss sg13_lv_nmos w=1u l=0.13u

* BUFFER
xbd bias bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xrbias bias vss vss rppd w=1u l=50u                      $ 50 uA through the diode
xbt tail bias vdd vdd sg13_lv_pmos w=220u l=0.5u ng=22    $ 550 uA, set by the slew into C2 during preset
xba om ref tail tail sg13_lv_pmos w=200u l=0.2u ng=20
xbb out out tail tail sg13_lv_pmos w=200u l=0.2u ng=20
xbl om om vss vss sg13_lv_nmos w=14u l=1u ng=2
xblb out om vss vss sg13_lv_nmos w=14u l=1u ng=2
xco out vss cap_cmim w=26u l=26u                         $ 1 pF holds the phase margin with the preset switches open

* WIRE ESTIMATES
c_w1 out vss 10f $ 100 um of metal 2 to the filter, estimate
.ends
