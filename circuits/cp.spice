.subckt cp up dn vout icp0 icp1 icp2 icp3 en iref vdd vss

* NMOS REFERENCE
* iref itself is the cascode gate, one unit of the output at 50 uA.
xrn iref gn vss rppd w=1u l=13u                           $ 0.17 V at 50 uA
xnrc gn iref nr vss sg13_lv_nmos w=16u l=0.4u ng=2
xnr nr gn vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xcgn gn vss cap_cmim w=25.8u l=25.75u                     $ 1 pF

* PMOS REFERENCE
* Two units at 100 uA, which halves the reference's share of the up noise.
xnpc pcas iref np vss sg13_lv_nmos w=32u l=0.4u ng=4
xnp np gn vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xrp gp pcas vss rppd w=2u l=11.5u                         $ 0.15 V at 100 uA
xprc gp pcas pr vdd sg13_lv_pmos w=64u l=0.3u ng=8
xpr pr gp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
xcgp gp vdd cap_cmim w=25.8u l=25.75u                     $ 1 pF

* CODE DECODER
xei enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xein enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xna0 selb0 icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnc0 selb0 icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp0 sel0 selb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn0 sel0 selb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xna1 selb1 icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnc1 selb1 icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp1 sel1 selb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn1 sel1 selb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xna2 selb2 icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnc2 selb2 icp2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp2 sel2 selb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn2 sel2 selb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xna3 selb3 icp3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnc3 selb3 icp3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp3 sel3 selb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn3 sel3 selb3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* SEGMENT GATES
* A segment that is off has its gates pulled to the rails. The standing segment
* is never switched, and cp_en acts on the steering alone, so the references and
* segment gates stay put when the pump is enabled.
xgpn0 gp sel0 gp0 vss sg13_lv_nmos w=1u l=0.13u
xgpp0 gp selb0 gp0 vdd sg13_lv_pmos w=2u l=0.13u
xgpo0 gp0 sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgnn0 gn sel0 gn0 vss sg13_lv_nmos w=1u l=0.13u
xgnp0 gn selb0 gn0 vdd sg13_lv_pmos w=2u l=0.13u
xgno0 gn0 selb0 vss vss sg13_lv_nmos w=1u l=0.13u
xgpn1 gp sel1 gp1 vss sg13_lv_nmos w=1u l=0.13u
xgpp1 gp selb1 gp1 vdd sg13_lv_pmos w=2u l=0.13u
xgpo1 gp1 sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgnn1 gn sel1 gn1 vss sg13_lv_nmos w=1u l=0.13u
xgnp1 gn selb1 gn1 vdd sg13_lv_pmos w=2u l=0.13u
xgno1 gn1 selb1 vss vss sg13_lv_nmos w=1u l=0.13u
xgpn2 gp sel2 gp2 vss sg13_lv_nmos w=1u l=0.13u
xgpp2 gp selb2 gp2 vdd sg13_lv_pmos w=2u l=0.13u
xgpo2 gp2 sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgnn2 gn sel2 gn2 vss sg13_lv_nmos w=1u l=0.13u
xgnp2 gn selb2 gn2 vdd sg13_lv_pmos w=2u l=0.13u
xgno2 gn2 selb2 vss vss sg13_lv_nmos w=1u l=0.13u
xgpn3 gp sel3 gp3 vss sg13_lv_nmos w=1u l=0.13u
xgpp3 gp selb3 gp3 vdd sg13_lv_pmos w=2u l=0.13u
xgpo3 gp3 sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgnn3 gn sel3 gn3 vss sg13_lv_nmos w=1u l=0.13u
xgnp3 gn selb3 gn3 vdd sg13_lv_pmos w=2u l=0.13u
xgno3 gn3 selb3 vss vss sg13_lv_nmos w=1u l=0.13u

