# Busro datasheet

Busro is a 1 MHz clock for the always-on domain of a microcontroller in IHP SG13G2. It is a
current-mode relaxation oscillator with its own current reference, and it trims itself to
1.000 MHz within 1 % at start-up against a 32.768 kHz reference. The analog part runs from
VDD = 2.7 to 3.6 V on sg13_hv MOS, the calibration logic busro_cal from VDD_CORE = 1.08 to
1.32 V on the kit's standard cells, both from -40 to 105 C.

A reference forces VDD/2 across a trimmed resistor R. Cascode mirrors copy the current
I = VDD/(2R) into a charge and a discharge branch on a 1.85 pF cap_cmim integrator (tri),
and two comparators turn the triangle at VL = VDD/4 and VH = 3VDD/4. Each half period is
then RC plus the turning delays, so VDD cancels to first order. Each branch is steered
between tri and a dummy node held at VDD/2 by a complementary pair of switches, so the
mirrors' drains never open and the triangle turns with a step of a few millivolts.

## Block diagram

```
             +-- ladder* --------------- vh, vmid, vl
 VDD --------+-- reference* -- trim_res*  R(code), code from trim[5:0] via level_up
             +-- bias ------------------ cascode and tail biases
             +-- core* ----------------- tri (1.85 pF), dummy
             |     buffer* ------------- dummy held at vmid
             +-- comp_h* (tri > vh) -+
             +-- comp_l* (tri < vl) -+-- latch -- driver ------ clk (VDD level)
                                                 level_down -- clk_core (VDD_CORE level)

 clk_core, clk_ref --> busro_cal --> trim[5:0], done, fail
```

Blocks marked * are drawn (see Layout below).

## Pins

The analog block, busro:

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | analog supply |
| VDD_CORE | supply | 1.08 to 1.32 V | core supply of the level shifters |
| VSS | supply | 0 V | ground |
| en | in | VDD_CORE | enable, high to run |
| trim5 to trim0 | in | VDD_CORE | trim code, 24 (011000b) is the untrimmed centre |
| clk | out | VDD | clock into up to 1 pF |
| clk_core | out | VDD_CORE | clock into up to 50 fF |

The calibration logic, busro_cal, in the core domain:

| Pin | Direction | Function |
|---|---|---|
| clk_core | in | clock from busro |
| clk_ref | in | 32.768 kHz reference, asynchronous |
| rst_n | in | reset, active low, asserted asynchronously and released on clk_core |
| en | in | the enable of busro, asynchronous, and a drop marks the window in progress to be measured again |
| start | in | a rising edge runs a calibration, asynchronous |
| load | in | while high, a run loads trim_in instead of calibrating, asynchronous |
| trim_in[5:0] | in | stored code, stable while load is high |
| trim[5:0] | out | code to busro, 24 from reset |
| done | out | the run has ended and trim holds its final code |
| fail | out | the run ended more than 1 % from 1 MHz, or without a reference (trim then holds 24) |

## Electrical characteristics

Minimum, typical and maximum are taken over the four corners of the sign-off: tt (3.3 V,
27 C), ss_hot (ss, wcs passives, 2.7 V, 105 C), ss_cold (ss, wcs, 2.7 V, -40 C) and
ff_cold (ff, bcs, 3.6 V, -40 C). Typical is tt. Every figure comes from the whole
sign-off run in `.ci/run` on a clean clone of commit bc4741c (SIGNOFF PASS for
signoff/busro.toml), from the bench named in the last column, except the calibration time
and the two trim steps, which are from the run of commit 899a5d1 before the wire loads,
and the supply change at codes 0 and 63, which is from `make supply-codes` at b97b09c,
with only the core drawn and the other blocks on estimated wire loads. The source column
says whether a figure comes from the real-number model, from the transistors with the
seven drawn blocks extracted from their layouts (extracted), from the schematic alone, or
from the routed calibration logic.

