Design failures
===============

Each entry gives what failed, its cause and its fix. Figures are from the schematic, except
where the extracted core is named. Where no run is named, a figure comes from the whole run
``signoff run signoff/busro.toml`` that followed the fix, and the current figures are those
of the README. Block figures come from ``signoff sim benches/checks/checks.toml BENCH
--corner CORNER --samples 0`` with the bench named beside them.

Whole-circuit operating point
  A DC operating point of the whole oscillator at full supply ends in NaN. Cause: the
  reference and bias loops have several solutions with no start-up path in a DC solve.
  Fix: every oscillator bench ramps VDD and VDD_CORE from 0 in 0.2 us with en low.

Time step at the comparator trips
  With method=gear, and with plain trapezoidal steps at reltol=1e-4, ngspice stops with
  "timestep too small" (node vdd) at a comparator trip. A 100 pF decap, rshunt, gmin and
  maxord=2 did not help, and a 1 ns step limit passes at five times the CPU time. A dump
  of every node at the abort (osc bench at tt with the first-cut comparators, 10.55 us) shows no node outside the rails
  near the trip, only comp_l's gain stage (xa, y) mid-transition. The run without trtol=1
  had used 141 s of CPU when it stopped halfway, against 163 s for the whole run with it, so
  the option costs little. Cause not found. Stand-in: trtol=1 in the sign-off options. With
  the repaired core and the extracted layout, the osc bench at tt still stops without it
  (6.39 us, node vdd, ``signoff sim`` with trtol removed from a scratch copy of
  signoff/busro.toml), so it stays.

Leaker node in level_up
  The trim, supply, osc and temp benches stopped with "timestep too small" at ss_hot and
  ss_cold. Cause: the node between the two 0.3u/100u leaker PMOS in each level_up was held
  only by their channels and swung from +2.2 V to -11 V on the 0.2 us supply ramp. Fix: one
  0.3u/60u leaker from VDD to x with no inner node, and 74 fF of MIM from x to VDD, since
  without it gate coupling flipped the latch on a fast ramp (out_h to 2.46 V at ff_cold).
  The trim bench now runs to its end at every corner, and out_h stays below 0.11 V on
  every ramp of the levelup bench at all four corners. Edges are about twice as slow
  (enable delay 103 ns at tt, 166 ns at ss_cold, levelup bench).

Supply current with en low
  The osc bench read 3.44 uA at tt with en low (``signoff sim signoff/busro.toml osc
  --corner tt`` before the fix). Cause: the bench read it from 0.5 to
  0.95 us, while the disabled ladder's tap filters were still charging to VDD through the
  ladder after the 0.2 us supply ramp. A scratch transient of the first-cut blocks with en
  held low and one ammeter per block, not kept in the project, read 0.10 uA after 15 us,
  nearly all of it in the level shifters' leakers. Fix: enable at 3 us and read the off
  current from 2.5 to 2.95 us (0.37 uA at tt, 0.58 uA at ff_cold).

Window of the osc bench
  The osc bench measured from the 5th to the 15th rising edge of clk in 20 us, so the 15th
  edge fell after the end at ss_hot (0.775 MHz). Fix: the windows are sized for the
  lowest clock that the rows allow, 0.75 MHz at the reset code and 0.55 MHz at code 63.
  Every period after the first one after enable is settled to within 0.01 ns, so osc
  measures three periods from the 2nd to the 5th rising edge and ends at 10.5 us, and
  trim, supply and temp measure two periods from the 2nd to the 4th rising edge and stop
  at 6.5 us (8 us at code 63). This also cuts the CPU time of those benches by more than a
  third.

Code choice of the temp bench
  The temp bench chose code 0 at every corner, so drift was measured untrimmed. Cause: the
  trim resistor copy took its bit inverters' supply from the oscillator's VDD, which is
  0 V in the operating point before the supply ramp, so no bypass switch closed and every
  code gave the same current. Fix: the copy has its own steady source. At tt the bench
  chooses code 20, measures 0.996 MHz at 27 C and 0.56 % drift.

