CPU times
=========

User CPU time of each sign-off bench at every corner, from
``/usr/bin/time signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1`` at commit d0128c8,
with the core simulated from its extracted layout. The 40 runs went eight at a time on the
8 cores, so each figure is somewhat above that of a run alone. The osc bench runs twice at
each corner, once at the corner and once for the rows held at 3.3 V and 27 C, and its
figure covers both. branch is the bench of signoff/busro_core.toml, every other bench is
in signoff/busro.toml.

========= ====== ====== ======= ======= =========== ========================================
bench     tt     ss_hot ss_cold ff_cold slowest     what one run simulates
========= ====== ====== ======= ======= =========== ========================================
supply    357 s  214 s  474 s   640 s   ff_cold     four transients of 6.5 us
trim      206 s  158 s  348 s   472 s   ff_cold     transients of 6.5, 6.5 and 8 us
temp      403 s  358 s  336 s   390 s   tt          64 operating points, four transients of 6.5 us
ramp      189 s  137 s  334 s   381 s   ff_cold     one 20 us transient from a supply ramp
osc       163 s  142 s  219 s   307 s   ff_cold     two runs of one 10.5 us transient
bufloop   121 s  116 s  125 s   122 s   ss_cold     four AC sweeps and a 5 us transient
refstart  52 s   40 s   57 s    45 s    ss_cold     transients of 24 us and 1.02 ms
jitter    31 s   25 s   36 s    29 s    ss_cold     noise analyses at held operating points
loop      9 s    7 s    6 s     13 s    ff_cold     two AC sweeps
branch    8 s    8 s    9 s     8 s     ss_cold     six operating points
========= ====== ====== ======= ======= =========== ========================================

The 40 runs took 7093 s of CPU in all. The slowest single run is supply at ff_cold
(640 s), which bounds a whole sign-off run from below, and the 20 mismatch samples of the
osc bench at tt add about 20 times half of its tt figure. The whole ``signoff run
signoff/busro.toml`` and the whole CI are timed in the README.

Since then the osc, trim, supply and temp benches measure one settled period instead of
two or three, with their runs cut to match, and the bufloop transient has a step limit of
1 ns instead of the 0.2 ns that followed its print step. These runs were timed again one
at a time with ``/usr/bin/time signoff sim ...`` at commit f38928a (bufloop at 899a5d1),
while other simulations shared the machine:

========= ======= ======= ==============================
bench     corner  before  after
========= ======= ======= ==============================
osc       tt      163 s   141 s
osc       ss_hot  142 s   110 s
trim      ss_hot  158 s   131 s
supply    ss_hot  214 s   172 s
temp      ss_hot  358 s   253 s
bufloop   tt      121 s   24 s
========= ======= ======= ==============================

The benches of the model and the logic were timed the same way. The model bench starts
up to six ngspice runs at once (branch currents, capacitance, three delay runs and four
whole-oscillator runs), so its wall time is shorter than its CPU time.

========= ======= ========= ========= =========================================
bench     corner  user CPU  wall      at commit
========= ======= ========= ========= =========================================
model     tt      296 s     122 s     317b33f, alone on the machine
model     ss_hot  282 s     122 s     317b33f, beside one other model run
model     ss_cold 440 s     197 s     317b33f, beside one other model run
model     ff_cold 536 s     202 s     317b33f, beside one other model run
model     tt      367 s     234 s     872e8c3, four corners at once
model     ss_hot  358 s     234 s     872e8c3, four corners at once
model     ss_cold 572 s     272 s     872e8c3, four corners at once
model     ff_cold 572 s     277 s     872e8c3, four corners at once
fsm       none    20 s      20 s      f032fda
flow      none    497 s     276 s     899a5d1, eight threads
========= ======= ========= ========= =========================================

In the CI run of commit 899a5d1 on a clean clone (eight sign-off jobs, one configuration
after the other), the spec check of signoff/busro.toml took 1489 s and its faults 333 s,
and the whole CI 1875 s. The model benches of the four corners started first, beside the
ramp bench, and their own parallel runs slowed the benches around them (ramp at ff_cold
took 661 s against 397 s before). The flow, whose rows come last, started at 1252 s and
ended the spec check 187 s after every other bench. The planted fault of the model ran
its four corners two at a time, 152 s and 180 s.

