Design failures
===============

Whole-circuit operating point
  A DC operating point of the whole oscillator at full supply ends in NaN. Cause: the
  reference and bias loops have several solutions with no start-up path in a DC solve.
  Fix: every oscillator bench ramps VDD and VDD_CORE from 0 in 0.2 us with en low.

Time step at the comparator trips
  With method=gear, and with plain trapezoidal steps at reltol=1e-4, ngspice stops with
  "timestep too small" (node vdd) at the first to third comparator trip; a 100 pF decap,
  rshunt, gmin and maxord=2 did not help, and a 1 ns step limit passes at five times the
  CPU time. Cause not found yet. Stand-in: trtol=1 in the sign-off options, which
  passes the osc bench at tt.

Slow comparators
  The first two-stage comparators took 8.2 ns at tt. Cause: the first stage swings to
  its rail. Fix: cross-coupled preamp loads and narrow strong-inversion loads; now 5.6
  and 6.15 ns, still over the 4 ns share of tau.

Supply current with en low
  3.44 uA at tt (osc bench) against the 1 uA aim. Not yet traced.