Hand copies in the small benches
  loop, refstart and bufloop carried their own copies of the mirror and switch devices,
  and bufloop's switches (10u/0.5u) no longer matched the core's (4u/0.5u). Fix: they
  instantiate core and buffer from circuits/ with tri held at VDD/2, and bufloop takes its
  currents from the real reference at codes 24 and 0.

Step at each turning point
  tri stepped by about 37 mV toward the middle at every turning point (spike_mv 39.3 at
  tt, 56.4 at ff_cold), and each half period ran about 2 % short. Each steering pair sat
  below one shared cascode, so while php and phpb overlapped low (and phn and phnb high)
  the two switches joined tri to dummy through that node, and tri discharged into the
  buffer's node for the length of the overlap. The node's own charge was not the cause:
  scratch runs of the osc bench's deck at tt (copies of a signoff run folder, run by hand
  with ngspice, not kept), one change at a time, gave 39.6 mV with every
  junction on pcd and ncd removed and 56.1 mV with 110 fF added to each. Fix: each pair
  sits at its mirror drain and feeds one cascode on each path, so tri and dummy never
  share a node, and replica switches keep the feed leg and the NMOS diode at the copies'
  drain voltages. That left 5.0 mV at tt and 5.6 mV at ff_cold, a flat top of about
  1.3 ns while the idle path's source node refills from the mirror. Cascode units of
  5u/0.5u (PMOS) and 6u/0.6u (NMOS) instead of 10u/1u and half-size switches bring it to
  3.5 mV at tt and 4.0 mV at ff_cold in the same scratch runs, and to 3.43 mV at tt and
  4.04 mV at ff_cold in the whole run on the extracted core. The integrator shrinks from
  36 to 35.5 um a side, to keep f(0) above 1 MHz at ss_hot without the step's 2 %.

Enable edge inside a 1 us step
  With the extracted core, the refstart bench at tt stopped with "timestep too small" at
  node xfast.en_h, time 12.003 us (``signoff sim signoff/busro.toml refstart --corner tt``).
  The schematic ran through. Cause: the 1 ms run of the slowly ramped chain also carried
  the fast chain, whose enable falls in 10 ns at 12 us, while that run takes steps of up to
  1 us. The few femtofarads that extraction adds around en_h were enough to stop it there.
  Fix: the fast chain's supply and enable are held at 0 V for the 1 ms run.

Results lost between analyses
  The new bufloop bench failed with 'RHS "idx + 1" invalid'. Cause: each ngspice analysis
  opens a new plot, and a vector first made after an analysis is gone after the next one.
  Fix: every result that must survive is made before the first analysis, in the constants
  plot.

Slow comparators
  tau, the delay from a threshold crossing to the reversal of the current at tri, stays over
  the 10 ns budgeted at tt and the 15 ns at ss_hot. Two attempts are recorded. The first
  two-stage comparators took 8.2 ns at tt because the first stage swung to its rail.
  Attempt 1 clamped that swing with cross-coupled preamp loads and narrow strong-inversion
  loads (5.6 and 6.15 ns at tt, 18.5 uA a comparator). Attempt 2 folds only the tri side into
  the gain stage and switches the first buffer stage about 1 V below VDD (4.72 and 5.67 ns
  at tt, 8.94 and 7.60 ns at ss_hot, 10 uA a comparator, comp bench). Half of each delay is
  the preamp's lag and half the swing of the high-impedance output node, and more tail
  current moved the offset more than it gained in speed. With the latch's first phase edge,
  tau is about 11.8 ns at tt and 18.7 ns at ss_hot. The supply row, which tau was budgeted
  for, is met at every corner all the same (1.06 % worst, at ss_hot, with the extracted
  core at commit 6f37b73).

