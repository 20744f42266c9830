# Busro

Busro is a self-calibrating 1 MHz current-mode relaxation oscillator with its own
current reference, trimmed to 1 % at start-up, which clocks the always-on domain of a
microcontroller in IHP SG13G2 (VDD 2.7 to 3.6 V on sg13_hv MOS, -40 to 105 C). A
complementary dummy switch pair on each current branch keeps the mirrors' drains
still while the steering switches change over.

```
 VDD --+-- ladder (VH, VMID, VL)
       +-- reference (OTA, rtop) -- trim_res (R(code), 6 bits via level_up)
       +-- bias (pg, pcas, ncas, nbias, pbias)
       +-- core (charge / discharge C on tri, dummy branch) -- buffer (dummy at VMID)
       +-- comp_h (tri > VH) --+
       +-- comp_l (tri < VL) --+-- latch (php, phpb, phn, phnb, clk_i)
                                   +-- driver -> clk (1 pF)
                                   +-- level_down -> clk_core (VDD_CORE)
```

## Results

The figures below come from the whole sign-off run in `.ci/run` on a clean clone of
commit bc4741c, limited to four cores: SIGNOFF PASS for signoff/busro.toml (25 of 25 rows
met, its planted fault caught) and for the configurations of all seven drawn blocks.
Every transistor figure marked extracted simulates the seven drawn blocks (core, ladder,
trim_res, reference, comp_h, comp_l and buffer) from their layouts, extracted with
capacitance only, and bias, latch, driver, level_up and level_down from their schematics
with estimated wire loads. Corners are those of signoff/busro.limits.toml: ss_hot and
ss_cold at 2.7 V with wcs passives, ff_cold at 3.6 V with bcs passives. The user guide,
with the trim procedure and the plots, is [doc/datasheet.md](doc/datasheet.md).

| figure (bench) | limit | source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| f after a supply ramp, code 24, MHz (ramp) | 0.75 to 1.25 | extracted | 0.962 | 0.782 | 0.788 | 1.197 |
| f after a slow supply ramp, code 24, MHz (slowramp) | 0.75 to 1.25 | extracted | 0.962 | 0.783 | 0.789 | 1.198 |
| clk swing into 1 pF, % of VDD (ramp) | at least 90 | extracted | 100.5 | 100.5 | 100.6 | 100.4 |
| f after calibration, MHz (model) | 0.99 to 1.01 | model | 1.0030 | 0.9949 | 0.9983 | 1.0037 |
| calibrated code (model) |  | model | 20 | 3 | 3 | 43 |
| calibration fail flag (model) |  | model | 0 | 0 | 0 | 0 |
| f at the calibrated code, MHz (model) | 0.99 to 1.01 | extracted | 1.0025 | 0.9942 | 0.9967 | 1.0032 |
| model period error, codes 0, 32, 63, % (model) | at most 1 | model, extracted | 0.093 | 0.071 | 0.175 | 0.108 |
| trim range above f(24), code 0, % (trim) | at least 25 | extracted | 32.3 | 32.1 | 31.4 | 32.5 |
| trim range below f(24), code 63, % (trim) | at least 25 | extracted | 28.3 | 28.2 | 27.9 | 28.4 |
| f(0), design check, MHz (trim) | above 1.02 | extracted | 1.272 | 1.034 | 1.036 | 1.587 |
| f change from 2.7 to 3.6 V, code 24, % (supply) | at most 1.5 | extracted | 1.14 | 1.18 | 1.04 | 1.11 |
| code trimmed at 27 C (temp) |  | extracted | 20 | 3 | 3 | 43 |
| f at that code, 27 C, MHz (temp) |  | extracted | 1.002 | 0.998 | 0.998 | 0.998 |
| drift from -40 to 105 C at that code, % (temp) | at most 3 | extracted | 0.74 | 0.42 | 0.42 | 1.03 |
| duty cycle, code 24, % (osc) | 48 to 52 | extracted | 50.05 | 50.04 | 50.04 | 50.06 |
| first full period after enable, us (osc) | at most 10 | extracted | 1.88 | 2.80 | 2.41 | 1.32 |
| supply current at the corner, uA (osc) |  | extracted | 67.8 | 47.8 | 45.5 | 88.6 |
| supply current at 3.3 V, 27 C, uA (osc) | at most 125, stretch 80 | extracted | 67.8 | 58.8 | 58.8 | 80.04 |
| supply current with en low, uA (osc) |  | extracted | 0.36 | 0.17 | 0.31 | 0.56 |
| turnover spike on tri, mV (osc) | stretch 5 | extracted | 5.54 | 4.05 | 4.23 | 6.29 |
| OTA loop phase margin, codes 0 and 63, deg (loop) | at least 55 | extracted | 71.6 | 74.3 | 76.1 | 61.0 |
| buffer loop phase margin, deg (bufloop) | at least 55 | extracted | 70.4 | 71.7 | 67.7 | 69.4 |
| rtop error after ramps and enable, % (refstart) | at most 2 | extracted | 0.031 | 0.050 | 0.019 | 0.024 |
| level_up trip over 20 mismatch samples, highest, V (levelup) | at most 0.98 | schematic | 0.842 | 0.816 | 0.930 | 0.845 |
| level_up trip over 20 mismatch samples, lowest, V (levelup) | at least 0.6 | schematic | 0.801 | 0.727 | 0.846 | 0.824 |
| period jitter, estimate from .noise, ps (jitter) | stretch, no limit | extracted | 247 | 359 | 320 | 182 |