| Parameter | Condition | Min | Typ | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Frequency after calibration | | 0.9949 | 1.0030 | 1.0037 | MHz | model | model |
| Frequency at the calibrated code | | 0.9942 | 1.0025 | 1.0032 | MHz | extracted | model |
| Calibrated code | | 3 | 20 | 43 | | model | model |
| Calibration time | reset release to done | 4.67 | 4.67 | 4.70 | ms | model | model |
| Model period error | codes 0, 32 and 63, worst | 0.071 | 0.093 | 0.175 | % | model against extracted | model |
| Model period error | calibrated code | 0.055 | 0.056 | 0.161 | % | model against extracted | model |
| Untrimmed frequency | code 24 | 0.782 | 0.962 | 1.198 | MHz | extracted | ramp, trim |
| Frequency at code 0 | | 1.034 | 1.272 | 1.587 | MHz | extracted | trim |
| Frequency at code 63 | | 0.562 | 0.689 | 0.857 | MHz | extracted | trim |
| Trim range above code 24 | code 0 | 31.4 | 32.3 | 32.5 | % | extracted | trim |
| Trim range below code 24 | code 63 | 27.9 | 28.3 | 28.4 | % | extracted | trim |
| Trim step | code 0 to 1 | 1.30 | 1.33 | 1.35 | % | model | model |
| Trim step | code 62 to 63 | 0.71 | 0.72 | 0.73 | % | model | model |
| Frequency change with VDD | 2.7 to 3.6 V, code 24 | 1.04 | 1.14 | 1.18 | % | extracted | supply |
| Frequency change with VDD | 2.7 to 3.6 V, code 0 | 1.28 | 1.41 | 1.46 | % | extracted core, estimated loads | supply-codes |
| Frequency change with VDD | 2.7 to 3.6 V, code 63 | 1.08 | 1.14 | 1.19 | % | extracted core, estimated loads | supply-codes |
| Frequency drift | -40 to 105 C against 27 C, at the code trimmed at 27 C | 0.42 | 0.74 | 1.03 | % | extracted | temp |
| Duty cycle | code 24 | 50.04 | 50.05 | 50.06 | % | extracted | osc |
| level_up trip | core supply at which a high input first passes, 20 mismatch samples | 0.727 | | 0.930 | V | schematic | levelup |
| Duty cycle | 20 mismatch samples at tt | 49.55 | | 50.74 | % | extracted | osc |
| First full period after enable | | 1.32 | 1.88 | 2.80 | us | extracted | osc |
| Clock swing into 1 pF | share of VDD | 100.4 | 100.5 | 100.6 | % | extracted | ramp |
| Supply current, running | at the corner | 45.5 | 67.8 | 88.6 | uA | extracted | osc |
| Supply current, running | 3.3 V and 27 C | 58.8 | 67.8 | 80.04 | uA | extracted | osc |
| Supply current, en low | 5.5 us after the supply ramp | 0.17 | 0.36 | 0.56 | uA | extracted | osc |
| Turnover step on tri | | 4.05 | 5.54 | 6.29 | mV | extracted | osc |
| Reference loop phase margin | codes 0 and 63 | 61.0 | 71.6 | 76.1 | deg | extracted | loop |
| Period jitter, rms | estimate from .noise | 182 | 247 | 359 | ps | extracted | jitter |
| busro_cal setup slack | slow and fast Liberty, 5 % derate, 400 ns clock | 39.53 | | | ns | routed netlist | flow |
| busro_cal hold slack | same | 0.114 | | | ns | routed netlist | flow |
| busro_cal size | standard cells without fill and taps | | 1444 | | | routed layout | flow |
| busro_cal core area | at 30 % utilisation | | 66501 | | um2 | routed layout | flow |

ss_hot and ss_cold give equal figures at 3.3 V and 27 C, because those runs differ only in
the temperature that the bench then sets itself. The jitter is an estimate, because ngspice
has no periodic noise analysis and its devices are silent in a transient.