Turning-point window of the model bench
  The first model bench ran 0.41 % long at code 0 at tt (778.6 ns against 775.4 ns on
  the transistors, extracted core, ``signoff sim signoff/busro.toml model --corner tt`` at
  commit 317b33f), while codes 32 and 63 agreed within 0.03 %. A scratch copy of the
  osc_0 run that saved tri showed the ramps within 0.1 % of the model and the time beyond
  each tap about 1 ns shorter than the model's 2 td. Cause: the delay run closed its
  charge balance 120 ns after the crossing, and the source, still forcing tri upward at
  the slope of code 0, had carried it 0.5 V past VH, where the branch currents begin to
  move. Fix: the window closes 50 ns after the crossing and the ramp turns 80 ns after it.
  The worst disagreement at codes 0, 32 and 63 is then 0.08 % (ss_hot, in the CI run of
  commit 899a5d1).

Operating point of the delay run
  With the crossed-trim-bits fault planted in a copy, the delay run at code 24 at ff_cold
  stopped in its operating point with "timestep too small" at node vh, so the faulted
  model bench crashed instead of failing its row. Fix: the model's decks start their
  operating points from nodesets at the ladder's division. The unfaulted figures stayed
  the same to the last printed digit.

Code sweep of the model bench
  Sweeping the 64 codes with 384 separate operating points took 399 s of CPU at tt (a
  scratch run of the first benches/model/dc.sp by hand with ngspice, not kept), and
  most of it went into gmin stepping from a cold start at each point. Fix: one source
  carries the code and behavioural sources turn it into the six gate levels, so each of
  the six DC sweeps starts cold only once. The same scratch run then took 12 s.

Trip of level_up at high VDD
  At ss, -40 C, VDD 3.6 V and VDD_CORE 1.08 V a high input first passed at a core supply
  of 1.058 V, 22 mV under the lowest VDD_CORE, with 389 ns of delay. Cause: the leaker
  XMP4 sees the whole of VDD - VDD_CORE as gate drive at high VDD, and the 0.5u/3u
  pull-downs barely beat it. Fix: pull-downs of 1u/2u, about three times stronger, with
  the leaker, the cross pair and the MIM tie unchanged. The levelup bench now runs one
  instance at the corner's VDD and one at 3.6 V, and row core_trip holds the higher trip
  at or under 0.98 V and the lower at or over 0.6 V over 20 mismatch samples at each
  corner. Over those samples the trip is 0.727 V at the lowest (ss_hot) and 0.930 V at the
  highest (ss_cold at 3.6 V), from ``signoff sim benches/checks/checks.toml levelup
  --corner CORNER --samples 20`` with level_up as committed in a9a5014.

Too few turning points for the spike
  scripts/spike.py skipped four turning points after enable and found exactly two settled
  ones at ss_hot, so one more could not be compared. Cause: the osc bench's window was
  sized for the duty measurement only. Fix: the first top turning point is the only
  unsettled one (10.7 mV against 3.5 to 3.8 mV for all later ones in the osc bench at
  tt, with the wire loads in place and the comparators before their repair), so spike.py skips two and needs at least three; the osc run ends at
  7.5 us, a third of a period after rise 3 at 0.75 MHz.

