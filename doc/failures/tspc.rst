TSPC and static divider design failures
=======================================

None so far. Both dividers worked as first sized at the typical corner, and
the TSPC stage starts dividing from a supply ramp with the clock already
running.

Slow corner with the converter's edge
-------------------------------------

The block bench now drives the TSPC stage from the two output inverters of
c2c at their own sizes, with the static divider and the PFD's fb input as
the load, and sweeps the clock over 1.056, 1.3 and 2.0 GHz. Both dividers
divide with full swing up to the top of the sweep at every corner, so no
change was needed.

====== ============================ ============ ============
Corner highest divided clock        tspc at      sdiv at
                                    1.056 GHz    1.056 GHz
====== ============================ ============ ============
typ    2.0 GHz (top of the sweep)   21 uA        12 uA
slow   2.0 GHz (top of the sweep)   20 uA        11 uA
fast   2.0 GHz (top of the sweep)   23 uA        13 uA
====== ============================ ============ ============

At the slow and cold crossing (ss, -40 C, 1.14 V, run by hand) both dividers
also divide up to 2.0 GHz.
