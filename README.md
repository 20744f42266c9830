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
commit 899a5d1: SIGNOFF PASS for signoff/busro.toml (23 of 23 rows met, all three planted
faults caught) and for signoff/busro_core.toml. The core is simulated from its drawn
layout, extracted with capacitance only, in every bench that holds it, and the other
blocks from their schematics. Corners are those of signoff/busro.limits.toml: ss_hot and
ss_cold at 2.7 V with wcs passives, ff_cold at 3.6 V with bcs passives. The user guide,
with the trim procedure and the plots, is [doc/datasheet.md](doc/datasheet.md).

| figure (bench) | limit | source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| f after a supply ramp, code 24, MHz (ramp) | 0.75 to 1.25 | extracted core | 0.974 | 0.792 | 0.795 | 1.214 |
| clk swing into 1 pF, % of VDD (ramp) | at least 90 | extracted core | 100.5 | 100.6 | 100.6 | 100.5 |
| f after calibration, MHz (model) | 0.99 to 1.01 | model | 1.0050 | 0.9951 | 0.9950 | 0.9993 |
| calibrated code (model) |  | model | 21 | 4 | 4 | 45 |
| f at the calibrated code, MHz (model) | 0.99 to 1.01 | extracted core | 1.0047 | 0.9943 | 0.9943 | 0.9991 |
| model period error, codes 0, 32, 63, % (model) | at most 1 | model, extracted core | 0.055 | 0.079 | 0.073 | 0.049 |
| model period error, calibrated code, % (model) | design target 0.2 | model, extracted core | 0.030 | 0.077 | 0.072 | 0.022 |
| trim range above f(24), code 0, % (trim) | at least 25 | extracted core | 32.5 | 32.4 | 31.6 | 32.7 |
| trim range below f(24), code 63, % (trim) | at least 25 | extracted core | 28.4 | 28.4 | 28.0 | 28.5 |
| f(0), design check, MHz (trim) | above 1.02 | extracted core | 1.290 | 1.048 | 1.047 | 1.611 |
| f change from 2.7 to 3.6 V, code 24, % (supply) | at most 1.5 | extracted core | 1.04 | 1.06 | 0.98 | 1.06 |
| code trimmed at 27 C (temp) |  | extracted core | 21 | 4 | 4 | 44 |
| f at that code, 27 C, MHz (temp) |  | extracted core | 1.005 | 0.997 | 0.997 | 1.004 |
| drift from -40 to 105 C at that code, % (temp) | at most 3 | extracted core | 0.61 | 0.29 | 0.29 | 0.91 |
| duty cycle, code 24, % (osc) | 48 to 52 | extracted core | 50.03 | 50.03 | 50.01 | 50.02 |
| first full period after enable, us (osc) | at most 10 | extracted core | 1.86 | 2.48 | 2.36 | 1.40 |
| supply current at the corner, uA (osc) |  | extracted core | 65.2 | 46.1 | 44.2 | 84.8 |
| supply current at 3.3 V, 27 C, uA (osc) | at most 125, stretch 80 | extracted core | 65.2 | 56.8 | 56.8 | 76.7 |
| supply current with en low, uA (osc) | below 1 | extracted core | 0.37 | 0.17 | 0.30 | 0.58 |
| turnover spike on tri, mV (osc) | stretch 5 | extracted core | 3.43 | 2.92 | 2.52 | 4.01 |
| OTA loop phase margin, codes 0 and 63, deg (loop) | at least 55 | extracted core | 77.8 | 79.4 | 80.1 | 76.2 |
| buffer loop phase margin, deg (bufloop) | at least 55 | extracted core | 68.9 | 70.2 | 66.9 | 68.3 |
| rtop error after ramps and enable, % (refstart) | at most 2 | extracted core | 0.030 | 0.048 | 0.017 | 0.022 |
| period jitter, estimate from .noise, ps (jitter) | stretch, no limit | schematic | 298 | 449 | 397 | 213 |

Over the 20 fixed-seed mismatch samples at tt the duty cycle stays between 49.26 and
50.96 %. That CI run took 31 min 15 s on 8 cores, over the 30 minutes aimed at, and a second one
of commit c6b7a68, with the two configurations and the tests side by side, took 29 min
41 s. In both, the flow, whose rows come last, ran on alone for about three minutes at
the end of the spec check. After the ramp bench was cut to 13.5 us, CI took 27 min 29 s
at commit a9e853c and 29 min 50 s at 8c6a33e with twenty-four sign-off jobs, and 29 min
47 s at 347bbfa, where .ci/run starts every sign-off run at once. The spec check is now
bound by the machine's CPU, and the whole CI stays within 30 minutes by less than a
minute (doc/cpu_times.rst).

The runs at ss_hot and ss_cold repeat each other for the rows held at 3.3 V and
27 C, and the temp bench gives the same figures at both slow corners because it sets the
temperature itself.

busro_cal, the calibration logic, fails none of the 846 checks of its bench on the model
(row fsm_bench) and leaves no output unknown after reset with clk_core stopped (row
fsm_reset). The stock OpenROAD flow routes it in 1121 cells on 50634 um2 with no routing,
antenna or DRC violation, and with 39.63 ns of setup and 0.117 ns of hold slack over the
slow and fast Liberty corners with a 5 % derate (flow bench).

The drawn core is signed off on its own by `signoff run signoff/busro_core.toml`: zero
DRC errors in the kit's KLayout deck, an LVS match of 50 devices and 12 ports in netgen,
4220 um2 and 131 fF of wiring. Its branch bench, fed from the real reference and bias,
gives a duty cycle of 50.04 to 50.09 % from the core's own branch currents over the four
corners (row core_duty, 48 to 52 %).

![clk and tri at tt](doc/osc_tt.png)

![the drawn core](doc/core_layout.png)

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

`make main` draws the core first and takes about 80 s on two cores (2.6 CPU-minutes). `make
sim BENCH=trim CORNER=ss_hot` runs one bench at one corner, `make checks` runs the design
checks that hold no row (charge copy over supply, rtop step after a code change, level
shifter), `make layout` writes build/gds/core.gds from layout/core.py, `make crossings`
runs the block benches at the corner crossings, and `make signoff` runs both sign-off
configurations. `make plots` draws the datasheet plots of that run into doc (frequency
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
