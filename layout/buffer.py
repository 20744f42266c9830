"""Dummy node buffer layout"""

from prims import (METAL, NWELL, PSD, SD, TGO, box, column, label, mim, mos, ring, stack, start, strap, wire,
                   write)

start("buffer")

# Set the row heights from the top of the well tie down
RING_TOP = 0.0
PM_TOP = RING_TOP - SD - 0.8
PM_B = PM_TOP - 2
NTAP_B = PM_B - 1.4 - SD
WELL_B = NTAP_B - 0.62
PTAP_T = WELL_B - 1.0
NL_TOP = PTAP_T - SD - 0.8
NL_B = NL_TOP - 2
NO_HEAD = NL_B - 3.58
NO_TOP = NO_HEAD - 0.33
NO_B = NO_TOP - 10
PTAP_B = NO_B - 3.37
RIGHT = 35.4
WELL_RIGHT = 28.6

# Set the channel tracks between the logic row and the output row
EN_Y = NL_B - 0.93
GN_Y = NL_B - 1.53
GP_Y = NL_B - 2.13
VCTRL_Y = NL_B - 2.98

# Draw ties, wells, implant and thick oxide
ring(0, NTAP_B, WELL_RIGHT, RING_TOP)
ring(0, PTAP_B, RIGHT, PTAP_T, PSD)
box(NWELL, -0.62, WELL_B, WELL_RIGHT + 0.62, RING_TOP + 0.62)
box(PSD, 1.0, PM_B - 0.4, WELL_RIGHT - 1.0, PM_TOP + 0.4)
box(TGO, -1.0, PTAP_B - 0.5, RIGHT + 1.0, RING_TOP + 1.0)


def diode(strip, head_y, gate_left):
    """Tie a mirror diode's drain strip to its gate contact line."""
    strap(strip, head_y - 0.18, PM_B + 0.3)
    box(METAL[1], strip - 0.18, head_y - 0.18, gate_left, head_y + 0.18)


# Draw the PMOS row: enable inverter, bias gates, bias mirror and load mirror
strips, _, pm_head = mos(1.4, PM_B, 1, 0.5, ["en_h"], "bottom")
strap(strips[0], PM_B + 0.5, RING_TOP - 0.1)
stack(strips[1], PM_B + 0.5, 1, 3)
enb_top = strips[1]

strips, _, _ = mos(3.9, PM_B, 0.5, 0.5, ["en_h", "en_h"], "bottom")
box(METAL[1], 2.0, pm_head - 0.18, 6.1, pm_head + 0.18)
strap(strips[1], PM_B + 0.3, RING_TOP - 0.1)
strap(strips[0], PM_B + 0.3, PM_B + 1.55)
strap(strips[2], PM_B + 0.3, PM_B + 0.9)
stack(strips[0], PM_B + 1.4, 1, 2)
stack(strips[2], PM_B + 0.75, 1, 2)
pbl_left, gp_top = strips[0], strips[2]

strips, _, _ = mos(7.6, PM_B, 2, 2, ["pbl", "pbl"], "bottom")
diode(strips[0], pm_head, 8.2)
strap(strips[1], PM_TOP - 0.2, RING_TOP - 0.1)
stack(strips[0], PM_B + 1.4, 1, 2)
stack(strips[2], PM_B + 0.8, 1, 3)

strips, _, _ = mos(21.4, PM_B, 2, 2, ["o1", "o1"], "bottom")
diode(strips[0], pm_head, 22.0)
strap(strips[1], PM_TOP - 0.2, RING_TOP - 0.1)
stack(strips[0], PM_B + 1.0, 1, 3)
stack(strips[2], PM_B + 1.0, 1, 3)

# Run pbl and gp along the PMOS row
wire(2, [(pbl_left, PM_B + 1.4), (12.5, PM_B + 1.4)])
wire(2, [(gp_top, PM_B + 0.75), (9.3, PM_B + 0.75)])

