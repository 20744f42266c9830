Corner crossings
================

The locked corners pair slow devices with 2.7 V and wcs passives (ss_hot at 105 C,
ss_cold at -40 C) and fast devices with 3.6 V, -40 C and bcs passives (ff_cold). The
specification's ranges also allow slow devices in the cold with typical passives, fast
devices in the heat at 2.7 V, and each device corner against the other passive corner.
These five crossings are defined in ``benches/checks/crossings.toml``, which includes the
design checks' configuration and adds only the corners below. You run them with
``make crossings``, which calls
``signoff sim benches/checks/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/cross/BENCH_CORNER``
once for every bench and corner, three runs at a time on one core each, and writes the
CPU time of each run from ``/usr/bin/time -v`` to ``build/cross/BENCH_CORNER.time``. The
configuration lives outside ``signoff/``, so CI never runs it. The target goes on after a
failed run and ends in an error if any run failed.

Every figure on this page is from the schematic and comes from the run folder
``build/cross/BENCH_CORNER`` of one ``make crossings`` (35 runs, 21.5 minutes of wall time
on the 8 shared cores, 3866 s of user CPU in all). Each folder holds ``spec/table.md``,
``spec/values.csv`` and the deck, ``run.log`` and ``post.log`` of every simulation.

Corners
-------

The hbt model corner follows the passives, although Busro contains no HBT.

=========== ======= ====== ===== ========= ======
Corner      Process R, C   VDD   VDD_CORE  Temp
=========== ======= ====== ===== ========= ======
ss_cold_typ ss      typ    2.7   1.08      -40
ff_hot_2v7  ff      typ    2.7   1.08      105
ss_hot_bcs  ss      bcs    2.7   1.08      105
ss_cold_bcs ss      bcs    2.7   1.08      -40
ff_cold_wcs ff      wcs    3.6   1.32      -40
=========== ======= ====== ===== ========= ======

Benches
-------

Each block is run by the shortest bench that exercises it. The latch bench drives the
driver into 1 pF and level_down into 50 fF, so it covers both in less CPU time than the
osc bench (150 to 160 s against 274 to 506 s). The core is the mirror load of loop, refstart and bufloop, but only
the osc bench charges its integrator between the thresholds, and it is run for the core
and for the rows duty and first_cycle. The osc bench runs twice at each corner, once at
the corner and once at 3.3 V and 27 C for the supply current rows, and its CPU time
covers both transients.

========= ============================================================= ============ ==========
Bench     Blocks exercised                                              Slowest run  User CPU
========= ============================================================= ============ ==========
loop      ladder, reference, trim_res, bias (core and buffer as load)   ff_hot_2v7   5 s
refstart  the same chain after supply ramps and an enable toggle        ff_cold_wcs  50 s
bufloop   buffer, inside the reference chain and core                   ss_cold_bcs  98 s
comp      comp_h, comp_l                                                ss_cold_typ  56 s
latch     latch, driver, level_down, level_up                           ff_cold_wcs  160 s
levelup   level_up                                                      ff_hot_2v7   48 s
osc       the whole oscillator, the only bench that runs the core       ss_cold_bcs  506 s
========= ============================================================= ============ ==========

The trim, supply, temp, ramp and jitter benches are not run at the crossings. The rows
main, drive, untrimmed, trim_up, trim_down, supply and drift are therefore not judged
here.

Results on the rows
-------------------

Every binding row is met at every crossing. The stretch row spike is missed at both
crossings with bcs passives.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ss_cold_typ
     - ff_hot_2v7
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_cold_wcs
   * - duty (osc.duty_pct)
     - 48 to 52 %
     - 50.00
     - 50.02
     - 50.03
     - 50.00
     - 49.99
   * - first_cycle (osc.t_first_us)
     - at most 10 us
     - 1.84
     - 1.89
     - 1.69
     - 1.54
     - 2.04
   * - supply_current at 3.3 V and 27 C (osc.idd_ua)
     - at most 125 uA, stretch 80 uA
     - 63.8
     - 67.4
     - 72.9
     - 72.9
     - 60.0
   * - spike (osc.spike_mv)
     - stretch, at most 5 mV
     - 4.43
     - 4.90
     - 6.12 (missed)
     - 5.18 (missed)
     - 4.02
   * - loop_pm (loop.pm_deg)
     - at least 55 deg
     - 78.9
     - 77.4
     - 76.9
     - 77.5
     - 78.9
   * - buffer_pm (bufloop.pm_deg)
     - at least 55 deg
     - 65.7
     - 71.2
     - 67.9
     - 64.5
     - 70.8
   * - reference_start (refstart.err_pct)
     - at most 2 %
     - 0.022
     - 0.051
     - 0.081
     - 0.030
     - 0.013

Block figures
-------------

