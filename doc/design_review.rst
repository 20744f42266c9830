Design review
=============

The cases found in the plan (R1 to R8 and the second review's case 1) and in the first
cut (C1 to C8), with the run or pending row that covers each now. Figures are from the
whole run ``signoff run signoff/busro.toml`` at commit 6f37b73, with the core simulated
from its extracted layout and the other blocks from their schematics, unless another run
is named. The model and logic figures of R3, R4 and R7 are from ``make model`` at each
corner at commit 872e8c3 and ``make fsm``.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim range misses f at the slow corners
     - high
     - C 1.89 pF, R(24) 255 kOhm, R0 0.75 R(24), dR 2.66 kOhm, reset code 24
     - trim bench, rows untrimmed, trim_up, trim_down at all four corners; f(0) is 1.047 MHz
       at ss_cold and 1.048 MHz at ss_hot (design check printed by the trim bench)
   * - R2
     - Charge copy error and comparator delay over supply
     - high
     - MP0 cascode; tau at most 10 ns at tt
     - supply bench, row supply at all four corners; ``make checks`` (copy bench) moves the
       charge copy against the current in R by 7e-5 % from 2.7 to 3.6 V at tt. tau is still
       about 11.8 ns at tt (second review, case 1) but the row holds
   * - R3
     - A model built from the reference, taps and comparator alone runs 4 to 10 % short
     - high
     - model parameters from block runs of core, comparators, latch and steering pair
     - model bench, rows model_agreement, calibrated and confirmed at all four corners. The
       model lands within 0.08 % of the transistors at codes 0, 32 and 63 (ss_hot worst) and
       within 0.08 % at the calibrated code, against the 0.2 % design target
   * - R4
     - The count term leaves no room for model error at ss_hot
     - high
     - busro_cal counts both clock edges and compares 16 N with 15625
     - fsm bench (row fsm_bench) over the four corner tables with the reference phase swept
       in eight steps, and row confirmed: 0.9943 to 1.0047 MHz on the transistors at the
       calibrated code
   * - R5
     - OTA loop phase margin with the trim switches' capacitance
     - high
     - compensation for 60 degrees at ff_cold, 3.6 V, code 63
     - loop bench, row loop_pm at all four corners; ``make checks`` (rstep bench) settles
       rtop within 0.5 % in 0.49 us after a step from code 24 to 63 at tt
   * - R6
     - Overlap of the steering phases
     - medium
     - four phases from the latch, each steering pair at its mirror drain with a cascode on each path
     - osc bench prints the mirror Vds minimum through the edges (212 mV worst, ss_cold) and the
       branch bench of signoff/busro_core.toml the cascode and mirror Vds at VH and VL
       (387 mV and 214 mV worst); stretch row spike met, see C4
   * - R7
     - Counter wrap, absent clk_ref, stopped clk_core at reset, first window over the ramp
     - high
     - 12-bit saturating counter, 64-cycle wait, async-assert sync-release reset, timeout to code 24 with fail
     - fsm bench (row fsm_bench): clk_ref held low, clk_ref stopped after the third window, and
       clk_core 10 % slow in the first window at every corner table; the Icarus reset test with
       clk_core stopped (row fsm_reset)
   * - R8
     - The temp bench's choice of code
     - medium
     - 64-code DC sweep plus one transient at 27 C
     - temp bench, row drift at all four corners (see C3); CPU times in doc/cpu_times.rst
   * - Second review, case 1
     - Plain two-stage comparators at 12 uA cannot reach tau of 10 ns, so the supply row is missed
     - high
     - cross-coupled preamp loads clamp the first stage's swing (5.6 and 6.15 ns at tt). A second
       attempt folds only the tri side into the gain stage: 4.72 and 5.67 ns at tt, 8.94 and 7.60 ns
       at ss_hot, at 10 uA a comparator instead of 18.5 uA (comp bench). tau stays about 11.8 ns
       at tt and 18.7 ns at ss_hot with the latch's first phase edge
     - row supply met at all four corners in spite of it (1.06 % worst, ss_hot); tau over the plan's
       budget is recorded in doc/failures.rst
   * - C1
     - Transients stop with "timestep too small" at the slow corners
     - high
     - level_up's leaker is one long PMOS with no inner node, plus 74 fF from x to VDD
     - every oscillator bench runs to its end at all four corners in the whole run, with no
       "timestep too small" in any run.log; levelup bench in ``make checks``. trtol=1 and
       its reason are in signoff/busro.toml
   * - C2
     - The osc bench's window is too short at ss_hot
     - high
     - osc takes three periods from the 2nd to the 5th rising edge after enable and ends at
       10.5 us, sized for 0.75 MHz; trim, supply and temp take two periods from the 2nd to
       the 4th rising edge and stop at 6.5 us (8 us at code 63, for 0.55 MHz). Every period
       after the first is settled to within 0.01 ns
     - osc at ss_hot ends its window at 9.27 us, and trim at code 63 at ss_cold at 7.12 us
   * - C3
     - The temp bench measured drift at code 0
     - high
     - the resistor copy gets its own supply; the bench prints the chosen code, f at 27 C and
       the trim step, and no drift figure when f misses 1 MHz by more than that step
     - temp bench at all four corners: codes 21, 4, 4 and 44 at tt, ss_hot, ss_cold, ff_cold
   * - C4
     - tri steps by 35 to 40 mV at each turning point
     - high
     - each steering pair sits at its mirror drain and feeds one cascode on each path, so tri
       and dummy never share a node; shorter cascode units and half-size switches shrink the
       dwell while an idle path refills. doc/turn_tt.png shows a top turning point before and
       after
     - stretch row spike met at all four corners: 3.43 mV at tt, 4.04 mV at ff_cold, 2.54 to
       4.22 mV at the crossings (doc/crossings.rst), against 39.3 mV and 56.4 mV before
   * - C5
     - Benches carry stale copies of circuit devices
     - medium
     - loop, refstart and bufloop instantiate core and buffer; bufloop takes its currents from
       the real reference at codes 24 and 0; the unused refdc bench with its hand copies is
       removed
     - loop, bufloop and refstart at all four corners with no transient fallback note, and
       every operating point converges on its own
   * - C6
     - Rows that pass still stand in signoff/pending
     - medium
     - signoff/pending is rewritten from the whole run
     - signoff/pending holds only tau_budget, a budget of the plan and not a row
   * - C7
     - Supply current with en low read 3.4 uA
     - medium
     - the osc bench read it while the disabled ladder's filters were still charging; it now
       enables at 3 us and reads from 2.5 to 2.95 us
     - osc bench prints idd_off_ua at every corner: 0.37 uA at tt, 0.58 uA at ff_cold, 0.76 uA
       at ff_cold_wcs (doc/crossings.rst)
   * - C8
     - Supply current 80 uA at tt and 93 uA at ff_cold
     - low
     - comparators at 10 uA each (second attempt of case 1 above)
     - rows supply_current and supply_current_stretch at every corner: 65.2 uA at tt, 76.7 uA
       at ff_cold's process at 3.3 V and 27 C

The cases of the review of the built design (D1 to D7, E2 and E5), one case found in the
datasheet (S1), and the run or row that covers each now. Their figures are from the runs
that the entries name.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - busro_cal reported no fail at -1.2 %, and a fail restored code 24
     - high
     - fail whenever the kept code leaves 16 N more than 140 of 15625 from the target; the
       best code is kept, and only a reference timeout restores code 24
     - fsm bench (row fsm_bench): tables scaled to f(0) = 0.988 MHz and f(63) = 1.012 MHz
       end at code 0 or 63 with fail at every corner and all eight reference phases; at
       f(0) = 0.9905 MHz the count rounds either way and fail follows the rule on the count
   * - D2
     - level_up's trip 22 mV under VDD_CORE at ss, -40 C, 3.6 V
     - high
     - pull-downs of 1u/2u instead of 0.5u/3u
     - row core_trip (levelup bench, 20 mismatch samples at each corner, with an instance at
       the corner's VDD and one at 3.6 V): 0.727 to 0.930 V over the 80 samples in the CI run of 9939159, against 1.058 V before
   * - D3
     - An en pulse or a clk_ref glitch corrupted a window silently
     - high
     - en sets a flag asynchronously; a window in which it was set, or whose reference
       periods differ by more than one clk_core cycle, is measured again; three rejected
       windows in a row end the run with fail and the best code. The model stops clk with
       level_up's en delays
     - fsm bench: en pulses of 0.5, 1, 2 and 4 us in each of the eight windows, a 100 ns
       pulse on clk_ref in each window, en low for 610 us, and en low in three windows in a row
   * - D4
     - Start-up from a supply ramp stopped with "timestep too small"
     - high
     - the comparators keep their devices and trtol=1 stays in the sign-off options; five
       circuit attempts, the last two with 20 pF of decoupling on VDD, moved the stops to
       other corners or left some at every corner (doc/failures.rst), so every transient
       bench still needs trtol=1 and the case stands in signoff/pending as comparator_trips
     - row slow_start (slowramp bench) at every corner, and ``make crossings`` with the ramp
       bench at ff, 105 C, 2.7 V, bcs passives (corner ff_hot_2v7_bcs): runs to its end at 1.1628 MHz with trtol=1, commit 9939159 (doc/crossings.rst)
   * - D5
     - Smaller defects in benches and scripts
     - low
     - ``make supply-codes`` measures the supply change at codes 0 and 63; benches/branch.sp
       gives the clk-high share Ich/(Ich + Idis); the model bench prints cal_fail; spike.py
       skips only the first top turning point and its neighbour and needs three settled ones,
       with the osc run to 7.5 us; ``make temp-curve`` runs seven temperatures for
       doc/freq_temp.png
     - cal_fail is 0 at every corner in the CI run of 9939159, and the osc bench's spike
       comes from at least three settled turning points at every corner there; ``make
       supply-codes`` at b97b09c: 1.28 to 1.46 % at code 0 and 1.08 to 1.19 % at code 63
       (datasheet); ``make temp-curve`` at b97b09c: seven temperatures at each corner in
       doc/freq_temp.png
   * - D6
     - No schematic block carried an estimated wire load
     - high
     - 1.3 fF per device terminal on every net of a schematic block and 10 fF on every net
       between blocks (doc/wire_loads.rst), checked by tests/test_wire_loads.py
     - every bench; with the loads, td_h + td_l at code 24 in the model's corner tables rose from
       14.7 to 20.0 ns at tt and from 22.7 to 30.7 ns at ss_hot, and C_eff on tri from 1.955
       to 1.967 pF at tt (tables of a2a72ad and 9939159); row supply went from 0.98 to 1.06 %
       to 1.18 to 1.30 % over the corners (CI runs of 899a5d1 and 9939159)
   * - D7
     - One mismatch sample in seven failed its DC operating point, and ngspice fell back to a
       transient operating point without a word in any figure (duty 45.4 to 55.3 %)
     - high
     - the branch bench starts its operating points from a nodeset near the running reference
       (gate line, tail, load, cascode and bias lines), allows 1000 iterations a step, and
       turns the transient fallback off with ``optran 1 1 1 0 1n 0``, so that a point that
       does not solve aborts the run and fails its row; the block benches with mismatch rows
       do the same
     - ``make branch-mismatch`` at commit 8ffb6f8 (100 samples at tt, extracted core): every
       sample solved with no failed gmin stepping and no transient operating point, duty
       49.156 to 50.760 % (sigma 0.362 %); with the nodeset alone, on the schematics of
       the first drawn ladder, 3 of 100 samples failed their operating point and were
       reported as failed runs, not figures. The offset benches of reference, comp_h,
       comp_l and buffer and the model's block runs carry such a nodeset and abort too, and
       no run of the CI of 8ffb6f8 fell back
   * - E2
     - CI took 115 CPU-minutes
     - medium
     - the crossed-trim fault is caught by row main on the ramp bench instead of the
       whole model bench, the osc bench stops at 7.5 us, the transient benches have a 20 ns
       step limit instead of 5 ns, the model bench runs one simulation at a time and the
       flow one thread, so that nothing runs beyond the cores
     - the CI runs of b97b09c and d11bc89 on clean clones limited to two cores: 89.6 and
       99.5 CPU-minutes for the same work; with the six more drawn blocks, their six
       configurations and KLU in the transient and model decks, the CI runs of 8ffb6f8
       and 61e6b81 took 83.1 and 80.1 CPU-minutes; with the redesigned reference and
       comparators and the longer oscillator windows, the CIs of 7921c09, 152d90e and
       bc4741c on four cores took 159.1, 209.8 and 184.1 CPU-minutes for nearly the same
       work, over the budget
       (signoff/pending, ci_cpu; doc/cpu_times.rst)
   * - E5
     - CI failed on a machine of two cores
     - high
     - .ci/run signs off each configuration with one job for each core, one configuration
       after the other, and then runs the tests
     - the CI runs of b97b09c and d11bc89 on clean clones limited to two cores: green in
       47 min 36 s and 52 min 17 s, SIGNOFF PASS for both configurations, 87 tests passed;
       the CI runs of 8ffb6f8 and 61e6b81 with eight configurations: green in 42 min 21 s
       and 40 min 44 s
   * - S1
     - The datasheet's fixed-code supply change named no corners; at 105 C, bcs passives,
       code 0 it exceeds 1.5 %
     - low
     - the sentence names the sign-off corners and that case
     - none; the supply bench runs the sign-off corners only
