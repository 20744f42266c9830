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

Every figure below comes from the schematic, in the whole run
`signoff run signoff/busro.toml` (SIGNOFF OPEN, 29 minutes on 8 cores). Nothing is drawn or
extracted yet. Corners are those of signoff/busro.limits.toml: ss_hot and ss_cold at 2.7 V
with wcs passives, ff_cold at 3.6 V with bcs passives.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| f after a supply ramp, code 24 (ramp) | 0.75 to 1.25 MHz | 0.955 | 0.775 | 0.778 | 1.193 |
| clk swing into 1 pF (ramp) | at least 90 % | 100.5 | 100.6 | 100.6 | 100.5 |
| trim range above f(24), code 0 (trim) | at least 25 % | 32.5 | 32.4 | 31.6 | 32.8 |
| trim range below f(24), code 63 (trim) | at least 25 % | 28.4 | 28.4 | 28.0 | 28.6 |
| f(0), design check (trim) | at least 1.02 MHz | 1.265 | 1.027 | 1.024 | 1.584 |
| f change from 2.7 to 3.6 V, code 24 (supply) | at most 1.5 % | 1.16 | 1.14 | 1.10 | 1.21 |
| code trimmed at 27 C (temp) |  | 20 | 3 | 3 | 42 |
| f at that code, 27 C (temp) |  | 0.996 | 0.989 | 0.989 | 1.004 |
| drift from -40 to 105 C at that code (temp) | at most 3 % | 0.56 | 0.36 | 0.36 | 0.87 |
| duty cycle, code 24 (osc) | 48 to 52 % | 50.23 | 50.21 | 50.30 | 50.25 |
| first full period after enable (osc) | at most 10 us | 1.82 | 2.42 | 2.26 | 1.39 |
| supply current (osc, at the corner) |  | 64.8 | 45.9 | 44.0 | 84.1 |
| supply current at 3.3 V, 27 C (osc) | at most 125 uA, stretch 80 uA | 64.8 | 56.5 | 56.5 | 76.1 |
| supply current with en low (osc) | below 1 uA | 0.37 | 0.17 | 0.30 | 0.58 |
| turnover spike on tri (osc) | stretch 5 mV | 39.3 | 23.2 | 25.0 | 56.4 |
| OTA loop phase margin, codes 0 and 63 (loop) | at least 55 deg | 77.7 | 79.3 | 80.0 | 76.0 |
| buffer loop phase margin (bufloop) | at least 55 deg | 68.4 | 69.9 | 66.5 | 68.4 |
| rtop error after ramps and enable (refstart) | at most 2 % | 0.030 | 0.048 | 0.017 | 0.022 |
| period jitter, estimate from .noise (jitter) | stretch, no limit | 308 ps | 464 ps | 409 ps | 222 ps |

Over the 20 fixed-seed mismatch samples at tt the duty cycle stays between 49.29 and
50.82 %. The run at ss_cold repeats ss_hot for the rows held at 3.3 V and 27 C, and the
temp bench gives the same figures at both slow corners because it sets the temperature
itself.

![clk and tri at tt](doc/osc_tt.png)

The plot is drawn by scripts/plot_osc.py from the osc bench at tt
(`signoff sim signoff/busro.toml osc --corner tt --samples 0`). What is not met or not built
stands in signoff/pending. The design review is in doc/design_review.rst, the failures met
in doc/failures.rst and the CPU time of each bench in doc/cpu_times.rst.

## Commands

    make main     # the whole oscillator at typical: prints its figures, plots clk and tri
    make test     # pytest on the measurement scripts

`make sim BENCH=trim CORNER=ss_hot` runs one bench at one corner, `make checks` runs the
design checks that hold no row (charge copy over supply, rtop step after a code change,
level shifter), and `make signoff` runs the whole sign-off. The block benches of the
comparators and the latch run with `signoff sim benches/checks/checks.toml comp --corner tt`
(or latch). The results of `make main` are in
build/main and its plot in build/plots.

The project needs the sign-off tool `signoff` on PATH, and ngspice with the IHP SG13G2 PDK
under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off.
