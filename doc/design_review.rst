Design review
=============

The plan's review cases, in the project's terms.

==== ==================================================== ======== ============================================ ==========================================
Case Failing case                                         Severity Fix                                          Covered by
==== ==================================================== ======== ============================================ ==========================================
R1   Trim range misses f at the slow corners               high     C 2.0 pF, R(24) 255 kOhm, R0 0.75 R(24),     trim bench (pending at corners)
                                                                    dR 2.66 kOhm, reset code 24
R2   Charge copy error and comparator delay over supply   high     MP0 cascode; tau at most 10 ns at tt         osc (cascode Vds), supply; pending
R5   OTA loop phase margin with trim switch capacitance   high     compensation for 60 deg at ff_cold, 63       loop bench (pending in sign-off)
R6   Overlap of steering phases                           medium   four phases from the latch                   osc (cascode Vds min), latch bench
R8   temp bench code choice                               medium   64-code DC sweep plus one transient at 27 C  temp bench (pending)
2-1  Plain two-stage comparators at 12 uA cannot reach    high     cross-coupled preamp loads clamp the swing;  still open: measured 5.6 and 6.15 ns at tt
     tau 10 ns, so the supply row is missed                         delays now 5.6 / 6.15 ns (first cut 8.2 ns) (comp bench), tau about 11.8 ns; supply row
                                                                                                                 in signoff/pending
==== ==================================================== ======== ============================================ ==========================================