The second CI run, of commit c6b7a68, ran both configurations and the tests side by side
with twelve sign-off jobs. The spec check took 1489 s again, the faults 262 s with the
four corners of the model fault at once, and the whole CI 1781 s. The flow started at
1243 s and again ended the spec check 186 s after every other bench. Since then the ramp
bench measures one settled period from 10 us and stops at 13.5 us instead of 20 us (94.6 s
instead of 152 s at ss_hot), the model bench's whole-oscillator runs stop 1.0 us plus 2.85
estimated periods after the start, and CI runs twenty-four sign-off jobs, so that the flow
starts while the simulations still run.

Three more CI runs on clean clones gave the same figures to the last printed digit:
1649 s at commit a9e853c (spec 1358 s, faults 263 s) and 1790 s at 8c6a33e (spec 1498 s,
faults 265 s), both with twenty-four jobs, and 1787 s at 347bbfa (spec 1487 s, faults
269 s), with every run started at once. In the last one the flow no longer ran on alone,
and the supply bench at ff_cold ended the spec check. The spec check is therefore bound
by the total CPU time of its runs on the 8 cores, and the spread of about 140 s between
runs of the same work is the machine's.

CPU budget of CI
----------------

The whole CI must stay within 100 CPU-minutes (user plus system time of ``.ci/run`` on a
clean clone), because a later machine may have only two cores and CI has 120 minutes.
At commit 9939159, ``.ci/run`` started the spec check of signoff/busro.toml with one
sign-off job for each core that ``nproc`` reports, and the drawn core's configuration and
the tests one after the other beside it. With 72 jobs at once on two cores, the runs had
hit signoff's 30-minute time-out.

Before the changes below, the landed CI at a2a72ad took 6862 s of user and 31 s of
system time on a clean clone of 8 cores (115 CPU-minutes, 16 min 54 s). The changes
that bear on the time are:

- The planted fault trim_bits_crossed is caught by row main on the ramp bench at ss_hot
  (0.676 MHz against at least 0.75) instead of row calibrated, so the fault reruns the
  ramp bench at four corners instead of the whole model bench (about 66 s against 270 to
  570 s of CPU a corner).
- The osc bench stops at 7.5 us instead of 8.2 us, now that spike.py needs three settled
  turning points after only the first two.
- The estimated wire loads, the slowramp bench (four corners) and the levelup bench
  (20 mismatch samples at four corners, about 2 s a run) add to it.
- trtol=1 stays (doc/failures.rst). Without it the trim bench at ss_hot took 69.6 s
  of CPU against 104.0 s with it, with the same figures to 0.02 %, but the osc bench at
  tt stops without it. A 20 ns step limit instead of 5 ns gave the trim bench at ss_hot
  the same figures to the last printed digit, so the step is set by trtol=1 and not by
  the limit, and the limit stays.

The whole CI of commit 9939159 on a clean clone limited to two cores (``taskset -c 0,1
/usr/bin/time -v bash .ci/run``, CI=true, an empty HOME, nothing else running on the
machine) passed in 1 h 12 min 36 s with 8222 s of user and 38 s of system time, 138
CPU-minutes. The limit of 100 CPU-minutes is not met, and the row ci_cpu stands in
signoff/pending. The spec check of signoff/busro.toml took 3887 s and its faults 438 s of
wall time on the two cores.

Single runs timed while the work was done, with /usr/bin/time around ``signoff sim``:

========= ======= ========= ========= =============================================
bench     corner  user CPU  wall      run
========= ======= ========= ========= =============================================
model     tt      340 s     212 s     0f3cf0b with the routes, four corners at once
model     ss_hot  329 s     210 s     same
model     ss_cold 520 s     256 s     same
model     ff_cold 495 s     252 s     same
trim      ss_hot  104 s     104 s     a9a5014's loads, trtol=1, beside one other run
trim      ss_hot  70 s      70 s      the same without trtol=1
ramp      ss_hot  66 s      66 s      with the crossed-trim fault planted
ramp      ff_hot_2v7_bcs  127 s  127 s  9939159, on a core of its own beside CI
osc       tt      96 s      96 s      both runs at tt, wire loads, 8.2 us window
levelup   tt      2 s                 the row bench, one sample
========= ======= ========= ========= =============================================

The model bench is the largest single item, 28 CPU-minutes over its four corners, and the
osc bench the next, with 28 runs of about 50 s. ``make bench-times`` runs every bench at
every corner one core each and prints their times, but it was not run for this revision.

