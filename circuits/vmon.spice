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
* the kick stays common mode. With the rhigh's own capacitance the time constant is
* 2.8 us at typ, 4.5 us at slow and -40 C and 1.5 us at fast and 125 C.
xr4 vtune sense_high vss rhigh w=0.5u l=2440u          $ 8 MOhm
xr5 ref_high gate_high vss rhigh w=0.5u l=2440u
xr6 vtune sense_low vss rhigh w=0.5u l=2440u
xr7 ref_low gate_low vss rhigh w=0.5u l=2440u
xc4 sense_high vss cap_cmim w=12.7u l=12.7u            $ 0.25 pF
xc5 gate_high vss cap_cmim w=12.7u l=12.7u
xc6 sense_low vss cap_cmim w=12.7u l=12.7u
xc7 gate_low vss cap_cmim w=12.7u l=12.7u

* HIGH COMPARATOR
* A 2 um by 0.5 um pair gives about 5.5 mV of offset (one sigma), small against the
* 50 mV between each threshold and the edge of the tuning window.
xabove sense_high gate_high clk above vdd vss comp pair_w=2u pair_l=0.5u pair_ng=1

* LOW COMPARATOR
* The low tap sits at 0.43 V at vdd 1.14 V, below an nmos pair's threshold at slow
* and -40 C, so this latch takes a pmos pair from vdd instead. Its nodes reset low
* while clk is low, and the side whose gate is lower rises first, so below is set
* when sense_low is under gate_low. The pair's offset is about 3 mV (one sigma).
xlow_clk_p clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u        $ drives the tail and four reset gates
xlow_clk_n clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u
xlow_tail low_tail clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u   $ wide, so the pair keeps its overdrive at 1.14 V
xlow_in_sense rise_set sense_low low_tail vdd sg13_lv_pmos w=2u l=0.5u   $ same area and kick as the high pair
xlow_in_gate rise_reset gate_low low_tail vdd sg13_lv_pmos w=2u l=0.5u
xlow_latch_p1 latch_set latch_reset rise_set vdd sg13_lv_pmos w=4u l=0.5u   $ twice the nmos width for about equal strength
xlow_latch_p2 latch_reset latch_set rise_reset vdd sg13_lv_pmos w=4u l=0.5u
xlow_latch_n1 latch_set latch_reset vss vss sg13_lv_nmos w=2u l=0.5u
xlow_latch_n2 latch_reset latch_set vss vss sg13_lv_nmos w=2u l=0.5u
xlow_reset1 latch_set clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u   $ resets well inside the 7.5 ns low phase
xlow_reset2 latch_reset clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xlow_reset3 rise_set clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xlow_reset4 rise_reset clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* LOW COMPARATOR BUFFERS
* Two inverters a side keep the SR latch off the latch nodes, as in comp.
xlow_buf1_p lead_set latch_set vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow_buf1_n lead_set latch_set vss vss sg13_lv_nmos w=0.5u l=0.13u
xlow_buf2_p set lead_set vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow_buf2_n set lead_set vss vss sg13_lv_nmos w=0.5u l=0.13u
xlow_buf3_p lead_reset latch_reset vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow_buf3_n lead_reset latch_reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xlow_buf4_p reset lead_reset vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow_buf4_n reset lead_reset vss vss sg13_lv_nmos w=0.5u l=0.13u

* LOW COMPARATOR SR LATCH
xlow_sr1 below_b set vss vss sg13_lv_nmos w=1u l=0.13u
xlow_sr2 below reset vss vss sg13_lv_nmos w=1u l=0.13u
xlow_sr3 below below_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xlow_sr4 below below_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ keeper, weak against xlow_sr2
xlow_sr5 below_b below vss vss sg13_lv_nmos w=0.3u l=0.13u
xlow_sr6 below_b below vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ keeper, weak against xlow_sr1

* WIRE ESTIMATES
c_w1 vtune vss 5f                                         $ 50 um of metal 2 from the filter, estimate
c_w2 clk vss 5f                                           $ 50 um of metal 2, estimate
c_w3 latch_set vss 2f                                     $ 20 um of metal 1, estimate
c_w4 latch_reset vss 2f
c_w5 below vss 3f                                         $ 30 um of metal 2, estimate
c_w6 below_b vss 2f
.ends