The figures below hold no row. Where the architecture gives a budget, it is shown. The
budget for tau is 10 ns at tt and 15 ns at ss_hot, and none is set for other corners. tau
is taken as the comp bench's td_sum plus the latch bench's first phase edge after set and
after reset.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Budget
     - ss_cold_typ
     - ff_hot_2v7
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_cold_wcs
   * - f at code 24, MHz (osc.f_mhz)
     - window of row main, 0.75 to 1.25
     - 0.957
     - 0.954
     - 1.169
     - 1.184
     - 0.801
   * - f at 3.3 V and 27 C, MHz (osc.f_mhz)
     - window of row main, 0.75 to 1.25
     - 0.964
     - 0.968
     - 1.191
     - 1.191
     - 0.799
   * - supply current at the corner, uA (osc.idd_ua)
     -
     - 49.7
     - 54.2
     - 59.2
     - 56.9
     - 66.4
   * - supply current with en low, uA (osc.idd_off_ua)
     - below 1
     - 0.21
     - 0.17
     - 0.12
     - 0.17
     - 0.75
   * - lowest PMOS and NMOS mirror Vds through the edges, mV (osc.mir_p_mv, mir_n_mv)
     -
     - 201, 233
     - 263, 270
     - 267, 291
     - 209, 243
     - 247, 245
   * - comparator delays at code 24, ns (comp.td_h_ns, td_l_ns)
     -
     - 4.95, 9.11
     - 6.49, 5.89
     - 6.39, 5.58
     - 4.43, 7.34
     - 2.49, 5.80
   * - slowest delay over codes 0, 24 and 63, ns (comp)
     -
     - 11.06 (td_l63)
     - 7.55 (td_h63)
     - 7.56 (td_h63)
     - 8.89 (td_l63)
     - 6.37 (td_l63)
   * - tau, ns (comp and latch)
     - 10 at tt, 15 at ss_hot
     - 15.6
     - 14.2
     - 14.2
     - 13.3
     - 9.3
   * - comparator offsets, mV (comp.os_h_mv, os_l_mv)
     -
     - -2.15, -6.55
     - 2.75, 0.55
     - 6.85, -1.95
     - -1.45, -7.65
     - -5.95, -0.06
   * - smallest phase overlap of the PMOS and NMOS pairs, ns (latch.ovl_p_ns, ovl_n_ns)
     - above 0
     - 0.47, 0.51
     - 0.56, 0.65
     - 0.66, 0.77
     - 0.47, 0.51
     - 0.31, 0.33
   * - clk rise and fall time into 1 pF, ns (latch.clk_tr_ns, clk_tf_ns)
     -
     - 2.64, 2.59
     - 2.57, 3.35
     - 3.44, 4.09
     - 2.64, 2.59
     - 1.45, 1.77
   * - level_up supply current with the output high, uA (levelup.idd_high_ua)
     - below 0.3
     - 0.078
     - 0.073
     - 0.056
     - 0.078
     - 0.282
   * - highest level_up output while the core supply is absent or still ramping, V (levelup)
     - below 0.1 VDD
     - 0.106
     - 0.078
     - 0.095
     - 0.107
     - 0.089
   * - core supply at which a high input first passes, V (levelup.core_trip_v)
     - above about 0.6, below VDD_CORE
     - 0.958
     - 0.781
     - 0.857
     - 0.957
     - 0.978
   * - level_up delay, rising and falling, ns (levelup.delay_rise_ns, delay_fall_ns)
     -
     - 159, 446
     - 105, 597
     - 150, 666
     - 151, 430
     - 55, 260

At every crossing the latch bench prints 1 for reset_dominant, en_low_ok, lu_follow_ok and
lu_nocore_ok, and each comparator output of the comp bench makes exactly one edge. The
0.1 VDD bound on the level_up output is the one that the latch bench uses for
lu_nocore_ok. The two runs at 3.3 V and 27 C with ss devices and bcs passives are the same
condition, so they print the same figures.

Failures and missed rows
------------------------

No run stopped early, no measurement window was missed and no operating point needed the
transient fallback. The misses are:

- Row spike (stretch) at ss_hot_bcs reads 6.12 mV against 5 mV, in
  ``build/cross/osc_ss_hot_bcs``. The run ends normally, and its post.log ends with
  ``spike_mv = 6.1173``.
- Row spike (stretch) at ss_cold_bcs reads 5.18 mV, in ``build/cross/osc_ss_cold_bcs``
  (post.log ``spike_mv = 5.1797``). In these runs the spike grows as the integrator
  capacitance falls from wcs to typ to bcs, which points to a fixed injected charge, but
  the cause is not confirmed. The runs at 3.3 V and 27 C print 6.28 mV
  (ss with bcs), 5.20 mV (ss_cold_typ) and 5.01 mV (ff_hot_2v7), but the row is not held
  at that condition.
- tau is 15.6 ns at ss_cold_typ, above the 15 ns budgeted at ss_hot, in
  ``build/cross/comp_ss_cold_typ`` and ``build/cross/latch_ss_cold_typ``. comp_l is the
  slow side, and its run.log ends with ``td_l_ns = 9.1069``, ``td_l63_ns = 11.0648`` and
  ``td_sum_ns = 14.0543``. The row supply that tau was budgeted for is not run at the
  crossings. The row tau_budget in signoff/pending names only tt and ss_hot.

Note that some operating points start with "singular matrix" warnings on nodes inside
trim_res and then converge by dynamic gmin stepping. This happens in loop at ss_cold_typ
and ff_cold_wcs and in bufloop at ff_hot_2v7 and ff_cold_wcs, and at ff_cold_wcs the
first iterations also give r3_cmc vmax warnings. The loop bench
gives the same warning at the locked ff_cold
(``signoff sim benches/checks/checks.toml loop --corner ff_cold --samples 0 -j 1 --out build/checks/loop_ff_cold``).
The osc bench's ninth rising edge comes by 13.84 us at the slowest clock (ff_cold_wcs at
3.3 V and 27 C, 0.799 MHz), inside the 16.5 us transient.
