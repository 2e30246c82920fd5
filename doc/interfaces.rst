Block interfaces
================

Every analog block is one subcircuit in ``circuits/NAME.spice`` with the port
order below. Buses are split into numbered ports (``bank0`` is the least
significant bit). The analog top, ``circuits/mahiq_top.spice``, connects the
blocks and the coil. The logic drives the digital inputs at 1.2 V CMOS levels.

Ports
-----

======== ================================================================== ========
Block    Ports, in subcircuit order                                         Rails
======== ================================================================== ========
vco      tank_p tank_n vtune bank0 .. bank5 vbn vdda vss                    vdda
coil     tank_p tank_n ct vss                                               none
qdiv     ck_p ck_n i_p i_n q_p q_n iq0 .. iq6 vbn vdda vdd vss              vdda
qload    in_p in_n vbn vdda vss                                             vdda
div4     in_p in_n out_p out_n vbn vdda vss                                 vdda
c2c      in_p in_n out vbn vdda vdd vss                                     vdda, vdd
tspc     ck out vdd vss                                                     vdd
sdiv     ck fb vdd vss                                                      vdd
pfd      ref fb up dn vdd vss                                               vdd
cp       up dn vout icp0 .. icp3 en iref vdd vss                            vdd
lpf      in vtune preset vpre vdd vdda vss                                  vdda
vpre     sel0 .. sel3 vbn out vdd vss                                       vdd
vmon     vtune clk above below vdd vss                                      vdd
obuf     in_p in_n out_p out_n pin_p pin_n vbn vdda vdd vss                 vdda, vdd
iqdet    i_p i_n q_p q_n out_p out_n vbn vdda vdd vss                       vdda, vdd
comp     in_p in_n clk d vdd vss                                            vdd
bias     vbn iref vdda vdd vss                                              vdda, vdd
======== ================================================================== ========

The top, ``mahiq_top``, has these ports in this order::

    vdda vdd vss ref_clk ctrl_clk bank0 .. bank5 icp0 .. icp3 iq0 .. iq6
    cp_en preset psel0 .. psel3 fb iq_d above below lo_ip lo_in lo_qp lo_qn

Shared bias
-----------

``vbn`` is the base voltage of every npn13G2 tail source on vdda. It is set so
that the unit tail, an npn13G2 with Nx=1 and an rppd emitter resistor of
w=1u l=3u (841 Ohm at typical), sinks 0.25 mA. That puts vbn near 1.03 V at
typical. A tail of n units is an npn13G2 with Nx=n and an emitter resistor of
w=n*1u l=3u, or any other pair that a block states beside the device.
vpre also takes vbn, as the reference for its preset levels.

``iref`` carries 50 uA from the bias block into the pump, which holds the node
near one NMOS threshold with a diode-connected device to vss.

Signal levels
-------------

=========================== ============================================================
Net                         Level
=========================== ============================================================
tank_p, tank_n              DC at vdda (coil centre tap), 8.448 GHz
CML between blocks          high near vdda, single-ended swing 0.25 to 0.4 V peak-to-peak
c2c out, tspc out, fb       1.2 V CMOS
ref_clk, up, dn, clk        1.2 V CMOS
vtune                       0.40 to 0.75 V window, lock point near 0.575 V
pin_p, pin_n                AC-coupled, biased near 1.0 V from vdd inside obuf; each
                            pin drives the gates of two sg13_lv_nmos mixer switches
                            (W = 20 um, L = 0.13 um, ng = 10, drain and source at
                            0.6 V) and 10 fF of wire
iqdet out_p, out_n          common mode 0.62 V (slow) to 0.88 V (fast), about 14 mV/deg
=========================== ============================================================

Each receiving block shifts the level of its own inputs where its stack needs it.

Preset
------

``preset`` and ``sel0`` .. ``sel3`` are 1.2 V CMOS inputs from the logic. lpf
shifts ``preset`` to vdda itself, and its thick-oxide switches connect C1 and
C2 to ``vpre`` while it is high. No device of lpf draws from vdd. vpre drives
the level 0.575 + 0.025 k V for the signed select k (1000 reads as 0.575 V).

=============================== ====================================================
Rule                            Value
=============================== ====================================================
preset held high                at least 8 ctrl_clk cycles (121 ns)
pump enabled                    one ctrl_clk cycle after preset falls, or later
switch gates off                within 4 ns of preset falling
rail order                      either rail first, with vdda up before the logic leaves reset
=============================== ====================================================

While vdd is absent ``preset`` sits at vss, so the switch gates stay low
whatever vdda does. The switches only work once vdda is up, so the logic's
first preset, which it holds from reset through the start-up wait and the bank
search, must not end before vdda is up.