Where the time went
-------------------

``make bench-times TIMES_JOBS=4`` at commit dfdd11b (the design of 9939159) ran every
sign-off bench at every corner, one core each, while four more runs of a scratch copy
shared the 8 cores. User CPU time in seconds:

========= ====== ====== ======= ======= =========================================
bench     tt     ss_hot ss_cold ff_cold what one run simulates
========= ====== ====== ======= ======= =========================================
model     187    178    315     353     block runs, four whole-oscillator runs
temp      179    188    228     237     64 operating points, four transients
supply    106    86     238     314     four transients
trim      89     68     155     216     three transients and the range
ramp      68     53     123     164     one transient from a 5 us supply ramp
slowramp  69     56     106     155     one transient from a 12 us supply ramp
osc       71     59     90      110     one run at tt, two at the other corners
refstart  29     22     29      26      transients of 24 us and 1.02 ms
bufloop   22     22     23      25      four AC sweeps and a 5 us transient
jitter    11     11     13      13      noise analyses at held operating points
loop      5      4      5       5       two AC sweeps
levelup   1.5    1.4    1.4     1.4     two supply sweeps of level_up
========= ====== ====== ======= ======= =========================================

The 20 mismatch samples of the osc bench at tt took 687 s, those of the levelup bench 15
to 19 s a corner, and the fsm bench 26 s. The whole ``signoff run -j 8
signoff/busro.toml`` of the same commit, alone on the 8 cores, took 5098 s of user and 33 s
of system time (85.5 CPU-minutes) in 15 min 41 s, against the 138 CPU-minutes of the whole
CI of 9939159 on two cores. Three things made up the difference:

- Runs beyond the cores cost CPU time. Two copies of a scratch osc deck at ff_cold on one core
  took 58.3 s of user time each, against 50.8 s for one copy alone on a core. On two cores
  the CI ran two sign-off jobs, the drawn core's configuration and the tests beside them,
  and the model bench started six simulations of its own.
- The flow took 609 s of user and 21 s of system time with eight threads, but 286 s and
  18 s with one, with the same slacks. Global placement alone spent 331 s of CPU on eight
  threads and 4 s on one.
- Every transient ran at a step limit of 5 ns, which sets the step on the triangle's
  ramps. At tt the osc run took 4292 steps, 791 of them before the enable, and a 20 ns
  limit cut that to 3437 with the same figures.

Changes against the CPU budget
------------------------------

- The transient benches (osc, ramp, slowramp, trim, supply, temp and the model's
  whole-oscillator runs) have a step limit of 20 ns instead of 5 ns. trtol=1 still sets the
  step at the turning points. The osc, ramp, slowramp and trim benches at all four corners
  gave the same figures to the printed digits with either limit, except two of the osc
  bench. The en-low supply current moved by up to 4 % (0.3748 to 0.3607 uA at tt) and
  holds no row. The spike of the stretch row fell by 0.04 to 0.12 mV (3.733 to 3.689 mV at
  tt, 2.902 to 2.808 mV at ss_hot, 4.371 to 4.334 mV at ff_cold at 3.3 V and 27 C), because
  scripts/spike.py fits the ramps beside each turning point on fewer points. User CPU time with the 20 ns limit, against the table above: osc 55, 43, 70 and
  96 s, ramp 54, 40, 92 and 139 s, slowramp 53, 33, 89 and 124 s (tt, ss_hot, ss_cold,
  ff_cold), trim 87 and 65 s at tt and ss_hot.
- The model bench runs its simulations one at a time.
- The flow runs on one thread.
- .ci/run signs off each configuration with one job for each core, one configuration
  after the other, and then runs the tests, so nothing runs beside the sign-off jobs.

The first three were timed on scratch copies of dfdd11b and b97b09c: the model bench at tt
took 173 s of user time on its own with one simulation at a time (187 s with six).

The whole CI of commit b97b09c on a clean clone limited to two cores (``taskset -c 0,1
/usr/bin/time -v bash .ci/run``, CI=true, an empty HOME, nothing else running on the
machine) passed in 47 min 36 s with 5335 s of user and 39 s of system time, 89.6
CPU-minutes, within the budget of 100. The spec check of signoff/busro.toml took 2472 s
and its faults 343 s of wall time, against 3887 s and 438 s in the CI run of 9939159. No
row, corner, mismatch sample or planted fault was removed, no limit was changed, and no
run.log of the CI run holds "timestep too small".

