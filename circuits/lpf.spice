.subckt lpf in vtune preset vpre vdd vss

* LOOP FILTER
xc1 in vss cap_cmim w=32u l=32.4u                      $ 1.56 pF
xr2 in nz vss rppd w=1u l=30.87u                        $ 8 kOhm
xc2 nz vss cap_cmim w=204u l=204.1u                     $ 62.5 pF
xr3 in vtune vss rppd w=1u l=3.62u                      $ 1 kOhm
xc3 vtune vss cap_cmim w=25.8u l=25.75u                 $ 1 pF

* PRESET SWITCHES
xpi presetb preset vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
xni presetb preset vss vss sg13_lv_nmos w=8u l=0.13u
xsn1 in preset vpre vss sg13_lv_nmos w=90u l=0.13u ng=18
xsp1 in presetb vpre vdd sg13_lv_pmos w=180u l=0.13u ng=36
xsn2 nz preset vpre vss sg13_lv_nmos w=90u l=0.13u ng=18
xsp2 nz presetb vpre vdd sg13_lv_pmos w=180u l=0.13u ng=36

* WIRE ESTIMATES
c_w1 vpre vss 10f $ 100 um of metal 2 between the two switches, estimate
c_w2 vtune vss 10f $ 100 um of metal 3 to the oscillator, estimate
.ends