## Trim procedure

Busro starts at the reset code 24, where it runs between 0.78 and 1.20 MHz over the corners.
busro_cal then trims it to 1 MHz against clk_ref:

1. rst_n low sets trim to 24 and clears done and fail at once, even with clk_core stopped.
2. After rst_n rises, busro_cal waits five clk_core cycles for its input synchronisers
   and starts a run by itself. A later rising edge of start runs it again. A start edge
   while a run is in progress is ignored.
3. Each trial code is held for 64 clk_core cycles to let the reference settle. The
   window then opens on the next rising edge of clk_ref and closes 16 reference periods
   later (488.3 us). Both edges of clk_core are counted, so 1.000 MHz is 976.56 counts, and
   the count N is compared as 16 N against 15625 with no rounding.
4. A window counts only if the oscillator ran undisturbed. It is measured again at the
   same code when en was low at any time since it opened, or when two of its reference
   periods differ by more than one clk_core cycle, as a glitch on clk_ref makes them.
5. Six valid windows search the code from its MSB. A higher code is a larger R and a lower
   frequency. Two more measure the two codes that bracket 1 MHz, and the nearer one is
   kept. The error is then at most half a step (0.68 % at code 0) plus one count (0.1 %).
6. After the eighth valid window, about 4.7 ms from reset at 1 MHz, done rises and trim
   holds the code. Each window measured again adds about 0.55 ms.

busro_cal must see the same en as busro. en low stops clk_core, so busro_cal holds its
state until the clock runs again. It still notes the drop without a clock, which is why
en is one of its inputs.

fail rises with done in three cases:
- The kept code leaves 16 N more than 140 from 15625 (1 % less one count). This happens
  when 1 MHz lies near or beyond code 0 or code 63. trim keeps that code, because it is
  the nearest to 1 MHz that the part can reach. Because the limit sits one count inside
  1 %, a part that ends just inside it (0.990 to 0.992 or 1.008 to 1.010 MHz) can report
  fail too, depending on how its count rounds.
- Three windows in a row fail the check of step 4. trim holds the code of the valid window
  nearest 1 MHz so far, or 24 if no window was valid.
- No rising edge of clk_ref arrives within 1024 clk_core cycles, because the reference is
  missing or has stopped. trim returns to 24.

After a run with done high and fail low, you can read trim and store it. At the next
power-up, hold load high with the stored code on trim_in before rst_n rises (or before a
start edge). The run then loads trim_in, and done rises within about eight clk_core cycles
with no window counted, so the clock is trimmed about 4.7 ms sooner. A stored code holds
only at the temperature and supply where it was found. At the four sign-off corners, the
drift over -40 to 105 C at a fixed code is at most 1.03 %, and the change over 2.7 to
3.6 V is at most 1.18 % at code 24 (1.46 % at code 0 in the run before the six blocks
were drawn). At 105 C with bcs passives the change over supply is larger, and at code 0
it exceeds 1.5 %.

If fail rises, trim is either the nearest code that was found or the untrimmed code 24.
Check that clk_ref is running and that en stays high during the run, then pulse start to
calibrate again, or load a code stored from an earlier run.

## Start-up and enable

With en low, the ladder, reference, bias, comparators and buffer carry no current, tri is
held at VSS, clk is low, and the supply current is below 0.6 uA once the ladder's taps
have charged, several microseconds after the supply ramp. When en rises, the ladder
taps settle, the reference's start-up leg turns the OTA on, and the first ramp runs from
0 V to VH, so the first full period ends within 2.8 us of the enable edge. The period
settles to 0.03 % from the third rising edge of clk, once the ladder taps and the
reference have settled. The second period can still be 0.5 % off. A supply ramp
with en already high behaves the same once VDD_CORE is valid, because the level shifters
hold en low inside the block until then. A code change while running only moves I, and
the reference settles within a period, so clk shows no runt pulse.

