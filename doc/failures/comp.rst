Comparator design failures
==========================

SR latch loading the latch nodes
--------------------------------

The first cut drove the SR latch straight from the StrongARM latch nodes with
2 um set devices. At ±1 mV the decisions alternated from one cycle to the next
whatever the sign of the input. The gate load that a set device presents
depends on the level held on its drain, so each held state of d slowed one
latch node and pushed the next decision the other way. Shrinking the set
devices to 0.3 um cured it at 0.7 V common mode but not at 0.9 V, and it
still left about 0.5 mV of hysteresis at 0.7 V. An inverter was placed on each
latch node ahead of the SR latch. The inverter outputs are reset low every
cycle, so the load is the same whatever d holds, and ±0.3 mV now resolves
correctly at 0.4, 0.55, 0.7 and 0.9 V common mode with the 5 kOhm and 1 pF
source of the testbench. The cell grew from 16 to 21 transistors.

Internal nodes left floating
----------------------------

With the precharge devices on the input-pair drains removed to save two
transistors, the input pair started each evaluation from whatever level the
drains had drifted to, and ±0.3 mV inputs at 0.7 V common mode gave
alternating decisions. The two precharge devices were kept.
