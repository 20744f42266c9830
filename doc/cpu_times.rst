CPU times
=========

The whole CI must stay within 100 CPU-minutes, the user plus system time of ``.ci/run`` on
a clean clone, because a later machine may have only two cores and CI has 120 minutes.
The CI of commit bc4741c does not meet it, and the row ci_cpu stands in signoff/pending.

Whole CI
--------

The CI of commit bc4741c ran on a clean clone limited to four cores (``env -i`` with only
PATH, CI=true, PDK_ROOT and an empty HOME, ``taskset -c 0-3 /usr/bin/time -v bash
.ci/run``, a read-only copy of shared/ beside it). It passed in 48 min 35 s of wall time
with 10953 s of user and 93 s of system time, 184.1 CPU-minutes. Every configuration gave
SIGNOFF PASS, and 88 tests passed.

======================== ============ ========= =====================================
configuration            spec check   faults    other checks
======================== ============ ========= =====================================
busro                    2658 s       33 s      lock
busro_comp_h             43 s                   DRC 8 s, LVS, extraction
busro_comp_l             42 s                   DRC 8 s, LVS, extraction
busro_buffer             29 s                   DRC 11 s, LVS, extraction
busro_core               22 s         4 s       DRC 9 s, LVS, extraction
busro_reference          17 s         2 s       DRC 9 s, LVS, extraction
busro_ladder             11 s                   DRC 8 s, LVS, extraction
busro_trim_res           3 s          2 s       DRC 8 s, LVS, extraction
======================== ============ ========= =====================================

The times are wall times on the four cores. The CIs of 7921c09 and 152d90e ran the same
benches under the same core limit, before trim_res gained the substrate tie under its
switches, in 159.1 and 209.8 CPU-minutes, with 2319 s and 3097 s for the spec check of
busro. The figure therefore moves by about a third between runs of nearly the same work on
this machine. The CI of 61e6b81, before the reference and the comparators were
redesigned, took 80.1 CPU-minutes on two cores.

Single benches
--------------

User CPU time of each sign-off bench at every corner, from ``make bench-times
TIMES_JOBS=6`` on the working tree of commit c4395f6 before the reference's tail
nodeset and the jitter bench's nodeset went in. Six runs went at once on the 8 cores,
beside the model bench's own runs, so each figure is above that of a run alone: the osc
bench at tt took 157.7 s with three other runs beside it and 86 s a sample in the
mismatch run, which went alone at the end.

========= ====== ====== ======= ======= ==============================================
bench     tt     ss_hot ss_cold ff_cold what one run simulates
========= ====== ====== ======= ======= ==============================================
supply    288 s  240 s  267 s   370 s   four transients of 6.2 us
temp      336 s  305 s  293 s   443 s   operating points, one transient of 6.2 us and
                                        four of 5.4 us
model     370 s  368 s  363 s   399 s   block runs and five whole-oscillator runs
trim      263 s  189 s  197 s   302 s   transients of 6.2, 6.2 and 7.8 us
osc       166 s  110 s  139 s   230 s   one 12 us transient, a second one for the rows
                                        at 3.3 V and 27 C at the three other corners
ramp      115 s  93 s   101 s   151 s   one 13.5 us transient from a supply ramp
slowramp  103 s  72 s   82 s    145 s   one 15.8 us transient from a slow supply ramp
jitter    268 s  57 s   136 s   181 s   noise analyses at held operating points
refstart  57 s   46 s   57 s    56 s    transients of 24 us and 1.02 ms
bufloop   26 s   34 s   23 s    23 s    AC sweeps and a 3 us transient
loop      21 s   21 s   28 s    31 s    two AC sweeps
levelup   2 s    2 s    2 s     2 s     DC sweeps of the core supply
========= ====== ====== ======= ======= ==============================================

The model bench at tt failed its delay run's operating point in that run, and its figure
is from ``signoff sim signoff/busro.toml model --corner tt`` after the fix. The jitter
figures at tt and ss_cold are from ``signoff sim signoff/busro.toml jitter`` with its
nodeset. The 20 mismatch samples of the osc bench at tt took 1722 s, those of the
levelup bench 20 s a corner, the logic bench 39 s and the flow 413 s.

Where the time went
-------------------

The osc bench runs 27 times in a sign-off run (four corners, three more at 3.3 V and
27 C, 20 mismatch samples), so it carries the largest share. Against the CI of
61e6b81 these changes added to it:

- Every oscillator bench and the model's whole-oscillator runs measure from the 3rd
  rising edge after enable and simulate one period more (doc/failures.rst). The oscillating
  part of the osc run costs about 11 s of CPU a microsecond at tt, and the part with en
  low about 1.5 s a microsecond.
- The redesigned reference and comparators extract to more devices and nets. The osc
  bench at tt took 157.7 s against 128.6 s for commit 8042796 with four runs at once, and
  the trim bench 213.3 s against 181.4 s.
- The jitter bench's operating points take dynamic gmin stepping in each of its
  analyses, and its run at tt went from 64 s at commit 8042796 to 268 s.
- The block rows sample 20 times at each of the four corners instead of at tt alone,
  which adds an estimated 150 s from the single-corner runs of each block.

A CI on two cores runs two simulations at a time instead of four, so its CPU time is
lower, but it was not run for this commit.