Time step at the comparator trips, again
  Without trtol=1 the osc bench at tt stops with "timestep too small" at node vdd at
  5.733 us, a comparator trip, and the review found two more such stops on supply ramps
  (D4 in the design review). One change at a time in a scratch copy, on the osc bench at tt
  without trtol=1: removing comp_h's cross pair moved the stop to 4.176 us, removing
  comp_l's ran through, the wire loads on both comparators ran through, and the loads on
  comp_l alone stopped at 3.656 us. Three circuit changes were then run over osc, ramp and
  slowramp at the four corners and at the crossings ff_hot_2v7_bcs and sf, 27 C, 3.3 V.
  With the wire loads alone, osc at ff_cold still stopped (7.24 us). With seven tail units
  and 1.5 times wider output devices, five runs stopped at ff_cold, tt and ff_hot_2v7_bcs.
  With comp_l's cross pair removed as well, six runs stopped. Each of the last two also
  raised the supply current at ff_cold, 3.3 V and 27 C to 82.5 and 85.7 uA, over the
  80 uA stretch row. method=gear without trtol=1 ran 15 of the 16 transients through and
  stopped the ramp bench at ff_cold at 13.13 us. Every stop names node vdd. Cause not
  found. A 100 pF capacitor on VDD after the bench's 1 Ohm source resistor ran that last
  case through in one scratch run, which points at the benches' supply node, but it was
  not run at the other corners. Stand-in: trtol=1 stays in the sign-off options, and the
  comparators keep their devices with the wire loads. With it, the ramp bench at
  ff_hot_2v7_bcs, where the review saw a stop, runs through (and did so without trtol=1
  too, 1.1786 MHz, before the wire loads), and the new slowramp bench runs at every
  corner. It stands in signoff/pending as comparator_trips.

Time step at the comparator trips, with supply decoupling
  The scratch run with 100 pF on VDD led to a test of decoupling on the chip: 20.2 pF of
  cap_cmim (four 58u squares) from VDD to VSS in circuits/busro.sp, without trtol=1, on
  commit dfdd11b. The osc, ramp, slowramp, trim, supply, temp and model benches then ran
  through at tt, ss_hot and ss_cold, and the osc bench at tt took 40.8 s of CPU against
  71.2 s with trtol=1 (``make bench-times`` in scratch copies). All seven stopped at ff_cold
  with "timestep too small" at node vdd, the osc bench at 4.322 us with a step of
  6.25e-21 s. A dump of every node at that stop shows comp_h at its top trip (tri at 2.708 V
  against vh at 2.703 V) with a, y and xa moving by 0.4 to 0.8 V over the last five steps,
  which were still at the 5 ns limit 10 ns before the stop. On that one run, started by hand
  from its deck, trtol=3, xmu=0.45, a 2 ns step limit and comp_h without its cross pair each
  ran through with the decoupling, and xmu=0.45 or comp_h without its cross pair did not
  without it. The decoupling with comp_h's cross pair removed was then run over the seven
  benches at the four corners without trtol=1: 15 of the 28 runs and 7 of the 20 mismatch
  samples of the osc bench stopped, at every corner, each at node vdd with a step of
  6.25e-21 s, and the supply row missed at ss_hot (1.587 %). With a 20 ns step limit as
  well, 22 runs and 12 samples stopped. At a step of 6.25e-21 s the capacitors pin every
  node, so the stop cannot come from the node's own time constant. It points at a device
  evaluation that fails close to a trip, which the shorter steps of trtol=1 keep away from.
  method=gear without trtol=1 ran the osc bench at ff_cold through with the decoupling,
  but took 118.8 s of CPU against 110.2 s with trapezoidal steps and trtol=1, though on a
  machine with more runs beside it, so it saves little if anything. Neither circuit change went in, because the decoupling alone does not remove
  the stops and takes 13,500 um2, and comp_h needs its cross pair for the supply row.
  trtol=1 stays in the sign-off options, and comparator_trips stays in signoff/pending.

Start-up plot after the shorter osc run
  ``make plots`` stopped with "tri.txt covers 0.00 to 7.50 us, short of enable 3.00 us - 0.5
  to + 5.0 us" on the CI run of b97b09c. Cause: the osc run was cut to end at 7.5 us, 4.5 us
  after the enable, and scripts/plot_datasheet.py still drew 5 us after it. Fix: the
  start-up plot ends 4.5 us after the enable, and its test follows.