# Draw the NMOS logic row: enable inverter and clamp, bias gates, bias sinks and tail
strips, gates, nl_head = mos(1.4, NL_B, 0.5, 0.6, ["en_h", "enb"], "bottom")
strap(strips[1], NL_B + 0.3, PTAP_T - SD + 0.1)
strap(strips[0], NL_B + 0.3, NL_B + 1.27)
strap(strips[2], NL_B + 0.3, NL_B + 1.57)
stack(strips[0], NL_B + 1.12, 1, 2)
stack(strips[2], NL_B + 1.42, 1, 3)
wire(2, [(strips[0], NL_B + 1.12), (3.5, NL_B + 1.12), (3.5, nl_head), (6.1, nl_head)])
stack(3.5, nl_head, 1, 2)
stack(6.1, nl_head, 1, 2)

# Join en_h under the logic row
wire(2, [(2.3, nl_head), (2.3, EN_Y), (7.3, EN_Y), (7.3, nl_head)])
stack(2.3, nl_head, 1, 2)
stack(7.3, nl_head, 1, 2)

strips, _, _ = mos(5.2, NL_B, 1, 0.6, ["enb", "en_h"], "bottom")
strap(strips[0], NL_B + 0.8, PTAP_T - SD + 0.1)
stack(strips[1], NL_B + 0.5, 1, 2)
wire(2, [(strips[1], NL_B + 0.5), (8.6, NL_B + 0.5), (8.6, nl_head), (10.1, nl_head)])
stack(10.1, nl_head, 1, 2)
label("nbias", 1, strips[2], NL_B + 0.5)

strips, _, _ = mos(9.0, NL_B, 2, 1, ["nbl", "nbl"], "bottom")
strap(strips[1], NL_TOP - 0.2, PTAP_T - SD + 0.1)
box(METAL[1], 12.2, nl_head - 0.18, 14.2, nl_head + 0.18)

strips, _, _ = mos(13.6, NL_B, 2, 1, ["nbl"], "bottom")
strap(strips[0], NL_TOP - 0.2, PTAP_T - SD + 0.1)
stack(strips[1], NL_B + 0.4, 1, 2)

# Draw the input pair, B A A B with a dummy at each end tied to vctrl
strips, _, _ = mos(16.6, NL_B, 2, 1, ["vctrl", "dummy", "vmid", "vmid", "dummy", "vctrl"], "bottom",
                   tied=(0, 5))
for x in (strips[0], strips[1], strips[5], strips[6]):
    stack(x, NL_B + 1.6, 1, 2)
for x in (strips[2], strips[4]):
    stack(x, NL_B + 0.4, 1, 2)
stack(strips[3], NL_B + 1.0, 1, 3)
wire(2, [(strips[0], NL_B + 1.6), (26.9, NL_B + 1.6)])
wire(2, [(15.5, NL_B + 0.4), (strips[4], NL_B + 0.4)])
stack(19.3, nl_head, 1, 2)
stack(24.1, nl_head, 1, 3)
wire(2, [(19.3, nl_head), (24.1, nl_head)])
label("vmid", 1, 21.7, nl_head)

# Draw the output row: vctrl follower in its own well
box(NWELL, 1.3, NO_B - 2.02, 9.14, NO_HEAD + 2.09)
ring(1.92, NO_B - 1.4, 8.52, NO_HEAD + 1.47)
box(PSD, 2.92, NO_TOP - 8.4, 7.52, NO_TOP + 0.4)
strips, _, _ = mos(3.32, NO_TOP - 8, 8, 1, ["vctrl", "vctrl"], "top", head_y=NO_HEAD)
strap(strips[1], NO_TOP - 7.85, NO_B - 0.9)
for x in (strips[0], strips[2]):
    stack(x, NO_TOP - 7, 1, 2)
wire(2, [(0.3, NO_TOP - 7), (strips[2], NO_TOP - 7)])
stack(0.3, NO_TOP - 7, 1, 2)
column(5.72, [(NO_HEAD, 1), (VCTRL_Y, 2)])

# Draw the NMOS output follower
strips, _, _ = mos(9.8, NO_B, 10, 0.6, ["gn"] * 6, "top", head_y=NO_HEAD)
for n, x in enumerate(strips):
    stack(x, NO_B + (1 if n % 2 == 0 else 9), 1, 2)

