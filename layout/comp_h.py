"""NMOS-input comparator layout"""

from prims import (CONT, GATPOLY, METAL, NWELL, PSD, TGO, box, column, device, label, mos, pads, ring, square, stack,
                   start, strap, wire, write)

start("comp_h")


# Set the rows and the ring edges
LEFT, RIGHT = -12.0, 33.9
PTAP_B = 0.0
NI_B = 1.2
TAIL_B = 2.8
OUT_B = 4.0
PAIR_B = 8.4
PAIR_W = 4.5
PTAP_T = PAIR_B + PAIR_W + 2.3
WELL_B = PTAP_T + 1.0
NTAP_B = WELL_B + 0.62
LOAD_B = NTAP_B + 2.1
HEAD = LOAD_B - 0.4
TRACK_B, TRACK_EN, TRACK_A = LOAD_B + 1.0, LOAD_B + 1.7, LOAD_B + 2.4
NTAP_T = LOAD_B + 4.6
BUS = PAIR_B - 0.5
LOAD_L, CROSS_L = 0.6, 1.0

# Draw ties, well, implant and thick oxide
ring(LEFT, PTAP_B, RIGHT, PTAP_T, PSD)
ring(LEFT, NTAP_B, RIGHT, NTAP_T)
box(NWELL, LEFT - 0.62, WELL_B, RIGHT + 0.62, NTAP_T + 0.62)
box(PSD, LEFT + 1.0, HEAD - 0.5, RIGHT - 1.0, LOAD_B + 2.4)
box(TGO, LEFT - 1.0, PTAP_B - 0.5, RIGHT + 1.0, NTAP_T + 1.0)

# Draw the always-on pull-down of the first buffer stage
# Its gate is contacted at one point only, so that VSS strips can cross it on Metal1.
NI_X = 7.2
strips, _, ni_head = mos(NI_X, NI_B, 0.3, 20, ["VDD"], "top", head_y=NI_B + 0.7, bare=True)
pads(strips, NI_B, 0.3)
ni_y1 = strips[1]
strap(strips[0], PTAP_B + 0.3, NI_B + 0.28)
square(CONT, 24.9, ni_head, 0.16)
square(METAL[1], 24.9, ni_head, 0.36)
column(24.9, [(ni_head, 1), (NTAP_B + 0.3, 1)])

# Draw the tail units and the enable switch
strips, _, tail_head = mos(-5.1, TAIL_B, 4, 1, ["nbias"] * 6, "top")
for x in strips[::2]:
    strap(x, PTAP_B + 0.3, TAIL_B + 0.2)
for x in strips[1::2]:
    stack(x, TAIL_B + 1.0, 1, 2)
label("nbias", 1, 0, tail_head)
ts, tail, en_gate, en_head = device(6.3, TAIL_B, 4, 0.6, "en_h", "top")
stack(ts, TAIL_B + 1.0, 1, 2)
wire(2, [(strips[1], TAIL_B + 1.0), (ts, TAIL_B + 1.0)])
stack(tail, TAIL_B + 3.2, 1, 2)
wire(2, [(tail, TAIL_B + 3.2), (tail, BUS)])
stack(tail, BUS, 1, 2)

# Draw the input pair
# Each side is four 4.5u fingers in the order A A B B B B A A, so every drain strip
# is shared and the a and b junctions stay small. The end dummies sit on tail.
gates = ["tail", "tri", "tri", "vh", "vh", "vh", "vh", "tri", "tri", "tail"]
strips, _, pair_head = mos(-8.3, PAIR_B, PAIR_W, 1, gates, "top", tied=(0, 9))
nets = ["tail", "tail", "a", "tail", "b", "tail", "b", "tail", "a", "tail", "tail"]
for x, net in zip(strips, nets):
    if net == "tail":
        strap(x, BUS - 0.15, PAIR_B + 0.2)
    else:
        stack(x, PAIR_B + (0.45 if net == "a" else 1.05), 1, 2)
box(METAL[1], strips[0] - 0.18, BUS - 0.15, strips[-1] + 0.18, BUS + 0.15)
wire(2, [(-4.8, PAIR_B + 0.45), (4.8, PAIR_B + 0.45)])
wire(2, [(-1.6, PAIR_B + 1.05), (1.6, PAIR_B + 1.05)])

# Bring tri and vh out to the left edge
for x in (-4.8, 4.8):
    stack(x, pair_head, 1, 2)
