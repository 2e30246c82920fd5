.subckt mahiq_top vdda vdd vss ref_clk ctrl_clk bank0 bank1 bank2 bank3 bank4 bank5
+ icp0 icp1 icp2 icp3 iq0 iq1 iq2 iq3 iq4 iq5 iq6 cp_en preset psel0 psel1 psel2 psel3
+ fb iq_d above below lo_ip lo_in lo_qp lo_qn

* BIAS
xbias vbn iref vdda vdd vss bias

* OSCILLATOR
xcoil tank_p tank_n vdda vss coil
xvco tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda vss vco

* QUADRATURE DIVIDER AND OUTPUTS
xqdiv tank_p tank_n i_p i_n q_p q_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 vbn vdda vdd vss qdiv
xobuf_i i_p i_n bi_p bi_n lo_ip lo_in vbn vdda vdd vss obuf
xobuf_q q_p q_n bq_p bq_n lo_qp lo_qn vbn vdda vdd vss obuf
xqload q_p q_n vbn vdda vss qload

* I/Q DETECTOR
xiqdet bi_p bi_n bq_p bq_n det_p det_n vbn vdda vdd vss iqdet
xcomp det_p det_n ctrl_clk iq_d vdd vss comp

* FEEDBACK DIVIDERS
xdiv4 i_p i_n d4_p d4_n vbn vdda vss div4
xc2c d4_p d4_n f1056 vbn vdda vdd vss c2c
xtspc f1056 f528 vdd vss tspc
xsdiv f528 fb vdd vss sdiv

* PUMP AND FILTER
xpfd ref_clk fb up dn vdd vss pfd
xcp up dn cp_out icp0 icp1 icp2 icp3 cp_en iref vdd vss cp
xlpf cp_out vtune preset vpre vdd vdda vss lpf
xvpre psel0 psel1 psel2 psel3 vbn vpre vdd vss vpre
xvmon vtune ctrl_clk above below vdd vss vmon
.ends
