CPU times
=========

User CPU time of each sign-off bench at tt, from
``signoff sim signoff/busro.toml BENCH --corner tt --samples 0``. The nine benches ran side by
side on the 8 cores, so each figure is somewhat above that of a run alone (the osc bench took
163 s a run alone with its earlier 21 us window). The osc bench runs twice at tt, once for the
corner and once for the rows held at 3.3 V and 27 C, and its figure covers both.

========= ============ ==========================================================
bench     CPU at tt    what one run simulates
========= ============ ==========================================================
temp      568 s        64 operating points and four transients of 10 us
supply    431 s        four transients of 10 us
osc       413 s        two runs of one 16.5 us transient
trim      346 s        transients of 10, 10 and 12 us
ramp      222 s        one 20 us transient from a supply ramp
bufloop   83 s         four AC sweeps and a 5 us transient
refstart  62 s         transients of 24 us and 1.02 ms of the reference chain
jitter    24 s         noise analyses at held operating points
loop      7 s          two AC sweeps
========= ============ ==========================================================

The slowest bench is temp, so the temp run at the slowest corner sets the length of a whole
sign-off run. The whole ``signoff run signoff/busro.toml`` with these benches, the 20
mismatch samples and the runs at 3.3 V and 27 C is timed in the README.
