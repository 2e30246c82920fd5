.subckt cp up dn vout icp0 icp1 icp2 icp3 en iref vdd vss

* REFERENCE AND CURRENT DAC
xnd iref iref vss vss sg13_lv_nmos w=32u l=2u ng=4         $ 50 uA, four units of 12.5 uA
xnb sum iref vss vss sg13_lv_nmos w=24u l=2u ng=3          $ fixed 150 uA part of the output
xn0 d0 iref vss vss sg13_lv_nmos w=8u l=2u ng=1
xs0 sum icp0 d0 vss sg13_lv_nmos w=1u l=0.13u
xn1 d1 iref vss vss sg13_lv_nmos w=16u l=2u ng=2
xs1 sum icp1 d1 vss sg13_lv_nmos w=2u l=0.13u
xn2 d2 iref vss vss sg13_lv_nmos w=32u l=2u ng=4
xs2 sum icp2 d2 vss sg13_lv_nmos w=4u l=0.13u
xn3 d3 iref vss vss sg13_lv_nmos w=64u l=2u ng=8
xs3 sum icp3 d3 vss sg13_lv_nmos w=8u l=0.13u
xen pcas en sum vss sg13_lv_nmos w=10u l=0.13u           $ en low starves every mirror below

* PMOS REFERENCE
xp0 p0 gp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
xp0c gp pcas p0 vdd sg13_lv_pmos w=48u l=0.2u ng=4
xrp gp pcas vss rppd w=1u l=4u                           $ I*R near 0.14 V at k = 7 sets V_SD of the p-channel mirror

* NMOS REFERENCE
xp2 p2 gp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
xp2c ncas pcas p2 vdd sg13_lv_pmos w=48u l=0.2u ng=4
xrn ncas gn vss rppd w=1u l=5u                            $ 0.17 V at k = 7, higher than above because of body effect in the cascode
xn4c gn ncas n4 vss sg13_lv_nmos w=30u l=0.3u ng=4
xn4 n4 gn vss vss sg13_lv_nmos w=20u l=0.5u ng=4

* OUTPUT SOURCES
xp1 p1 gp vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16         $ four times the reference
xp1c uo pcas p1 vdd sg13_lv_pmos w=192u l=0.2u ng=16
xn5 n5 gn vss vss sg13_lv_nmos w=80u l=0.5u ng=16
xn5c do ncas n5 vss sg13_lv_nmos w=120u l=0.3u ng=16

* STEERING SWITCHES
xiu upb up vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xiun upb up vss vss sg13_lv_nmos w=6u l=0.13u
xid dnb dn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xidn dnb dn vss vss sg13_lv_nmos w=6u l=0.13u
xsu vout upb uo vdd sg13_lv_pmos w=48u l=0.13u ng=6
xsub dummy up uo vdd sg13_lv_pmos w=48u l=0.13u ng=6
xsd vout dn do vss sg13_lv_nmos w=24u l=0.13u ng=4
xsdb dummy dnb do vss sg13_lv_nmos w=24u l=0.13u ng=4

* DUMMY BUFFER
xot tail gp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2        $ half the reference, 60 uA at k = 7
xoa om vout tail tail sg13_lv_pmos w=16u l=0.2u ng=2      $ wells tied to the tail for input range up to 0.75 V
xob dummy dummy tail tail sg13_lv_pmos w=16u l=0.2u ng=2
xol om om vss vss sg13_lv_nmos w=2u l=1u                  $ V_GS near 0.55 V keeps the follower offset small at mid-window
xolb dummy om vss vss sg13_lv_nmos w=2u l=1u
xcd dummy vss cap_cmim w=18.2u l=18.2u                    $ 0.5 pF absorbs the steered charge between pulses

* WIRE ESTIMATES
c_w1 vout vss 10f $ 100 um of metal 3 to the filter, estimate
c_w2 dummy vss 4f $ 40 um of metal 2, estimate
c_w3 gp vss 5f $ 50 um of metal 2, estimate
c_w4 gn vss 5f $ 50 um of metal 2, estimate
.ends
