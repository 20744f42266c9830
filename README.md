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

## Results (schematic, first cut)

| figure | value | run |
|---|---|---|
| f at code 24, tt, 3.3 V, 27 C | 0.953 MHz | `signoff sim signoff/busro.toml osc --corner tt --samples 0` |
| duty | 50.2 % | same run |
| first cycle after enable | 1.78 us | same run |
| supply current | 80.3 uA | same run |
| supply current, en low | 3.44 uA (over the 1 uA aim) | same run |
| spike on tri | 39.4 mV (over 5 mV) | same run, post scripts/spike.py |
| cascode Vds min (P / N) | 513 / 509 mV | same run |
| main_tt: f from a supply ramp | 0.953 MHz (met) | `signoff sim signoff/busro.toml ramp --corner tt --samples 0` |
| clk swing into 1 pF | 100.5 % | same ramp run |

All figures come from the schematic; nothing is drawn or extracted yet. What is not
met or not built stands in signoff/pending.

## Commands

    make main     # the whole oscillator at typical: prints its figures, plots clk and tri
    make test     # pytest on the measurement scripts

The project needs the sign-off tool `signoff` on PATH. Only a last line of
SIGNOFF PASS is signed off.
