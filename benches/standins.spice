* Behavioural stand-ins with the ports of the blocks in circuits/, for closing the
* loop before the transistor blocks exist. Benches only: the loop bench swaps each
* for its circuit as that lands.

.model sb_adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model sb_adc_cmos adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model sb_dac_cmos dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model sb_dac_cml dac_bridge(out_low=2.2 out_high=2.5 t_rise=20p t_fall=20p)
.model sb_inv d_inverter(rise_delay=1p fall_delay=1p)
.model sb_half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
.model sb_quarter d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p)
.model sb_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model sb_and d_and(rise_delay=150p fall_delay=1p)

.subckt vco tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda vss
.param f_lock=8.448e9 k_vco=150e6 v_lock=0.575
* PHASE DEVIATION IN CYCLES
bdev vss dev i = 1e-9*k_vco*(v(vtune)-v_lock)
cdev dev vss 1n
rdev dev vss 1e21
bp drive_p vdda v = 0.5*sin(2*pi*(f_lock*time + v(dev)))
bn drive_n vdda v = -0.5*sin(2*pi*(f_lock*time + v(dev)))
rp drive_p tank_p 1
rn drive_n tank_n 1
.ends

.subckt coil tank_p tank_n ct vss
l1 tank_p ct 0.3n
l2 ct tank_n 0.3n
.ends

.subckt qdiv ck_p ck_n i_p i_n q_p q_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 vbn vdda vdd vss
bck ck vss v = v(ck_p)-v(ck_n)
ack [ck] [dck] sb_adc
ainv dck dckb sb_inv
ai dck di sb_half
aq dckb dq sb_half
aib di dib sb_inv
aqb dq dqb sb_inv
aout [di dib dq dqb] [i_p i_n q_p q_n] sb_dac_cml
.ends

.subckt qload in_p in_n vbn vdda vss
r1 in_p in_n 100k
.ends

.subckt div4 in_p in_n out_p out_n vbn vdda vss
bin in vss v = v(in_p)-v(in_n)
ain [in] [din] sb_adc
adiv din dout sb_quarter
ainv dout doutb sb_inv
aout [dout doutb] [out_p out_n] sb_dac_cml
.ends

.subckt c2c in_p in_n out vbn vdda vdd vss
bin in vss v = v(in_p)-v(in_n)
ain [in] [din] sb_adc
aout [din] [out] sb_dac_cmos
.ends

.subckt tspc ck out vdd vss
ain [ck] [dck] sb_adc_cmos
adiv dck dout sb_half
aout [dout] [out] sb_dac_cmos
.ends

.subckt sdiv ck fb vdd vss
ain [ck] [dck] sb_adc_cmos
adiv dck dout sb_half
aout [dout] [fb] sb_dac_cmos
.ends

.subckt pfd ref fb up dn vdd vss
vone one vss 1.2
ain [ref fb one] [dref dfb done] sb_adc_cmos
aup done dref NULL rst dup dupb sb_ff
adn done dfb NULL rst ddn ddnb sb_ff
arst [dup ddn] rst sb_and
aout [dup ddn] [up dn] sb_dac_cmos
.ends

.subckt cp up dn vout icp0 icp1 icp2 icp3 en iref vdd vss
.param i_cp=500u
bpump vdd vout i = i_cp*(v(en)/1.2)*(v(up)-v(dn))/1.2
riref iref vss 10k
.ends

.subckt lpf in vtune preset vpre vdd vss
c1 in vss 1.56p
r2 in nz 8k
c2 nz vss 62.5p
r3 in vtune 1k
c3 vtune vss 1p
.ends

.subckt vpre sel0 sel1 sel2 sel3 vbn out vdd vss
rout out vss 1meg
.ends

.subckt vmon vtune clk above below vdd vss
ra above vss 1meg
rb below vss 1meg
.ends

.subckt obuf in_p in_n out_p out_n pin_p pin_n vbn vdda vdd vss
bp out_p vss v = v(in_p)
bn out_n vss v = v(in_n)
bpp pin_p vss v = 1.0 + 2*(v(in_p)-2.35)
bpn pin_n vss v = 1.0 + 2*(v(in_n)-2.35)
.ends

.subckt iqdet i_p i_n q_p q_n out_p out_n vbn vdda vdd vss
rp out_p vss 1meg
rn out_n vss 1meg
.ends

.subckt comp in_p in_n clk d vdd vss
rd d vss 1meg
.ends

.subckt bias vbn iref vdda vdd vss
vb vbn vss 1.03
rref iref vss 1meg
.ends
