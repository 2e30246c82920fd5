.subckt c2c in_p in_n out vbn vdda vdd vss

* LEVEL SHIFT
xq_fp vdda in_p sh_p vss npn13G2 Nx=1
xq_fn vdda in_n sh_n vss npn13G2 Nx=1
xr_sp sh_p b_p vss rppd w=1u l=7.5u          $ 0.2 V more keeps the pair out of saturation under the pmos diodes
xr_sn sh_n b_n vss rppd w=1u l=7.5u
xr_dp b_p vss vss rhigh w=1u l=9u            $ 0.1 mA a side
xr_dn b_n vss vss rhigh w=1u l=9u

* SLICING PAIR
xq_pp col_p b_p pair_e vss npn13G2 Nx=1
xq_pn col_n b_n pair_e vss npn13G2 Nx=1
xq_t pair_e vbn pair_r vss npn13G2 Nx=1      $ one unit, 0.25 mA
xr_t pair_r vss vss rppd w=1u l=3u

* MIRRORS INTO VDD
* Thick-oxide mirrors carry the collector currents across, because their
* drains sit in the vdd domain up to 2.5 V below their sources.
xm_dp col_p col_p vdda vdda sg13_hv_pmos w=20u l=0.45u ng=4
xm_dn col_n col_n vdda vdda sg13_hv_pmos w=20u l=0.45u ng=4
xm_mp sum col_p vdda vdda sg13_hv_pmos w=20u l=0.45u ng=4
xm_mn sink col_n vdda vdda sg13_hv_pmos w=20u l=0.45u ng=4

* DIFFERENCE NODE
* sum carries the in_p current less the mirrored in_n current, and the divider
* holds it near mid-rail, so the edges fall where the two currents cross.
xm_ns sink sink vss vss sg13_lv_nmos w=2u l=0.13u
xm_nm sum sink vss vss sg13_lv_nmos w=2u l=0.13u
xr_up vdd sum vss rppd w=0.5u l=7.6u         $ 4 kOhm each side, 0.5 V swing at 0.25 mA
xr_dw sum vss vss rppd w=0.5u l=7.6u

* CMOS OUTPUT
xm_p1 mid sum vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_n1 mid sum vss vss sg13_lv_nmos w=1u l=0.13u
xm_p2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xm_n2 out mid vss vss sg13_lv_nmos w=2u l=0.13u

* WIRE ESTIMATES
c_w1 sum vss 2f                              $ 20 um of metal 2, estimate
c_w2 out vss 3f                              $ 30 um of metal 2 to tspc, estimate
.ends