Flow under make's job flags
  ``make bench-times`` at commit dfdd11b stopped its flow run with "No rule to make target
  2_1_floorplan.sdc". Cause: flow/run.sh ran ORFS's make with the -k and job-server flags
  of the calling make -j, so the floorplan steps ran out of order. Fix: flow/run.sh clears
  MAKEFLAGS, MFLAGS and MAKELEVEL before it starts ORFS. ``make -j2 build/times/flow_none``
  then ran the flow through with the same slacks.

Silent accuracy miss of busro_cal
  With the ss_hot table scaled so that f(0) is 0.988 MHz, the search ended at code 0 with
  done 1 and fail 0 at -1.2 %, and where fail did rise, trim went back to code 24, 25 %
  below the target. Cause: fail was raised only when the kept code was more than one
  measured step off, and every fail restored the reset code. Fix: fail whenever 16 N of the
  kept code is more than 140 from 15625, keep that code, and restore code 24 only on a
  reference timeout. The fsm bench runs tables scaled to f(0) = 0.988 and 0.9905 MHz and
  to f(63) = 1.012 MHz at every corner with the reference phase swept in eight steps.

Windows corrupted by en and by clk_ref glitches
  en low for 4 us inside a window stopped clk_core, the window lost its edges and the run
  ended at code 24 with fail; shorter pulses could keep the wrong neighbour silently.
  Cause: busro_cal runs on the clock that en stops, so it could not see en. Fix: en sets a
  flag asynchronously, read through a synchroniser and cleared when a window opens; a
  window in which it was set, or whose reference periods differ by more than one
  clk_core cycle, is measured again, and three rejected windows in a row end the run with
  fail and the best code. Without the flag 11 of the en cases fail, and without the period
  check the four glitch cases do (``make fsm`` on copies with either check removed).

Too strict an expectation after a window measured again
  With level_up's en delays of the strengthened shifter (34 ns rising, 373 ns falling at
  tt) in the model, the fsm case with en low for 2 us in window 8 at tt ended at code 22,
  and the bench expected 21, the code of the undisturbed run. Cause: the window measured
  again starts at another reference phase, so its count can round the other way, and 21
  and 22 lie within two counts of the same distance from 1 MHz at tt. Fix: the bench also
  accepts the neighbour of the undisturbed code when it is within two counts (0.2 %) of
  the same distance; the case stays in.

Model decks without the routes between blocks
  After the wire loads went in, the model bench's period error rose from 0.05 % to 0.60 %
  at tt (``signoff sim signoff/busro.toml model`` at commit 0f3cf0b). Cause: the capacitance and delay decks
  assemble the blocks themselves and lacked the 10 fF routes of circuits/busro.sp, among
  them the one on tri, about 0.5 % of its capacitance. Fix: both decks carry the same
  routes. The error is then 0.049 % at tt, 0.084 % at ss_hot, 0.060 % at ss_cold and 0.063 %
  at ff_cold (``signoff sim signoff/busro.toml model`` at each corner, commit 9939159).

Branch currents from a transient operating point
  Over 100 mismatch samples of the branch bench at tt (extracted core), 14 met a singular
  matrix at trim_res's inner nodes or a failed gmin stepping, and in 9 of them ngspice fell
  back to a transient operating point, which gave a duty of up to 57.4 %. Cause: the
  reference loop's zero-current state is also a solution, and from a start at 0 V the
  solver needs gmin stepping, which fails in some samples within the default 100
  iterations a step. Fix: a nodeset near the running reference and bias lines, 1000
  iterations a step, and ``optran 1 1 1 0 1n 0`` in the .control section, so that a point
  that does not solve aborts the run instead of giving a figure. With the nodeset alone,
  3 of 100 samples failed and were reported as failed runs. With all three, every sample
  solved (``make branch-mismatch`` at commit 8ffb6f8, duty 49.156 to 50.760 %).

