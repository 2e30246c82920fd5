TSPC and static divider design failures
=======================================

None so far. Both dividers worked as first sized at the typical corner, and
the TSPC stage starts dividing from a supply ramp with the clock already
running.
