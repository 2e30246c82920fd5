.subckt bias vbn iref vdda vdd vss

* BANDGAP CORE
* A Brokaw cell with a PMOS mirror for its amplifier. Equal collector currents put
* VT*ln(8) across xr_delta, and xr_ptat scales that PTAT part so the base node sits
* near 1.09 V with the slope that cancels the tempco of rppd in xr_out.
xp_mirror mirror mirror vdda vdda sg13_hv_pmos w=20u l=1u ng=2     $ 25 uA a side, VSG near 0.95 V
xp_sense drive mirror vdda vdda sg13_hv_pmos w=20u l=1u ng=2
xq_unit mirror bandgap emitter vss npn13G2 Nx=1
xq_wide drive bandgap emitter_wide vss npn13G2 Nx=8
xr_delta emitter_wide emitter vss rppd w=1u l=8.1u                $ 2.15 kOhm, 25 uA at 27 C
xr_ptat emitter vss vss rppd w=1u l=25u                            $ 6.5 kOhm, set for a flat iref

* OUTPUT CURRENTS
* iref is V/R of the same rppd as the filter's R2, so I_CP*R2 tracks the sheet resistance.
* The output devices are degenerated to bound what xp_out can force into the base while
* the operating point is sought. Without it the whole top found no operating point.
* They run at a low current density because xp_tail's drain sits one V_BE above vbn,
* within 0.2 V of its source at slow and cold with vdda at 2.35 V. At four times the
* density it left saturation there, and vbn followed vdda at 43 mV/V.
xp_out bandgap drive out_source vdda sg13_hv_pmos w=160u l=1u ng=16
xr_out_source vdda out_source vss rppd w=2u l=38u                  $ 4.9 kOhm, 0.25 V at 50 uA
xr_out bandgap vss vss rppd w=1u l=84.6u                           $ 21.8 kOhm, 50 uA
xp_iref iref drive iref_source vdda sg13_hv_pmos w=160u l=1u ng=16
xr_iref_source vdda iref_source vss rppd w=2u l=38u
xp_tail replica_feed drive tail_source vdda sg13_hv_pmos w=794u l=1u ng=80  $ 250 uA into the replica; 6 um under 5x xp_out holds the earlier typ current
xr_tail_source vdda tail_source vss rppd w=10u l=38u               $ 0.98 kOhm, the same 0.25 V keeps the ratio

* START-UP
* While the core is off, xr_start holds xm_start on and it pulls the mirror gate down.
* A 1/5 copy of the output current into xr_sense releases it. That node reaches
* about 1.5 V at every corner, so the release is firm even at -40 C, where the
* emitter node that used to release it sits near 0.26 V. The start-up runs from vdda,
* so vdd is no longer connected inside the block.
* Keep the start-up and its release branch stiff. The DC solver shunts every node, the
* devices' internal nodes included, while it steps gmin down, and with a 2 MOhm pull-up
* and a 2.5 uA release those shunts held the core off until it snapped on near 5 uS,
* where the operating point search folded.
xm_start drive start_gate vss vss sg13_hv_nmos w=10u l=1u
xr_start vdda start_gate vss rhigh w=0.5u l=15u                    $ 50 kOhm, about 50 uA
xm_release start_gate sense vss vss sg13_hv_nmos w=8u l=1u
xp_copy sense drive copy_source vdda sg13_hv_pmos w=32u l=1u ng=4
xr_copy_source vdda copy_source vss rppd w=1u l=97u                $ 25 kOhm, as xr_out_source at 1/5
xr_sense sense vss vss rppd w=1u l=582u                            $ 150 kOhm

* TAIL REPLICA
* A unit tail driven by a follower, so vbn is whatever base voltage makes the unit
* tail sink the 250 uA fed to it.
xr_shift replica_feed replica_collector vss rppd w=1u l=9.85u      $ 0.65 V drop keeps V_CE near 1 V
xq_replica replica_collector vbn replica_emitter vss npn13G2 Nx=1
xr_replica replica_emitter vss vss rppd w=1u l=3u
xq_follow follower_collector replica_feed vbn vss npn13G2 Nx=2
xr_follow vdda follower_collector vss rppd w=1u l=7.5u             $ 2 kOhm keeps V_CE under 1.6 V
xr_sink vbn vss vss rppd w=1u l=38.7u                              $ 100 uA standing follower current

* WIRE ESTIMATES
c_w1 vbn vss 100f                                                  $ 1 mm of metal 2 to the tails, estimate
c_w2 iref vss 10f                                                  $ 100 um of metal 2 to the pump, estimate
.ends