wire(2, [(LEFT - 0.3, pair_head), (4.8, pair_head)])
label("tri", 2, LEFT, pair_head)
strap(0, pair_head, pair_head + 0.92)
stack(0, pair_head + 0.77, 1, 2)
wire(2, [(LEFT - 0.3, pair_head + 0.77), (0, pair_head + 0.77)])
label("vh", 2, LEFT, pair_head + 0.77)

# Draw the cross pair and the diodes, each common-centroid
# Cross pair XA XB XB XA and diodes DA DB DB DA share the a and b strips at their ends
# and middles. A dummy poly line closes each end of both rows.
cross, cross_gates, _ = mos(-9.6, LOAD_B, 0.3, CROSS_L, ["b", "a", "a", "b"], "bottom", head_y=HEAD)
pads(cross, LOAD_B, 0.3)
diode, diode_gates, _ = mos(-0.2, LOAD_B, 0.3, LOAD_L, ["a", "b", "b", "a"], "bottom", tied=(0, 3),
                            head_y=HEAD)
pads(diode, LOAD_B, 0.3)
strap(diode[2], HEAD, LOAD_B + 0.15)
for x0, length, count in ((-9.6, CROSS_L, 4), (-0.2, LOAD_L, 4)):
    for x in (x0 - 0.25 - length, x0 + count * length + (count + 1) * 0.6 + 0.25):
        box(GATPOLY, x, LOAD_B - 0.18, x + length, LOAD_B + 0.48)

# Draw the disable pull-ups, the fold and the output stage
fold, fold_gates, _ = mos(6.4, LOAD_B, 0.325, LOAD_L, ["a", "a"], "bottom", head_y=HEAD)
pads(fold, LOAD_B, 0.325)
ua_a, ua_vdd, ua_gate, _ = device(9.8, LOAD_B, 0.5, 0.5, "en_h", "bottom", head_y=HEAD)
ub_vdd, ub_b, ub_gate, _ = device(11.75, LOAD_B, 0.5, 0.5, "en_h", "bottom", head_y=HEAD)
upper, upper_gates, _ = mos(13.8, LOAD_B, 0.3, LOAD_L, ["b"] * 8, "bottom", head_y=HEAD)
pads(upper, LOAD_B, 0.3)
uy_y, uy_vdd, uy_gate, _ = device(24.7, LOAD_B, 0.5, 0.5, "en_h", "bottom", head_y=HEAD)

# Draw the buffer PMOS
pi_vdd, pi_y1, pi_gate, _ = device(26.7, LOAD_B, 1.2, 0.5, "y", "bottom", head_y=HEAD)
p4_vdd, p4_y2, p4_gate, _ = device(28.7, LOAD_B, 1.0, 0.5, "y1", "bottom", head_y=HEAD)
p5_vdd, p5_out, p5_gate, _ = device(30.8, LOAD_B, 2.0, 0.5, "y2", "bottom", head_y=HEAD)

# Tie every PMOS source to the ring above
sources = [cross[1], cross[3], diode[1], diode[3], ua_vdd, fold[1], ub_vdd, uy_vdd, pi_vdd, p4_vdd, p5_vdd]
sources += upper[1::2]
for x in sources:
    strap(x, LOAD_B + 0.15, NTAP_T - 0.3)

# Join the load drains on their tracks
# The a and b tracks run on Metal4, clear of the Metal1 source straps below.
for x in (ua_a, cross[0], cross[4], diode[0], diode[4]):
    strap(x, LOAD_B + 0.15, TRACK_A + 0.15)
    stack(x, TRACK_A, 1, 4)
for x in (cross[2], diode[2], ub_b):
    strap(x, LOAD_B + 0.15, TRACK_B + 0.15)
    stack(x, TRACK_B, 1, 4)
wire(4, [(cross[0], TRACK_A), (ua_a, TRACK_A)])
wire(4, [(cross_gates[0], TRACK_B), (upper_gates[0], TRACK_B)])
wire(2, [(en_gate, TRACK_EN), (uy_gate, TRACK_EN)])

# Lift each gate to its track
for x, track in ((cross_gates[0], TRACK_B), (cross_gates[3], TRACK_B), (cross_gates[1], TRACK_A),
                 (fold_gates[1], TRACK_A), (upper_gates[0], TRACK_B)):
    column(x, [(HEAD, 1), (track, 3)])
    stack(x, track, 3, 4)
for x in (ua_gate, uy_gate):
    column(x, [(HEAD, 1), (TRACK_EN, 2)])