Over the 20 fixed-seed mismatch samples at tt the duty cycle stays between 49.55 and
50.74 %. Rows core_trip (level_up, 20 samples at every corner) and slow_start (slowramp
bench) are the project's own. Two stretch rows are missed: the turnover spike at tt and
ff_cold and the supply current at 3.3 V and 27 C at the ff process, by 0.04 uA. Both
follow from the comparators' wider input pairs, which their offset rows need, and both
stand in signoff/pending. The same pairs raised td_h + td_l at code 24 in the model
bench from 18.1 to 20.8 ns at tt and from 28.0 to 30.8 ns at ss_hot, and added about
40 fF to tri, which the integrator gave back (35.1 instead of 35.5 um a side). The
oscillator benches now measure the period from the 3rd rising edge after enable, so the
supply change (1.04 to 1.18 %) and the model's period error (0.07 to 0.18 %) are taken on
settled periods.

`.ci/run` signs off each configuration with one sign-off job for each core, one after the
other, and then runs the tests. On a clean clone of bc4741c limited to four cores
(`taskset -c 0-3`, an empty HOME) it passed in 48 min 35 s of wall time, with 10953 s of
user and 93 s of system time: 184.1 CPU-minutes, over the budget of 100 (signoff/pending,
ci_cpu). The spec check of signoff/busro.toml took 2658 s and its fault 33 s; the seven
block configurations took 3 to 43 s of spec check each. Nearly the same work took 159.1
and 209.8 CPU-minutes in the CIs of 7921c09 and 152d90e (doc/cpu_times.rst).

The runs at ss_hot and ss_cold repeat each other for the rows held at 3.3 V and
27 C, and the temp bench gives the same figures at both slow corners because it sets the
temperature itself.

busro_cal, the calibration logic, fails none of the 2786 checks in 204 cases of its bench on the
model (row fsm_bench) and leaves no output unknown after reset with clk_core stopped (row
fsm_reset). The stock OpenROAD flow routes it in 1444 cells on 66501 um2 with no
routing, antenna or DRC violation, and with 39.53 ns of setup and 0.114 ns of hold
slack over the slow and fast Liberty corners with a 5 % derate (flow bench).

The calibration now fails safe. busro_cal asserts fail whenever the kept code leaves
16 N more than 140 of 15625 from the target (1 % less one count), and it then keeps that
code, the nearest it found, instead of going back to code 24. Only a lost reference (no
clk_ref edge within 1024 clk_core cycles) restores code 24. It has an en input: en low
sets a flag without a clock, because en stops clk_core itself, and a window in which the
flag was set, or whose reference periods differ by more than one clk_core cycle (a glitch
on clk_ref), is measured again. After three rejected windows in a row the run ends with
done and fail and the best code so far. A part close to 1 % off can therefore report fail
on one start and not on another, as its count rounds. The datasheet's trim procedure has
the details.

