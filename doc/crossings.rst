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

Every figure on this page comes from the run folder ``build/cross/BENCH_CORNER`` of one
``make crossings`` at commit 6f37b73 (35 runs, 29.6 minutes of wall time on 8 cores shared
with a whole sign-off run, 3920 s of user CPU in all). The core is simulated from its
extracted layout in osc, loop, bufloop and refstart, and every other block from its
schematic. Each folder holds ``spec/table.md``,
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
osc bench. The core is the mirror load of loop, refstart and bufloop, but only
the osc bench charges its integrator between the thresholds, and it is run for the core
and for the rows duty and first_cycle. The osc bench runs twice at each corner, once at
the corner and once at 3.3 V and 27 C for the supply current rows, and its CPU time
covers both transients.

========= ============================================================= ============ ==========
Bench     Blocks exercised                                              Slowest run  User CPU
========= ============================================================= ============ ==========
loop      ladder, reference, trim_res, bias (core and buffer as load)   ss_cold_bcs  9 s
refstart  the same chain after supply ramps and an enable toggle        ff_cold_wcs  52 s
bufloop   buffer, inside the reference chain and core                   ss_cold_typ  119 s
comp      comp_h, comp_l                                                ss_cold_typ  78 s
latch     latch, driver, level_down, level_up                           ff_cold_wcs  213 s
levelup   level_up                                                      ss_hot_bcs   77 s
osc       the whole oscillator, the only bench that runs the core       ss_cold_bcs  358 s
========= ============================================================= ============ ==========

The trim, supply, temp, ramp and jitter benches are not run at the crossings. The rows
main, drive, untrimmed, trim_up, trim_down, supply and drift are therefore not judged
here.

Results on the rows
-------------------

Every binding row is met at every crossing, and so is the stretch row spike.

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
     - 50.02
     - 50.04
     - 50.06
     - 50.02
     - 50.01
   * - first_cycle (osc.t_first_us)
     - at most 10 us
     - 1.93
     - 1.92
     - 1.69
     - 1.57
     - 2.16
   * - supply_current at 3.3 V and 27 C (osc.idd_ua)
     - at most 125 uA, stretch 80 uA
     - 63.8
     - 67.4
     - 72.8
     - 72.8
     - 60.0
   * - spike (osc.spike_mv)
     - stretch, at most 5 mV
     - 3.01
     - 3.37
     - 4.22
     - 3.71
     - 2.66
   * - loop_pm (loop.pm_deg)
     - at least 55 deg
     - 79.0
     - 77.6
     - 77.1
     - 77.7
     - 79.0
   * - buffer_pm (bufloop.pm_deg)
     - at least 55 deg
     - 65.9
     - 71.3
     - 68.1
     - 64.8
     - 70.9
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
     - 0.965
     - 0.963
     - 1.180
     - 1.195
     - 0.806
   * - f at 3.3 V and 27 C, MHz (osc.f_mhz)
     - window of row main, 0.75 to 1.25
     - 0.971
     - 0.976
     - 1.201
     - 1.201
     - 0.805
   * - supply current at the corner, uA (osc.idd_ua)
     -
     - 49.7
     - 54.2
     - 59.2
     - 56.8
     - 66.4
   * - supply current with en low, uA (osc.idd_off_ua)
     - below 1
     - 0.21
     - 0.16
     - 0.12
     - 0.17
     - 0.76
   * - lowest PMOS and NMOS mirror Vds through the edges, mV (osc.mir_p_mv, mir_n_mv)
     -
     - 218, 225
     - 288, 261
     - 276, 270
     - 225, 236
     - 281, 251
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
transient fallback. No row is missed. The one figure over its budget is tau at
ss_cold_typ, 15.6 ns against the 15 ns budgeted at ss_hot, in
``build/cross/comp_ss_cold_typ`` and ``build/cross/latch_ss_cold_typ``. comp_l is the slow
side (td_l_ns 9.11, td_l63_ns 11.06, td_sum_ns 14.05). The row supply that tau was
budgeted for is not run at the crossings, and it is met at every locked corner. tau stands
in signoff/pending as tau_budget.

An earlier ``make crossings`` at commit cb5a148, before the cascodes and steering switches
of the core were shortened, missed the stretch row spike at ss_hot_bcs (6.12 mV) and at
ss_cold_bcs (5.18 mV). The repair is described in doc/failures.rst.

Note that some operating points start with "singular matrix" warnings on nodes inside
trim_res and then converge by dynamic gmin stepping, and at ff_cold_wcs the first
iterations also give r3_cmc vmax warnings. The loop bench gives the same warning at the
locked ff_cold. The osc bench's fifth rising edge after enable comes by 8.9 us at the
slowest clock (ff_cold_wcs, 0.806 MHz), inside the 10.5 us transient.

Fast and hot at 2.7 V with bcs passives
---------------------------------------

A sixth crossing, ff_hot_2v7_bcs (ff, 105 C, VDD 2.7 V, VDD_CORE 1.08 V, bcs passives),
is where the ramp bench once stopped with "timestep too small" at comp_h's first trip.
``make crossings`` now runs it for every bench, and the ramp bench at every crossing. The
ramp bench alone was run there at commit 9939159 with the wire loads and the sign-off
options (trtol=1): it runs to its end with no "timestep too small" in its log, 1.1628 MHz
after the supply ramp and a swing of 100.49 %, in 127 s of CPU
(``signoff sim benches/checks/crossings.toml ramp --corner ff_hot_2v7_bcs``). With the
20 ns step limit, at commit d11bc89, it runs to its end again with the same figures,
1.1628 MHz and 100.49 %, in 60 s of CPU alone on the machine. The other
benches were not run at this crossing, and the tables above were not run again after
the wire loads and the stronger level_up went in.