The same CI on a clean clone of d11bc89, which changes only docs, the pending list and the
window of the start-up plot, passed in 52 min 17 s with 5930 s of user and 38 s of system
time, 99.5 CPU-minutes, and gave the same figures to the printed digits. The spec check
took 2796 s and its faults 298 s. The two runs did the same work, so the machine alone
moved the CPU time by 11 %. Both are within the budget, but the second by only half a
minute, so the next configuration must be paid for by a further cut. The largest items
left are the supply, temp and trim benches at ss_cold and ff_cold and the 28 runs of the
osc bench (the table above). In the model bench, now one simulation at a time, the
whole-oscillator runs took 657 s over the four corners in the CI run of d11bc89 and the
delay runs 246 s, going by their files' times.

Drawn blocks and KLU
--------------------

With ladder, trim_res, reference, comp_h, comp_l and buffer drawn beside the core, every
bench of signoff/busro.toml simulates seven extracted blocks. Their extractions bring
coupling capacitors between many nets (trim_res alone 673, 407 of them below 0.1 fF),
and the default sparse solver slows down on the denser matrix. Single runs of the osc
deck at tt, taken from one sign-off run folder and run alone with ``ngspice -b``:

===================================================== ========== ===========
netlist                                               default    KLU
===================================================== ========== ===========
every block a schematic except the core               31.5 s     28.4 s
core, ladder and trim_res extracted                   57.3 s     30.5 s
the same, coupling under 0.1 fF lumped to VSS         35.4 s     28.2 s
===================================================== ========== ===========

The figures agreed to six digits in every case. The transient benches, the model
bench's runs and bufloop now solve with KLU (doc/failures.rst has the operating point
that needed a nodeset). With the default solver in its block runs, the model bench took
295 s of CPU at tt and 861 s at ff_cold (four at once on the 8 cores), and with KLU 193
to 212 s a corner. bufloop at tt took 37 s, and 22 s with KLU. jitter keeps the default
solver and took 37 s at tt alone.

A whole ``signoff run -j 8`` of every configuration on the working tree before commit
8ffb6f8 (KLU in the transient decks and in the model's delay and capacitance runs without
the nodeset, the model's DC runs and bufloop on the default solver, and the model at
ff_cold stopped by the failed operating point) took 5841 s of user and 49 s of system
time in 16 min 40 s on the 8 cores, eight simulations at a time. Runs alone on a core
took a third to half of what the same runs took there (bufloop at tt 37 s against 117 s a
corner), so that figure says little about the two-core CI below.

The six new configurations cost little: DRC, LVS and extraction take seconds for each
block, and each row runs one operating point or one short DC sweep, nominal at the four
corners and over 20 mismatch samples at tt (0.8 to 1.5 s a run). The planted faults of
trim_res and reference moved from rows of signoff/busro.toml to LVS of the blocks' own
configurations, so the crossed-trim fault no longer reruns the ramp bench at four corners.
The bufloop transient stops at 3 us instead of 5 us and reads its edge excursion over one
phase period from 2 us.

The whole CI of commit 8ffb6f8 on a clean clone limited to two cores (``taskset -c 0,1
/usr/bin/time -v bash .ci/run``, CI=true, an empty HOME, nothing else running on the
machine) passed in 42 min 21 s with 4938 s of user and 49 s of system time, 83.1
CPU-minutes, within the budget of 100. It ran eight configurations instead of two. The
spec check of signoff/busro.toml took 2358 s of wall time and its one fault 21 s, against
2472 s and 343 s in the CI run of b97b09c. The seven block configurations took 8 to 30 s
of spec check each, and their DRC, LVS and extraction a few seconds more. No run.log of
the CI run holds "timestep too small", and none falls back to a transient operating
point.

The osc bench then moved its enable from 3 us to 6 us, so that the en-low current is read
after the wider ladder's taps have charged, and its runs grew by 3 us. The whole CI of
commit 61e6b81 on a clean clone limited to two cores, run the same way, passed in 40 min
44 s with 4761 s of user and 45 s of system time, 80.1 CPU-minutes. The spec check of
signoff/busro.toml took 2284 s and its fault 22 s. The two runs differ by about as much
as the machine's own spread, so the longer osc runs did not show. Again no run.log holds
"timestep too small" or falls back to a transient operating point.
