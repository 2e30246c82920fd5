Control logic
=============

The logic runs from ctrl_clk (66 MHz, the 264 MHz reference divided by 4) and
closes the slow loops around the analog top. Only the I/Q integrator is built
so far (rtl/iq_integrator.sv). The rest below is the description that the RTL
will follow.

Interface to the analog top
---------------------------

============ ========= ======================================================
Signal       Direction Use
============ ========= ======================================================
bank[5:0]    out       oscillator bank code, a higher code lowers the frequency
icp[3:0]     out       pump current, 150 + 50 k uA
iq[6:0]      out       corrector code, a higher code makes Q later
cp_en        out       pump enable
preset       out       closes the filter's preset switches
psel[1:0]    out       preset level: 00 0.575 V, 01 0.475 V, 10 0.675 V
fb           in        divided clock, 264 MHz
iq_d         in        detector comparator, high when Q lags I past 90 degrees
above, below in        vmon, tuning voltage above 0.70 V or below 0.45 V
============ ========= ======================================================

Rules
-----

- Every preset selects its level with psel and holds preset for at least five
  time constants of the switches and the filter, 100 ns at least.
- The gain calibration measures the oscillator gain at the chosen code from two
  8192-cycle counts with the filter preset to 0.475 V and to 0.675 V. Because
  the gain at lock does not depend on the code, the calibrated pump setting is
  written to every entry of the per-code table that the host has not
  overridden, not only to the chosen code's entry. A later step of the code for
  drift then keeps the calibrated loop gain.
- The I/Q integrator moves the code down on a decision that Q lags, runs only
  while locked, and holds its code otherwise.
