Estimated wire loads
====================

Every block that is not drawn is simulated with an estimated wire load on each of its
nets, and every net between blocks with an estimated route. The drawn blocks (core,
ladder, trim_res, reference, comp_h, comp_l and buffer) carry none, because their
extracted layouts bring their own wiring. Only bias, latch, driver, level_up and
level_down still carry estimates.

The rule is scaled on the core's extraction. Its signal nets (every net but VDD and VSS)
carry 169 fF of extracted capacitance on 127 device terminals, about 1.3 fF a terminal,
from 0.4 fF on a phase input to 3.1 fF on the long mirror gate lines pg and ngd. A
block's net then gets 1.3 fF to VSS for each device terminal on it inside the block
(drain, gate and source of a MOS, each end of a resistor or capacitor, no bulk). A net
that joins two or more blocks in circuits/busro.sp gets another 10 fF for its route,
about half of the core's pg line, which spans the core.

The loads stand at the end of each block file under the comment "estimated wire loads"
and at the end of circuits/busro.sp under "estimated routes". They are written by
``make wire-loads`` (scripts/wire_loads.py --write) and checked by the test
tests/test_wire_loads.py, which fails when a block no longer matches the rule. A block
that gets a layout key in signoff/busro.toml loses its loads at the next ``make
wire-loads``. Supply rails carry none.
