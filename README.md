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
commit 61e6b81, limited to two cores: SIGNOFF PASS for signoff/busro.toml (25 of 25 rows
met, its planted fault caught), SIGNOFF PASS for the configurations of core, ladder,
trim_res and buffer, and SIGNOFF OPEN for reference, comp_h and comp_l, whose offset rows
stand in signoff/pending. Every transistor figure marked extracted simulates the seven
drawn blocks (core, ladder, trim_res, reference, comp_h, comp_l and buffer) from their
layouts, extracted with capacitance only, and bias, latch, driver, level_up and
level_down from their schematics with estimated wire loads. Corners are those of
signoff/busro.limits.toml: ss_hot and ss_cold at 2.7 V with wcs passives, ff_cold at
3.6 V with bcs passives. The user guide, with the trim procedure and the plots, is
[doc/datasheet.md](doc/datasheet.md).

| figure (bench) | limit | source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| f after a supply ramp, code 24, MHz (ramp) | 0.75 to 1.25 | extracted | 0.960 | 0.780 | 0.785 | 1.197 |
| f after a slow supply ramp, code 24, MHz (slowramp) | 0.75 to 1.25 | extracted | 0.960 | 0.780 | 0.785 | 1.197 |
| clk swing into 1 pF, % of VDD (ramp) | at least 90 | extracted | 100.5 | 100.5 | 100.6 | 100.4 |
| f after calibration, MHz (model) | 0.99 to 1.01 | model | 1.0013 | 1.0049 | 0.9943 | 1.0026 |
| calibrated code (model) |  | model | 20 | 2 | 3 | 43 |
| calibration fail flag (model) |  | model | 0 | 0 | 0 | 0 |
| f at the calibrated code, MHz (model) | 0.99 to 1.01 | extracted | 1.0013 | 1.0042 | 0.9924 | 1.0027 |
| model period error, codes 0, 32, 63, % (model) | at most 1 | model, extracted | 0.062 | 0.075 | 0.224 | 0.072 |
| trim range above f(24), code 0, % (trim) | at least 25 | extracted | 32.3 | 32.2 | 31.4 | 32.6 |
| trim range below f(24), code 63, % (trim) | at least 25 | extracted | 28.4 | 28.3 | 27.9 | 28.5 |
| f(0), design check, MHz (trim) | above 1.02 | extracted | 1.271 | 1.031 | 1.032 | 1.588 |
| f change from 2.7 to 3.6 V, code 24, % (supply) | at most 1.5 | extracted | 1.15 | 1.19 | 1.06 | 1.15 |
| code trimmed at 27 C (temp) |  | extracted | 20 | 3 | 3 | 43 |
| f at that code, 27 C, MHz (temp) |  | extracted | 1.001 | 0.996 | 0.996 | 0.999 |
| drift from -40 to 105 C at that code, % (temp) | at most 3 | extracted | 0.73 | 0.40 | 0.40 | 1.01 |
| duty cycle, code 24, % (osc) | 48 to 52 | extracted | 50.07 | 50.04 | 50.11 | 50.09 |
| first full period after enable, us (osc) | at most 10 | extracted | 1.71 | 2.25 | 2.09 | 1.31 |
| supply current at the corner, uA (osc) |  | extracted | 66.8 | 46.9 | 45.1 | 87.6 |
| supply current at 3.3 V, 27 C, uA (osc) | at most 125, stretch 80 | extracted | 66.8 | 58.0 | 58.0 | 78.8 |
| supply current with en low, uA (osc) |  | extracted | 0.37 | 0.13 | 0.25 | 0.58 |
| turnover spike on tri, mV (osc) | stretch 5 | extracted | 3.49 | 2.75 | 2.61 | 3.96 |
| OTA loop phase margin, codes 0 and 63, deg (loop) | at least 55 | extracted | 76.8 | 78.6 | 79.1 | 74.8 |
| buffer loop phase margin, deg (bufloop) | at least 55 | extracted | 70.4 | 71.7 | 67.7 | 69.4 |
| rtop error after ramps and enable, % (refstart) | at most 2 | extracted | 0.031 | 0.050 | 0.018 | 0.023 |
| level_up trip over 20 mismatch samples, highest, V (levelup) | at most 0.98 | schematic | 0.842 | 0.816 | 0.930 | 0.845 |
| level_up trip over 20 mismatch samples, lowest, V (levelup) | at least 0.6 | schematic | 0.801 | 0.727 | 0.846 | 0.824 |
| period jitter, estimate from .noise, ps (jitter) | stretch, no limit | extracted | 288 | 433 | 382 | 207 |