* OUTPUT SEGMENTS
xps_base ps_base gp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6   $ 150 uA standing part
xpc_base uo pcas ps_base vdd sg13_lv_pmos w=96u l=0.3u ng=12
xns_base ns_base gn vss vss sg13_lv_nmos w=30u l=0.5u ng=6
xnk_base do iref ns_base vss sg13_lv_nmos w=48u l=0.4u ng=6
xps0 ps0 gp0 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xpc0 uo pcas ps0 vdd sg13_lv_pmos w=32u l=0.3u ng=4
xns0 ns0 gn0 vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xnk0 do iref ns0 vss sg13_lv_nmos w=16u l=0.4u ng=2
xps1 ps1 gp1 vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
xpc1 uo pcas ps1 vdd sg13_lv_pmos w=64u l=0.3u ng=8
xns1 ns1 gn1 vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xnk1 do iref ns1 vss sg13_lv_nmos w=32u l=0.4u ng=4
xps2 ps2 gp2 vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
xpc2 uo pcas ps2 vdd sg13_lv_pmos w=128u l=0.3u ng=16
xns2 ns2 gn2 vss vss sg13_lv_nmos w=40u l=0.5u ng=8
xnk2 do iref ns2 vss sg13_lv_nmos w=64u l=0.4u ng=8
xps3 ps3 gp3 vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16
xpc3 uo pcas ps3 vdd sg13_lv_pmos w=256u l=0.3u ng=32
xns3 ns3 gn3 vss vss sg13_lv_nmos w=80u l=0.5u ng=16
xnk3 do iref ns3 vss sg13_lv_nmos w=128u l=0.4u ng=16

* STEERING DRIVERS
* One inverter drives the up switch and one pass gate the down switch, so both
* paths are one stage deep. The dummy-side switch of each pair turns off only
* after its output-side switch is on. With en low the output-side switches are
* held off and both sources run into the dummy.
xiu upb up vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
xiun upb up upf vss sg13_lv_nmos w=5.7u l=0.13u          $ sets the in-phase charge near zero, not the edge rate
xiuf upf en vss vss sg13_lv_nmos w=24u l=0.13u ng=4
xiuo upb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xiu2 upd upb vdd vdd sg13_lv_pmos w=8u l=0.13u
xiun2 upd upb vss vss sg13_lv_nmos w=4u l=0.13u
xtd dn en dnd vss sg13_lv_nmos w=8u l=0.13u
xtdp dn enb dnd vdd sg13_lv_pmos w=16u l=0.13u ng=2
xtdo dnd enb vss vss sg13_lv_nmos w=1u l=0.13u
xid dnb dn vdd vdd sg13_lv_pmos w=8u l=0.13u
xidn dnb dn dnf vss sg13_lv_nmos w=4u l=0.13u
xidf dnf en vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xido dnb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* INPUT LOAD MATCHING
* Gives up the pass gate and switch load that dn carries, and dn the extra
* inverter gate that up carries, so the PFD sees equal loads.
xtu up vdd upx vss sg13_lv_nmos w=8u l=0.13u
xtup up vss upx vdd sg13_lv_pmos w=16u l=0.13u ng=2
xlu vss upx vss vss sg13_lv_nmos w=24u l=0.13u ng=4
xld vdd dn vdd vdd sg13_lv_pmos w=8u l=0.13u

* STEERING SWITCHES
xsu vout upb uo vdd sg13_lv_pmos w=80u l=0.13u ng=10     $ 70 mV at 900 uA and vdd 1.14 V
xsub dummy upd uo vdd sg13_lv_pmos w=80u l=0.13u ng=10
xsd vout dnd do vss sg13_lv_nmos w=24u l=0.13u ng=4
xsdb dummy dnb do vss sg13_lv_nmos w=24u l=0.13u ng=4

* DUMMY BUFFER
xot tail gp vdd vdd sg13_lv_pmos w=72u l=0.5u ng=12      $ 225 uA
xoa om vout tail tail sg13_lv_pmos w=48u l=0.2u ng=4     $ wells tied to the tail for input range up to 0.75 V
xob dummy dummy tail tail sg13_lv_pmos w=48u l=0.2u ng=4
xol om om vss vss sg13_lv_nmos w=12u l=1u                 $ V_GS near 0.55 V keeps the follower offset small at mid-window
xolb dummy om vss vss sg13_lv_nmos w=12u l=1u
xcd dummy vss cap_cmim w=36.5u l=36.5u                     $ 2 pF

* WIRE ESTIMATES
c_w1 vout vss 10f $ 100 um of metal 3 to the filter, estimate
c_w2 dummy vss 4f $ 40 um of metal 2, estimate
c_w3 uo vss 10f $ 100 um of metal 2 across the segments, estimate
c_w4 do vss 10f $ 100 um of metal 2 across the segments, estimate
c_w5 gp vss 5f $ 50 um of metal 2, estimate
c_w6 gn vss 5f $ 50 um of metal 2, estimate
.ends
