.subckt vmon vtune clk above below vdd vss

* REFERENCE LADDER
* 72 kOhm in all, 17 uA from vdd. The taps are 0.70 V and 0.45 V.
xr1 vdd ref_high vss rppd w=0.5u l=57u
xr2 ref_high ref_low vss rppd w=0.5u l=28.4u
xr3 ref_low vss vss rppd w=0.5u l=51.2u

* KICKBACK ISOLATION
* After a preset the sense capacitors still hold the old tuning voltage and discharge it
* into the filter. The 8 MOhm series resistors keep that current under 50 nA a side for
* a 0.4 V jump, so the filter moves well under 1 mV. The small comparator pairs kick
* only about 5 fC, which 0.25 pF absorbs. All four inputs get the same network so that
* the kick stays common mode. The time constant is 2 us.
xr4 vtune sense_high vss rhigh w=0.5u l=2440u          $ 8 MOhm
xr5 ref_high gate_high vss rhigh w=0.5u l=2440u
xr6 vtune sense_low vss rhigh w=0.5u l=2440u
xr7 ref_low gate_low vss rhigh w=0.5u l=2440u
xc4 sense_high vss cap_cmim w=12.7u l=12.7u            $ 0.25 pF
xc5 gate_high vss cap_cmim w=12.7u l=12.7u
xc6 sense_low vss cap_cmim w=12.7u l=12.7u
xc7 gate_low vss cap_cmim w=12.7u l=12.7u

* COMPARATORS
* A 2 um by 0.5 um pair gives about 5.5 mV of offset (one sigma), small against the
* 50 mV between each threshold and the edge of the tuning window.
xabove sense_high gate_high clk above vdd vss comp pair_w=2u pair_l=0.5u pair_ng=1
xbelow gate_low sense_low clk below vdd vss comp pair_w=2u pair_l=0.5u pair_ng=1

* WIRE ESTIMATES
c_w1 vtune vss 5f                                         $ 50 um of metal 2 from the filter, estimate
c_w2 clk vss 5f                                           $ 50 um of metal 2, estimate
.ends