![start-up at tt](startup_tt.png)

## Frequency

![frequency against code](freq_code.png)

![frequency against supply](freq_supply.png)

![frequency against temperature](freq_temp.png)

## The triangle's turning point

![turning point at tt](turning_tt.png)

## Layout

Seven blocks are drawn by short gdstk scripts in layout/ and extracted with capacitance
only for every transistor bench: the core, and the blocks that set the frequency and its
offsets (ladder, trim_res, reference, comp_h, comp_l and buffer). bias, latch, driver,
level_up and level_down are still simulated from their schematics with estimated wire
loads. Each drawn block passes the kit's KLayout DRC with no error and an LVS match in
netgen, and is signed off alone against one row of its own. The figures below are from
the CI run of commit bc4741c, on the extracted layouts.

| Block | Matching | Devices | Area (um2) | Wiring (fF) | Own row | Figure | Limit |
|---|---|---|---|---|---|---|---|
| core | PMOS copies and NMOS mirror common-centroid with dummies, steering pairs symmetric about tri and dummy | 50 | 4196 | 132 | duty from its branch currents (%) | 49.915 to 49.958 | 48 to 52 |
| ladder | four rhigh segments of w=4u in 32 strips, ABCDDCBA four times, a dummy strip at each end | 8 | 21016 | 1409 | (vh - vl)/VDD, 20 samples a corner (%) | 49.950 to 50.047 | 49.9 to 50.1 |
| trim_res | binary rppd segments from one unit strip with end dummies, switches in one row | 90 | 8439 | 339 | temperature coefficient of R(24) (ppm/K) | -16.2 to 27.1 | -48 to 48 |
| reference | OTA pair BAABBAAB between dummies, load mirror ABBA, MP0 and cascode units in one row | 27 | 6925 | 263 | V(rtop) - vmid, 20 samples a corner (mV) | -1.21 to 1.23 | -2 to 2 |
| comp_h | input pair AABBBBAA with tied end dummies, diode and cross loads each common-centroid | 40 | 1199 | 61 | input offset, 20 samples a corner (mV) | -6.70 to 6.90 | -10 to 10 |
| comp_l | input pair AABBBBAA with tied end dummies, loads in two point-symmetric rows with dummies | 31 | 1299 | 78 | input offset, 20 samples a corner (mV) | -5.90 to 4.90 | -10 to 10 |
| buffer | input pair BAAB with dummies, load mirror side by side | 22 | 2291 | 74 | dummy - vmid, worst of three loads, 20 samples a corner (mV) | -6.61 to 14.39 | -20 to 20 |

The mismatch rows take 20 samples at each of the four corners, and the other rows their
nominal figure there. The ladder's wiring figure is mostly the poly body of its strips,
which the extraction puts on floating nodes. Its wide resistors hold the span to 0.022 %
of sigma, and their body capacitance, about 1.2 pF along the ladder, slows the taps: vmid
settles within 0.1 % about 1.95 us after enable. The reference's input pair runs in weak
inversion and its load mirror at a low gm/ID, so the mirror's mismatch reaches the input
halved. The comparators' wider pairs add about 40 fF to tri and kick it at each trip
through their gate-drain capacitance, which is why the turnover step exceeds 5 mV at tt
and ff_cold.

![the drawn core](core_layout.png)

![ladder](ladder_layout.png)

![trim_res](trim_res_layout.png)

![reference](reference_layout.png)

![comp_h](comp_h_layout.png)

![comp_l](comp_l_layout.png)

![buffer](buffer_layout.png)

The plots on this page are made by scripts/plot_datasheet.py (`make plots`) from the run
folders of the CI run of commit bc4741c, the temperature plot from the three temperatures
of its temp bench, and the layout plots by scripts/plot_layout.py (`make layout-plot`).