Seven blocks are drawn, each by its own gdstk script in layout/ on the primitives of
layout/prims.py, and each is signed off alone in a configuration of its own
(signoff/busro_BLOCK.toml) with one row on that block at the four corners. Every bench of
signoff/busro.toml simulates them from their extraction (capacitance only); bias, latch,
driver, level_up and level_down are still schematics with estimated wire loads. The
figures come from `signoff run` of each configuration at the commit of the results above.

| block | devices (LVS) | area, um2 | wiring, fF | DRC | LVS | own row | figure | limit |
|---|---|---|---|---|---|---|---|---|
| core | 50 | 4196 | 132 | clean | match | duty from its branch currents, % | 49.915 to 49.958 | 48 to 52 |
| ladder | 8 | 21016 | 1409 | clean | match | (vh - vl)/VDD, 20 samples a corner, % | 49.950 to 50.047 | 49.9 to 50.1 |
| trim_res | 90 | 8439 | 339 | clean | match | temperature coefficient of R(24), ppm/K | -16.2 to 27.1 | -48 to 48 |
| reference | 27 | 6925 | 263 | clean | match | V(rtop) - vmid, 20 samples a corner, mV | -1.21 to 1.23 | -2 to 2 |
| comp_h | 40 | 1199 | 61 | clean | match | input offset, 20 samples a corner, mV | -6.70 to 6.90 | -10 to 10 |
| comp_l | 31 | 1299 | 78 | clean | match | input offset, 20 samples a corner, mV | -5.90 to 4.90 | -10 to 10 |
| buffer | 22 | 2291 | 74 | clean | match | dummy - vmid, 20 samples a corner, mV | -6.61 to 14.39 | -20 to 20 |

The mismatch rows take 20 samples at each of the four corners, 80 in all. The ladder's
wiring figure is mostly the poly body of its 32 rhigh strips, which Magic puts on floating
nodes. The reference's OTA pair is 60u/6u in weak inversion with a 7u/5.6u load mirror at
MP0's current density, and the comparators' pairs are 18u/1u (comp_h) and 28u/0.6u
(comp_l) with loads of low gm/ID, all drawn common-centroid with dummies.
doc/failures.rst gives the sizes that were tried on the way.

![clk and tri at tt](doc/osc_tt.png)

![the drawn core](doc/core_layout.png)

The other six layouts are plotted in doc/BLOCK_layout.png.

The first plot is drawn by scripts/plot_osc.py from the osc bench at tt in the CI run of
bc4741c (`make main` draws the same from `signoff sim`), the second by
scripts/plot_layout.py (`make layout-plot`). doc/turn_tt.png shows one top turning point
of tri before and after the steering pairs moved to the mirror drains
(scripts/plot_turn.py). What is not met stands in signoff/pending. The design review is
in doc/design_review.rst, the failures met in doc/failures.rst, the runs at the corner
crossings in doc/crossings.rst and the CPU time of each bench in doc/cpu_times.rst.

## Commands

    make main     # the whole oscillator at typical: prints its figures, plots clk and tri
    make test     # pytest on the measurement scripts

`make main` draws the blocks first. `make
sim BENCH=trim CORNER=ss_hot` runs one bench at one corner, `make checks` runs the design
checks that hold no row (charge copy over supply, rtop step after a code change, level
shifter), `make layout` writes build/gds/BLOCK.gds from each script in layout/, `make
branch-mismatch` runs the core's branch bench over 100 mismatch samples and fails if any
operating point fell back to a transient one, `make crossings`
runs the block benches at the corner crossings, and `make signoff` runs every sign-off
configuration. `make plots` draws the datasheet plots of that run into doc (frequency
against code, supply and temperature at the four corners, start-up and a top turning
point at tt). The block benches of the comparators and the latch run with
`signoff sim benches/checks/checks.toml comp --corner tt` (or latch). The results of
`make main` are in build/main and its plot in build/plots.