Over the 20 fixed-seed mismatch samples at tt the duty cycle stays between 49.47 and
50.59 %. Rows core_trip (level_up, 20 samples at every corner) and slow_start (slowramp
bench) are the project's own. The extracted blocks are lighter than their estimated wire
loads were: td_h + td_l at code 24 in the model's corner tables fell from 20.0 to 18.1 ns
at tt and from 30.7 to 28.0 ns at ss_hot, and the supply change from 1.18 to 1.30 % to
1.06 to 1.19 % over the corners. The model's period error at ss_cold rose from 0.06 to
0.22 %, and the calibrated frequency there is 0.9924 MHz on the transistors.

`.ci/run` signs off each configuration with one sign-off job for each core, one after the
other, and then runs the tests. On a clean clone of 61e6b81 limited to two cores
(`taskset -c 0,1`, an empty HOME) it passed in 40 min 44 s of wall time, within CI's 120
minutes, with 4761 s of user and 45 s of system time (80.1 CPU-minutes, against the
budget of 100). The spec check of signoff/busro.toml took 2284 s and its fault 22 s; the
seven block configurations took 8 to 30 s of spec check each (doc/cpu_times.rst). The
run of 8ffb6f8, whose osc bench enabled at 3 us, took 83.1 CPU-minutes.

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
| core | 50 | 4220 | 131 | clean | match | duty from its branch currents, % | 49.915 to 49.958 | 48 to 52 |
| ladder | 8 | 21016 | 1409 | clean | match | (vh - vl)/VDD over 20 samples, % | 49.959 to 50.041 | 49.9 to 50.1 |
| trim_res | 90 | 8439 | 338 | clean | match | temperature coefficient of R(24), ppm/K | -16.2 to 27.1 | -48 to 48 |
| reference | 25 | 3261 | 143 | clean | match | V(rtop) - vmid over 20 samples, mV | -9.0 to 9.3 | -2 to 2, not met |
| comp_h | 26 | 664 | 47 | clean | match | input offset over 20 samples, mV | -8.1 to 17.9 | -10 to 10, not met |
| comp_l | 26 | 803 | 54 | clean | match | input offset over 20 samples, mV | -18.9 to 14.7 | -10 to 10, not met |
| buffer | 22 | 2291 | 74 | clean | match | dummy - vmid over 20 samples, mV | -7.5 to 15.8 | -20 to 20 |

The mismatch samples run at tt, and each row's nominal figure at all four corners. The
ladder's wiring figure is mostly the poly body of its 32 rhigh strips, which Magic puts on
floating nodes. The three rows that miss are listed in signoff/pending with their causes:
the reference's load mirror and the comparators' pairs and loads need more area, which
loads nodes where the loop's phase margin and tau are at stake.

![clk and tri at tt](doc/osc_tt.png)

![the drawn core](doc/core_layout.png)

The other six layouts are plotted in doc/BLOCK_layout.png.

The first plot is drawn by scripts/plot_osc.py from the osc bench at tt
(`signoff sim signoff/busro.toml osc --corner tt --samples 0`), the second by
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
- `make bench-times` was run at commit dfdd11b, before the 20 ns step limit, and its flow
  run stopped there under make's job flags (flow/run.sh now clears them). The
  bench-by-bench table of doc/cpu_times.rst is from that run, with single benches timed
  again after the change.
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
- The block rows' mismatch samples run at tt only, as the osc bench's duty row does, and
  each row's nominal figure at all four corners. The ladder's samples were also run at
  the other three corners once (49.950 to 50.047 %).
- trtol=1 stays in the sign-off options, because without it the comparators' trips stop
  the transient benches, the osc bench at tt and every transient bench at ff_cold even
  with 20 pF of decoupling on VDD (signoff/pending, comparator_trips).
- The corner crossings of doc/crossings.rst were not run again after the wire loads, the
  stronger level_up and the six newly drawn blocks, except the ramp bench at the new
  crossing ff_hot_2v7_bcs before the blocks were drawn.
- The comparators' tau and the offsets of the reference and both comparators miss their
  budgets (signoff/pending). Their pairs and loads must grow, which loads the nodes that
  set tau and the reference loop's phase margin, so no resize went in.
