Quadrature divider
==================

The divider is a master-slave pair of CML latches clocked from the tank at
8.448 GHz. The master makes I and the slave Q, which lags I by a quarter
period of 4.224 GHz. Each latch has a track pair and a hold pair, and each pair
has its own cascoded tail. A clock device on the pair's emitters takes that
tail while its base is above vdda, the latch high level. The corrector steers
1 mA of nmos cell current into the master's or the slave's hold tail. The latch
that holds the larger swing crosses zero later when it tracks again, so the
code sets the I/Q skew, and code 64 splits the current exactly in half.

The tails take their base from a local diode (tail_bias) with a quarter of the
bias block's degeneration. An hv pmos mirror feeds it the current of a unit
tail copied on vbn, so the tail currents still follow the bias block. The
cascode bases sit 0.81 V below vdda. At slow and -40 C this leaves the tails
0.23 V and the cascodes 0.25 V forward from base to collector at worst, both
within the 0.3 V that the rows allow (qdiv bench, signoff sim at slow and
-40 C, schematic, commit 12451f5).

Own skew at mid code
--------------------

The trim removes whatever skew the divider brings, so a drawn asymmetry would
never show at the pins. The row ``qdiv_skew_mid`` therefore holds the divider's
own I/Q error at code 64 within -0.3 to +0.3 degrees at every corner, and
``qdiv_skew_mid_cold`` holds it at slow and -40 C. It is read at the divider
outputs with the loads of the top (obuf on I and Q, div4 on I, qload on Q) and
without mismatch, on the fundamental over whole periods. Once the divider is
drawn, the same rows will judge the extracted cell.

The figures below come from ``signoff sim`` runs of the qdiv bench at commit
12451f5 (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - slow, -40 C
   * - skew_mid_deg
     - -0.019
     - -0.028
     - -0.011
     - -0.018
   * - skew_mid_edges_deg
     - -0.007
     - -0.027
     - -0.005
     - +0.017
   * - duty_pct
     - 49.999
     - 49.994
     - 50.001
     - 49.998

Layout sensitivities
--------------------

The bench holds zero-valued capacitors that a run by hand sets with ``--at``.
Each run below adds one of them and nothing else, and the table gives the
change of skew_mid_deg from the run without it at the same corner. Runs by
hand pin the temperature as well (``--at temp=27`` at typ, ``-40`` at fast,
``125`` at slow), because ``signoff sim`` otherwise adds the run at -40 C that
the cold rows ask for. For example::

    signoff sim signoff/mahiq.toml qdiv --corner typ --at temp=27 --at sense_i=1e-15

.. list-table::
   :header-rows: 1

   * - Added capacitance
     - Parameter
     - typ
     - fast
     - slow
   * - 1 fF on i_p and 1 fF on i_n
     - sense_i
     - -0.370
     - -0.361
     - -0.347
   * - 1 fF on q_p and 1 fF on q_n
     - sense_q
     - +0.370
     - +0.361
     - +0.347
   * - 1 fF on i_p alone
     - sense_single
     - -0.185
     - -0.180
     - -0.173
   * - 1 fF from i_p to q_p and 1 fF from i_n to q_n
     - sense_couple
     - -0.239
     - -0.181
     - -0.403
   * - 1 fF from i_p to q_n and 1 fF from i_n to q_p
     - sense_cross
     - +0.241
     - +0.182
     - +0.402
   * - 1 fF on clock_p, inside the coupling capacitor
     - sense_clock
     - +0.018
     - +0.022
     - +0.017
   * - 1 fF on the ck_p port
     - sense_clock_in
     - -0.014
     - -0.015
     - -0.007
   * - 1 fF on master_track and 1 fF on master_hold
     - sense_master
     - -0.088
     - -0.057
     - -0.143
   * - 1 fF on slave_track and 1 fF on slave_hold
     - sense_slave
     - +0.088
     - +0.057
     - +0.143
   * - 1 fF on tail_master_hold, the corrector's node
     - sense_hold
     - +0.001
     - +0.002
     - +0.000

One fF on i_p alone gives half of what 1 fF on both I wires gives, so the
wires add and what counts is each pair's total. One fF on
i_p alone also moves the duty cycle of I by -0.025 % at typ, -0.022 % at fast
and -0.034 % at slow. Coupling between I and Q moves the skew one way when it
joins like sides (i_p to q_p) and the other way when it joins unlike sides, and
it counts most at slow. Five fF on all four outputs leaves the mid-code skew
within 0.001 degrees and widens the range at the pins by 6 % at typ
(-17.91 / +17.23 degrees), 11 % at fast and 3 % at slow.

Matched groups
--------------

The schematic leaves about 0.27 degrees of the row for the layout. We split it
over the groups below, using the largest sensitivity of the three corners.

.. list-table::
   :header-rows: 1

   * - Group
     - Must match within
     - Skew at most
   * - i_p plus i_n against q_p plus q_n, wires and next-stage inputs
     - 0.6 fF
     - 0.11 deg
   * - coupling i_p to q_p plus i_n to q_n, against i_p to q_n plus i_n to q_p
     - 0.25 fF
     - 0.05 deg
   * - master_track plus master_hold against slave_track plus slave_hold
     - 0.6 fF
     - 0.04 deg
   * - clock_p against clock_n
     - 1 fF
     - 0.02 deg
   * - ck_p against ck_n
     - 1 fF
     - 0.02 deg

The devices are matched as follows:

- The four 300 Ohm loads form one interdigitated array with dummies at both
  ends.
- Master and slave are one cell, mirrored, so that every device and wire of
  one latch has its twin in the other.
- The tails, the cascodes, the tail bias diode and the unit copy on vbn sit in
  one array, because every tail current is a ratio to that diode.
- The corrector's nmos cell fingers are placed common-centroid, with the
  always-on finger of the master among them.
- Where I and Q wires run side by side, each I wire must see q_p and q_n
  alike, for example by crossing the Q pair halfway along the run or by a
  grounded wire between the pairs.
- div4 on I and qload on Q are drawn alike and sit at the same wire length
  from the divider, and both obuf inputs likewise.

The corrector's node tail_master_hold needs no matching of its own.