box(METAL[1], ua_gate, HEAD - 0.18, ub_gate, HEAD + 0.18)

# Run a and b up from the pair
column(-2.2, [(PAIR_B + 0.45, 2), (TRACK_A, 3)])
stack(-2.2, TRACK_A, 3, 4)
column(0.7, [(PAIR_B + 1.05, 2), (TRACK_B, 3)])
stack(0.7, TRACK_B, 3, 4)

# Run en_h up from the enable switch
column(en_gate, [(en_head, 1), (TRACK_EN, 2)])
label("en_h", 3, en_gate, TRACK_EN)

# Draw the fold diode and the output NMOS
# One row of four fingers: the diode and three copies, strips xa VSS y VSS y.
out, out_gates, out_head = mos(9.0, PAIR_B, 0.4, 0.6, ["xa"] * 4, "top", head_y=PAIR_B + 1.48)
pads(out, PAIR_B, 0.4)
nd_xa = out[0]
strap(nd_xa, PAIR_B + 0.15, out_head)
box(METAL[1], nd_xa - 0.18, out_head - 0.18, out_gates[0], out_head + 0.18)
for x in (out[1], out[3]):
    strap(x, PTAP_B + 0.3, PAIR_B + 0.2)

# Draw the buffer NMOS
n4_vss, n4_y2, n4_gate, buf_head = device(28.6, OUT_B, 0.5, 0.6, "y1", "top", head_y=OUT_B + 1.33)
n5_vss, n5_out, n5_gate, _ = device(30.7, OUT_B, 1.0, 0.6, "y2", "top", head_y=buf_head)
for x in (n4_vss, n5_vss):
    strap(x, PTAP_B + 0.3, OUT_B + 0.2)

# Run xa up to the fold
column(nd_xa, [(PAIR_B + 0.2, 1), (LOAD_B + 0.3, 2)])
for x in fold[::2]:
    strap(x, LOAD_B + 0.1, LOAD_B + 0.5)
    stack(x, LOAD_B + 0.3, 1, 2)
wire(2, [(fold[0], LOAD_B + 0.3), (nd_xa, LOAD_B + 0.3)])

# Join y across the output NMOS, the output PMOS, its pull-up and the buffer gate
# y runs low across the drains, away from the a and b tracks.
stack(out[2], PAIR_B + 0.2, 1, 2)
stack(out[4], PAIR_B + 0.2, 1, 2)
wire(2, [(out[2], PAIR_B + 0.2), (out[4], PAIR_B + 0.2)])
column(out[4], [(PAIR_B + 0.2, 2), (LOAD_B + 0.2, 2)])
for x in upper[::2] + [uy_y]:
    strap(x, LOAD_B, LOAD_B + 0.4)
    stack(x, LOAD_B + 0.2, 1, 2)
stack(pi_gate, HEAD, 1, 2)
wire(2, [(upper[0], LOAD_B + 0.2), (pi_gate, LOAD_B + 0.2), (pi_gate, HEAD)])

# Run the buffer nets between the rows
column(pi_y1, [(NI_B + 0.15, 1), (buf_head, 2), (HEAD - 0.6, 2), (LOAD_B + 0.9, 1)])
column(p4_y2, [(OUT_B + 0.25, 1), (buf_head, 2), (HEAD, 2), (LOAD_B + 0.5, 1)])
column(p5_out, [(OUT_B + 0.5, 1), (LOAD_B + 1.0, 1)])
label("set_h", 3, p5_out, LOAD_B + 1.0)

# Reach the buffer gates
# P4's gate is taken below the head line, which is too crowded beside the y via.
strap(p4_gate, HEAD - 0.72, HEAD)
stack(p4_gate, HEAD - 0.6, 1, 2)
for x, y in ((p5_gate, HEAD), (n4_gate, buf_head), (n5_gate, buf_head)):
    stack(x, y, 1, 2)
wire(2, [(pi_y1, HEAD - 0.6), (p4_gate, HEAD - 0.6)])
wire(2, [(p4_y2, HEAD), (p5_gate, HEAD)])
wire(2, [(pi_y1, buf_head), (n4_gate, buf_head)])
wire(2, [(p4_y2, buf_head), (n5_gate, buf_head)])

# Label the supplies on their rings
label("VDD", 1, 0, NTAP_T - 0.3)
label("VSS", 1, 0, PTAP_B + 0.3)

write("build/gds/comp_h.gds")