Ladder span under mismatch
  The first drawn ladder, four rhigh segments of w=1u l=169u interleaved ABCDDCBA, gave a
  span (vh - vl)/VDD of 49.881 to 50.142 % over 20 mismatch samples at tt, against 49.9 to
  50.1 %, and the schematic the same. Cause: the kit's rhigh mismatch gives a 1 um wide
  segment of that length about 0.43 % of sigma. Fix: w=4u l=720u, drawn as 32 strips of
  90 um interleaved ABCDDCBA four times, which gives 49.959 to 50.041 % at tt and 49.950 to
  50.047 % at the other three corners (``signoff sim signoff/busro_ladder.toml ladder_span
  --corner CORNER --samples 20``). The wider resistors add about 1.1 pF of body
  capacitance along the ladder, and vmid settles within 0.1 % about 1.95 us after enable
  instead of 1.10 us.

Comparator offsets under mismatch
  The first drawn comp_h and comp_l missed their offset rows over 20 mismatch samples at
  tt: comp_h -8.1 to 17.9 mV (sigma 5.9 mV) and comp_l -18.9 to 14.7 mV (sigma 10.2 mV),
  against 10 mV (CI run of 61e6b81). Cause: comp_h's 6u/1u pair gave 4 mV of sigma as a
  pair, and in both comparators the small diode loads, cross pairs and gain-stage mirrors
  added as much again, because the pairs ran in strong inversion and the loads' mismatch
  reached the input multiplied by gm_load/gm_in. comp_h's output mirror also rested on a
  width ratio that moved with the corner, so its nominal offset was 4.35 mV at ss_hot.
  Fix: pairs near weak inversion (comp_h 18u/1u, comp_l 28u/0.6u), loads of more area at a
  low gm/ID (comp_l's in series halves), the gain-stage mirrors built from copies of their
  diode's unit, and pairs and loads drawn common-centroid with dummies. The comparators
  now give -6.70 to 6.90 mV and -5.90 to 4.90 mV over 20 samples at each of the four
  corners (CI run of 7921c09), and 3.1 to 3.2 mV and 2.5 to 2.6 mV of sigma at each
  corner in ``signoff sim signoff/busro_comp_h.toml comp_h_offset --corner CORNER
  --samples 20`` (and comp_l alike). Ten sizings of comp_h were run on the schematic on the way, among them a 24u
  pair with unit mirrors (3.6 mV sigma, td_h 5.65 ns) and narrower loads (3.0 to 3.5 mV),
  and eleven of comp_l, among them longer loads alone (3.3 mV, but td_l 9.89 ns at tt).

Kickback of the wider comparator pairs
  With the wider pairs the turnover spike grew from 3.49 to 5.53 mV at tt and from 3.96 to
  6.28 mV at ff_cold, over the stretch row's 5 mV, and td_h at code 24 from 5.98 to
  7.98 ns at tt (comp bench). Cause: the overlap and drain capacitance of the tri-side
  device. When the preamp node a swings at a trip, its gate-drain capacitance pulls
  charge from tri, about 0.16 mV of spike for every um2 of each comp_h pair device at
  L = 1 um, and the same capacitance on a and b slows the preamp. Attempts: a 13u comp_h
  pair (4.62 mV, but 4.05 mV of offset sigma), a 9u/2u pair (5.22 mV, 4.26 mV sigma),
  neutralizing capacitors from tri to b and vh to a (5.66 against 6.99 mV on the
  schematic, td_h 7.60 ns), and a 24u comp_l pair (3.80 mV at tt and 4.76 mV at ff_cold
  at the bottom turning point, with more offset and 80.0 uA at ff_cold, 3.3 V and 27 C).
  Not fixed: the offset rows come first, and a cascode on the pair has about 0.4 V of
  room between tail and load at ss_cold. The spike stands in signoff/pending.

Frequency after the comparators grew
  With both comparators' wider pairs on tri, the osc bench read 0.942 MHz at tt at the
  reset code instead of 0.960 MHz, and f(0) at ss_hot fell to 1.012 MHz, under the
  design check's 1.02 MHz (trim bench at ss_hot in a scratch run). Cause: about 40 fF of
  gate and overlap capacitance added to tri, 2 % of it, with 2 ns more of td_h. Fix: the
  integrator shrinks from 35.5 to 35.1 um a side, which gives 0.962 MHz at tt and f(0) of
  1.034 MHz at ss_hot.

Reference offset under mismatch
  The first drawn reference gave V(rtop) - vmid of -9.0 to 9.3 mV over 20 mismatch
  samples at tt, against 2 mV (CI run of 61e6b81). Cause: the 2.5u/2u load mirror ran at
  a higher gm/ID than the 3u/15u pair, which sat in strong inversion, so the mirror's
  threshold mismatch reached the input multiplied by about 1.4. Fix: a 60u/6u pair at a
  gm/ID near 25 (360 um2 a device), a 7u/5.6u mirror at MP0's current density, so that pg
  still sits where MP0 needs it, and the compensation resized for the pair's gate
  capacitance on rtop and its higher gm (cap_cmim 24.7 um, rppd Rz 230 um). The offset is
  now -1.21 to 1.23 mV over 20 samples at each of the four corners (CI run of 7921c09),
  with 0.61 to 0.68 mV of sigma at each corner in ``signoff sim
  signoff/busro_reference.toml ref_offset --corner CORNER --samples 20``, and the loop's
  phase margin at least 61.0 degrees (ff_cold, code 0). The first sizings of this kind (a
  100u/8u or 160u/5u pair with a 10u/8u or larger mirror) left -1.8 to 26 degrees at
  ff_cold, because the pair's gm raised the crossover and the mirror's gate pole formed a
  doublet. A tail of I/16 with a larger Miller capacitor held the margin but slowed the
  start so far that the osc bench read 0.815 MHz at tt, and slew-boost legs and
  precharge switches on the Miller capacitor overshot or chattered.

Tail units of the reference drawn apart from the schematic
  The extracted reference gave 54.9 degrees of phase margin at ff_cold, under the loop_pm
  row's 55, while its schematic gave 65.6. Cause: the schematic held the tail and the
  start-up sink as single 4u/1u devices, and the layout draws each as two 2u/1u units,
  which carry about a fifth more at this length. The weak-inversion pair's gm follows the
  tail, so the crossover rose. Fix: the schematic lists the two units as drawn, and the
  tail bias copy is 2.2u instead of 2.5u, which sets the tail to I/9.

Periods measured while the taps and the reference settle
  The osc, trim, supply and temp benches and the model's transistor runs measured the
  period from the 2nd to the 3rd rising edge after enable. With the wider ladder and the
  slower-slewing reference, that period is still 0.29 % off at tt, -0.47 % at ss_hot,
  0.53 % at ss_cold and 0.47 % at ff_cold, and its duty 50.21, 49.79, 50.41 and 50.34 %,
  against a settled duty of 50.02 to 50.04 %. The period from the 3rd rising edge is
  within 0.03 % of the 12th at every corner (scratch runs of the osc deck to 20 us, not
  kept). At ss_cold the 2nd top turning point also bent by 12.5 mV while vh was still
  falling, which the spike measurement read as a spike. Fix: every one of these benches
  measures from the 3rd to the 4th rising edge and runs one period longer (osc to 12 us,
  trim to 6.2 us and 7.8 us at code 63, supply to 6.2 us, temp to 6.2 us at code 24 and
  5.4 us near 1 MHz), and the spike measurement skips four turning points.

Trim bench stop with both new comparators
  The trim bench at ss_hot stopped with "timestep too small" at node vdd at 4.97 us, in
  the code-0 run, at a comp_l trip, with both redesigned comparators in place and the
  earlier windows (``signoff sim signoff/busro.toml trim --corner ss_hot`` before the
  window change). Each comparator alone ran through, and so did the same deck with gear
  steps, with a 10 ns step limit, without KLU, or with comp_l's schematic instead of its
  extraction. After the window change the bench runs through at every corner. The stop is
  another case of comparator_trips in signoff/pending.

Transient operating point in the jitter bench
  With the redesigned reference and comparators, the jitter bench's first operating point
  at tt met a singular matrix in trim_res's extracted units, gmin and source stepping
  failed, and ngspice fell back to a transient operating point without a word in any
  figure (``make bench-times`` on the working tree of c4395f6). Cause: the bench started
  from 0 V without the nodeset that the other DC benches carry. Fix: the reference nodeset,
  1000 iterations a step and ``optran 1 1 1 0 1n 0``, so that a point that does not solve
  aborts the run. The figures stayed the same (246.97 ps at tt), and the trip sweeps take
  100 uV steps instead of 50 uV with the same result.

Slow transients with the extracted blocks
Slow transients with the extracted blocks
  With ladder, trim_res and the core extracted, the osc bench at tt took 57 s of CPU
  against 31 s with those blocks as schematics. Cause: trim_res's extraction joins its
  160 nets with 673 coupling capacitors, 407 of them under 0.1 fF, and the default sparse
  solver slows down on the denser matrix. Lumping the small ones to VSS in a scratch copy
  gave 35 s with the same figures, and KLU on the unchanged extraction 30 s. Fix: the
  transient benches, the model's block runs and bufloop solve with KLU. KLU alone failed
  the operating point of the model's delay run at ff_cold (a singular matrix at a noise
  node of the latch's PMOS, then gmin and source stepping), which the default solver finds
  with gmin stepping in 160 s. With the branch bench's nodeset on the reference and bias
  lines and 1000 iterations a step, KLU finds it in 20 s with the same delay. The model
  bench then took 193 to 212 s of CPU a corner with the same figures, against 295 s at tt
  and 861 s at ff_cold with the default solver in its block runs. jitter keeps the default
  solver, because KLU breaks .noise.

En-low current read while the taps charge
  With the wider ladder, the osc bench's supply current with en low, read from 2.5 to
  2.95 us, rose to 0.59 to 0.95 uA over the corners (1.09 uA at ss_hot held at 3.3 V and
  27 C, CI run of 8ffb6f8). Cause: the ladder's tap filters and the resistors' body
  capacitance, about 1.2 pF more than before, still charged to VDD through the disabled
  ladder. A scratch copy of the deck at tt with en held low read 0.85, 0.37 and 0.34 uA at
  2.5, 5.5 and 7.5 us. Fix: enable at 6 us and the off current read from 5.5 to 5.95 us,
  with the run 3 us longer. The off current then reads 0.13 to 0.58 uA over the corners.
  The figures measured from the enable edge moved a little with the taps' start from VDD,
  at tt the duty from 50.068 to 50.073 %, the first period from 1.719 to 1.706 us and the
  spike from 3.47 to 3.49 mV (``signoff sim signoff/busro.toml osc`` at each corner,
  commit 61e6b81).

Substrate tie of trim_res's switches
  The latch-up rule LU.b asks that every part of N+ Activ outside NWell lie within 20 um
  of a substrate tie. In trim_res the top 2.9 um of each of the six bypass switches lay
  farther away, because the block's only tie was its ring, whose bottom side is 23 um from
  the switches' tops. The kit's KLayout deck, which the sign-off's DRC runs, passes such a
  layout: it flags only an N+ Activ shape that the 20 um reach of a tie does not touch at
  all. Fix: a contacted pSD tie strip between the switch row and the inverter row, joined
  to the inverters' VSS straps, 11 um from the switches' tops. LVS still matches 90 devices,
  and the wiring goes from 338.2 to 339.1 fF (``signoff run signoff/busro_trim_res.toml``).
