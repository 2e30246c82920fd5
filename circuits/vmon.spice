.subckt vmon vtune clk above below vdd vss

* REFERENCE LADDER
* 72 kOhm in all, 17 uA from vdd. The taps are 0.70 V and 0.45 V.
xr1 vdd ref_high vss rppd w=0.5u l=57u
xr2 ref_high ref_low vss rppd w=0.5u l=28.4u
xr3 ref_low vss vss rppd w=0.5u l=51.2u

* KICKBACK ISOLATION
* Each comparator input is fed through about 240 kOhm into 2 pF. The input pair kicks about
* 0.07 pC at each clock edge, which moved vtune by up to 190 mV peak-to-peak when the gates
* sat on it directly. All four inputs get the same network so that the kick stays common mode.
xr4 vtune sense_high vss rhigh w=0.5u l=73u
xr5 ref_high gate_high vss rhigh w=0.5u l=73u
xr6 vtune sense_low vss rhigh w=0.5u l=73u
xr7 ref_low gate_low vss rhigh w=0.5u l=73u
xc4 sense_high vss cap_cmim w=36u l=36u
xc5 gate_high vss cap_cmim w=36u l=36u
xc6 sense_low vss cap_cmim w=36u l=36u
xc7 gate_low vss cap_cmim w=36u l=36u

* COMPARATORS
xabove sense_high gate_high clk above vdd vss comp
xbelow gate_low sense_low clk below vdd vss comp

* WIRE ESTIMATES
c_w1 vtune vss 5f                                         $ 50 um of metal 2 from the filter, estimate
c_w2 clk vss 5f                                           $ 50 um of metal 2, estimate
.ends