The calibration logic and the model have their own targets:

    make model CORNER=ss_hot   # model parameters from block runs, calibration, transistor check
    make params                # the model bench at the four corners, copied to model/params
    make fsm                   # busro_cal's bench on the model and its reset test, in Icarus
    make flow                  # the stock OpenROAD flow of busro_cal at the slow and fast corners

The corner tables in model/params are generated by `make params` and committed, because
the busro_cal bench reads them and benches share no results. Run it again after a change
to any block.

Longer runs that hold no row have targets of their own, and their results are recorded in
the docs:

    make supply-codes    # the supply change at codes 0 and 63 at the four corners
    make temp-curve      # seven temperatures at the code trimmed at 27 C, for make plots
    make bench-times     # CPU time of every sign-off bench at every corner (doc/cpu_times.rst)
    make wire-loads      # rewrite the estimated wire loads after a block changes

Every schematic block carries an estimated wire load on each net, and every net between
blocks an estimated route, by the rule of doc/wire_loads.rst. The drawn blocks carry none,
because their extractions bring their own. tests/test_wire_loads.py fails when a block no
longer follows the rule.

## Tools

The project needs the sign-off tool `signoff` on PATH, ngspice with the IHP SG13G2 PDK
under $PDK_ROOT, Icarus Verilog (iverilog, vvp), Yosys, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME, and KLayout. Only a last line of SIGNOFF PASS is
signed off.

## Waived and not run

- The flow checks the routed busro_cal with the kit's KLayout deck without its density
  rules (flow/run.sh), because the block carries no fill and density is checked on the
  whole chip. With them the deck reports 14 density errors.
- The model bench compares the model with the transistors at codes 0, 32 and 63 and at
  the calibrated code only, not at all 64 codes.
- `make bench-times` was last run on the working tree of commit c4395f6, six runs at a
  time, before the reference's tail nodeset and the jitter bench's nodeset went in
  (doc/cpu_times.rst).
- The planted faults trim_bits_crossed and miller_cap_decimal change the schematics of
  trim_res and reference. Both blocks are drawn now, so the benches simulate their
  layouts and a slip in the schematic reaches no figure. Both faults therefore moved from
  rows main and loop_pm of signoff/busro.toml to LVS of the blocks' own configurations,
  which catches each of them.
- The transient benches (osc, ramp, slowramp, trim, supply, temp, refstart, bufloop and
  every run of the model bench) solve with KLU. The default solver took about twice as
  long once the extracted blocks brought their coupling capacitors (osc at tt, 57 s
  against 30 s of CPU, with the same figures to six digits), and several times as long in
  the model's block runs. Where a deck starts at full supply, a nodeset on the reference
  and bias lines lets KLU find the operating point (doc/failures.rst). jitter and loop
  keep the default solver, jitter because KLU breaks .noise.
- The block rows' 20 mismatch samples run at each of the four corners, while the osc
  bench's duty row, which the lock sets, samples at tt only.
- trtol=1 stays in the sign-off options, because without it the comparators' trips stop
  the transient benches, the osc bench at tt and every transient bench at ff_cold even
  with 20 pF of decoupling on VDD (signoff/pending, comparator_trips).
- The corner crossings of doc/crossings.rst were not run again after the wire loads, the
  stronger level_up, the six newly drawn blocks and the redesigned reference and
  comparators, except the ramp bench at the new crossing ff_hot_2v7_bcs before the
  blocks were drawn.
- The comparators' tau misses its budget, and two stretch rows that were met before are
  missed since the comparators' pairs grew for their offset rows: the turnover spike
  (5.54 mV at tt, 6.29 mV at ff_cold) and the supply current at 3.3 V and 27 C at the ff
  process (80.04 uA). All three stand in signoff/pending with their causes.
- The oscillator benches measure the period from the 3rd rising edge after enable,
  because the one from the 2nd is still 0.3 to 0.5 % off while the ladder taps and the
  reference settle. doc/failures.rst has the runs.
