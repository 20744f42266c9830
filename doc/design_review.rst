Design review
=============

The plan's review cases, in the project's terms.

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
     - C 2.0 pF, R(24) 255 kOhm, R0 0.75 R(24), dR 2.66 kOhm, reset code 24
     - trim bench; rows untrimmed, trim_up, trim_down in signoff/pending
   * - R2
     - Charge copy error and comparator delay over supply
     - high
     - MP0 cascode; tau at most 10 ns at tt
     - osc bench (cascode Vds), supply bench; row supply in signoff/pending
   * - R3
     - A model built from the reference, taps and comparator alone runs 4 to 10 % short
     - high
     - model parameters from block runs of core, comparators, latch and steering pair
     - not built yet: rows calibrated, confirmed, model_agreement in signoff/pending
   * - R4
     - The count term leaves no room for model error at ss_hot
     - high
     - busro_cal counts both clock edges and compares 16 N with 15625
     - not built yet: rows fsm_bench, confirmed in signoff/pending
   * - R5
     - OTA loop phase margin with the trim switches' capacitance
     - high
     - compensation for 60 degrees at ff_cold, 3.6 V, code 63
     - loop bench; row loop_pm in signoff/pending
   * - R6
     - Overlap of the steering phases
     - medium
     - four phases from the latch
     - osc bench (cascode and mirror Vds minimum; run at tt only) and latch bench; spike row in signoff/pending
   * - R7
     - Counter wrap, absent clk_ref, stopped clk_core at reset, first window over the ramp
     - high
     - 12-bit saturating counter, 64-cycle wait, async-assert sync-release reset, timeout to code 24 with fail
     - not built yet: rows fsm_bench, fsm_reset in signoff/pending
   * - R8
     - The temp bench's choice of code
     - medium
     - 64-code DC sweep plus one transient at 27 C
     - temp bench; row drift in signoff/pending
   * - Second review, case 1
     - Plain two-stage comparators at 12 uA cannot reach tau of 10 ns, so the supply row is missed
     - high
     - cross-coupled preamp loads clamp the first stage's swing; delays went from 8.2 ns to 5.6 and
       6.15 ns at tt (comp bench, schematic), so tau is about 11.8 ns
     - still open: row supply in signoff/pending