# Draw the PMOS output follower in its own well
box(NWELL, 18.3, NO_B - 2.02, 29.54, NO_HEAD + 2.09)
ring(18.92, NO_B - 1.4, 28.92, NO_HEAD + 1.47)
box(PSD, 19.92, NO_B - 0.4, 27.92, NO_TOP + 0.4)
strips, _, _ = mos(20.32, NO_B, 10, 0.5, ["gp"] * 6, "top", head_y=NO_HEAD)
for n, x in enumerate(strips):
    if n % 2:
        strap(x, NO_B + 0.15, NO_B - 0.9)
        stack(x, NO_B + 1, 1, 2)
    else:
        stack(x, NO_B + 2, 1, 2)
wire(2, [(strips[0], NO_B + 2), (35.1, NO_B + 2)])
stack(35.1, NO_B + 2, 1, 2)
column(22.27, [(NO_HEAD, 1), (GP_Y, 2)])

# Draw the NMOS level shift for gp
shift, gates, _ = mos(30.2, NO_TOP - 4, 4, 1, ["vctrl", "vctrl"], "top", head_y=NO_HEAD)
stack(shift[0], NO_B + 9, 1, 2)
stack(shift[2], NO_B + 9, 1, 2)
column(shift[1], [(NO_TOP - 1.67, 1), (GP_Y, 2)])
column(gates[1], [(NO_HEAD, 1), (VCTRL_Y, 2)])

# Run the output row's tracks
wire(2, [(10.1, NO_B + 1), (36.2, NO_B + 1)])
wire(2, [(11.3, NO_B + 9), (shift[2], NO_B + 9)])
label("dummy", 2, 30.0, NO_B + 1)

# Run the channel tracks
wire(2, [(4.1, GN_Y), (13.1, GN_Y)])
wire(2, [(9.3, GP_Y), (shift[1], GP_Y)])
wire(2, [(-0.2, VCTRL_Y), (gates[1], VCTRL_Y)])

# Drop the columns between the rows
ptap_top = PTAP_T - SD / 2
ntap_bottom = NTAP_B + SD / 2
column(enb_top, [(PM_B + 0.5, 1), (NL_B + 1.12, 2)])
column(3.4, [(pm_head, 1), (EN_Y, 2)])
column(4.1, [(NL_B + 1.42, 1), (GN_Y, 2), (NO_HEAD + 1.17, 1)])
column(9.3, [(PM_B + 0.75, 2), (NL_B + 1.0, 1), (GP_Y, 2)])
column(12.5, [(PM_B + 1.4, 2), (NL_B + 1.0, 1)])
column(13.1, [(PM_B + 0.8, 1), (GN_Y, 2), (NO_HEAD, 1)])
column(16.1, [(ntap_bottom, 1), (NO_B + 9, 2)])
column(21.7, [(PM_B + 1.0, 1), (NL_B + 1.0, 1)])
column(24.1, [(nl_head, 2), (NO_B + 1, 2)])
column(26.9, [(PM_B + 1.0, 1), (NL_B + 1.6, 2), (VCTRL_Y, 2)])
label("en_h", 3, 3.4, (NTAP_B + PTAP_T) / 2)

# Draw the compensation cap on the left
CAP1 = 12
mim(-2.0 - CAP1, VCTRL_Y - CAP1 / 2, CAP1)
box(METAL[5], -0.7, VCTRL_Y - 0.5, 0.3, VCTRL_Y + 0.5)
stack(-0.2, VCTRL_Y, 2, 6)
box(METAL[6], -3.3, VCTRL_Y - 0.9, 0.6, VCTRL_Y + 0.9)
box(METAL[5], -1.6, PTAP_T - 2.5, 0.8, PTAP_T - 1.5)
stack(0.3, PTAP_T - 2.0, 1, 5)

# Draw the dummy node cap on the right
CAP2 = 25
DUMMY_Y = NO_B + 1
mim(38.0, PTAP_B, CAP2)
box(METAL[5], 35.7, DUMMY_Y - 0.5, 36.7, DUMMY_Y + 0.5)
stack(36.2, DUMMY_Y, 2, 6)
box(METAL[6], 35.4, DUMMY_Y - 0.9, 39.3, DUMMY_Y + 0.9)
box(METAL[5], 34.8, PTAP_T - 2.5, 37.6, PTAP_T - 1.5)
stack(RIGHT - 0.3, PTAP_T - 2.0, 1, 5)

# Label the supplies on their rings
label("VDD", 1, 14.0, RING_TOP - 0.3)
label("VSS", 1, 17.0, PTAP_B + 0.3)

write("build/gds/buffer.gds")
