"""NMOS-input comparator layout"""

from prims import (CONT, METAL, NWELL, PSD, TGO, box, column, device, label, mos, pads, ring, square, stack, start,
                   strap, wire, write)

start("comp_h")


# Set the rows and the ring edges
LEFT, RIGHT = -9.7, 18.9
PTAP_B, PTAP_T = 0.0, 12.2
NI_B = 1.2
TAIL_B = 2.8
PAIR_B = 8.4
OUT_B = 4.0
WELL_B = PTAP_T + 1.0
NTAP_B = WELL_B + 0.62
LOAD_B = 15.6
NTAP_T = 20.2
HEAD = LOAD_B - 0.33
TRACK_A, TRACK_B, TRACK_EN = 16.6, 17.5, 18.4
BUS = PAIR_B - 0.5

# Draw ties, well, implant and thick oxide
ring(LEFT, PTAP_B, RIGHT, PTAP_T, PSD)
ring(LEFT, NTAP_B, RIGHT, NTAP_T)
box(NWELL, LEFT - 0.62, WELL_B, RIGHT + 0.62, NTAP_T + 0.62)
box(PSD, -5.8, HEAD - 0.5, 17.9, 18.4)
box(TGO, LEFT - 1.0, PTAP_B - 0.5, RIGHT + 1.0, NTAP_T + 1.0)

# Draw the always-on pull-down of the first buffer stage
# Its gate is contacted at one point only, so that VSS strips can cross it on Metal1.
strips, _, ni_head = mos(-7.8, NI_B, 0.3, 20, ["VDD"], "top", head_y=NI_B + 0.7, bare=True)
pads(strips, NI_B, 0.3)
strap(strips[0], PTAP_B + 0.3, NI_B + 0.28)
square(CONT, 9.9, ni_head, 0.16)
square(METAL[1], 9.9, ni_head, 0.36)
column(9.9, [(ni_head, 1), (NTAP_B + 0.3, 1)])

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
# Each side is four 1.5u fingers in the order A A B B B B A A, so every drain strip
# is shared and the a and b junctions stay small. The end dummies sit on tail.
gates = ["tail", "tri", "tri", "vh", "vh", "vh", "vh", "tri", "tri", "tail"]
strips, _, pair_head = mos(-8.3, PAIR_B, 1.5, 1, gates, "top", tied=(0, 9))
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

# Draw the loads, mirrored about the pair's axis
# The diodes share one source strip on the axis. Drains reach the tracks above the
# row and sources run up to the ring.
(da_a, d_vdd, db_b), _, _ = mos(-1.4, LOAD_B, 0.6, 0.5, ["a", "b"], "bottom", tied=(0, 1), head_y=HEAD)
xa_vdd, xa_a, xa_gate, _ = device(-3.4, LOAD_B, 0.3, 0.5, "b", "bottom", head_y=HEAD)
xb_b, xb_vdd, xb_gate, _ = device(1.7, LOAD_B, 0.3, 0.5, "a", "bottom", head_y=HEAD)
ua_vdd, ua_a, ua_gate, _ = device(-5.4, LOAD_B, 0.5, 0.5, "en_h", "bottom", head_y=HEAD)
ub_b, ub_vdd, ub_gate, _ = device(3.7, LOAD_B, 0.5, 0.5, "en_h", "bottom", head_y=HEAD)

# Draw the fold and the output stage
p2_vdd, p2_xa, p2_gate, _ = device(5.7, LOAD_B, 0.6, 0.5, "a", "bottom", head_y=HEAD)
p3_vdd, p3_y, p3_gate, _ = device(7.7, LOAD_B, 2.4, 0.5, "b", "bottom", head_y=HEAD)
uy_y, uy_vdd, uy_gate, _ = device(9.7, LOAD_B, 0.5, 0.5, "en_h", "bottom", head_y=HEAD)
box(METAL[1], p3_y - 0.18, LOAD_B + 0.1, uy_y + 0.18, LOAD_B + 0.4)

# Draw the buffer PMOS
pi_vdd, pi_y1, pi_gate, _ = device(11.7, LOAD_B, 1.2, 0.5, "y", "bottom", head_y=HEAD)
p4_vdd, p4_y2, p4_gate, _ = device(13.7, LOAD_B, 1.0, 0.5, "y1", "bottom", head_y=HEAD)
p5_vdd, p5_out, p5_gate, _ = device(15.8, LOAD_B, 2.0, 0.5, "y2", "bottom", head_y=HEAD)

# Tie every PMOS source to the ring above
for x in (d_vdd, xa_vdd, xb_vdd, ua_vdd, ub_vdd, p2_vdd, p3_vdd, uy_vdd, pi_vdd, p4_vdd, p5_vdd):
    strap(x, LOAD_B + 0.15, NTAP_T - 0.3)

# Join the load drains on their tracks
for x in (ua_a, xa_a, da_a):
    strap(x, LOAD_B + 0.15, TRACK_A + 0.15)
    stack(x, TRACK_A, 1, 2)
for x in (db_b, xb_b, ub_b):
    strap(x, LOAD_B + 0.15, TRACK_B + 0.15)
    stack(x, TRACK_B, 1, 2)
wire(2, [(ua_a, TRACK_A), (p2_gate, TRACK_A)])
wire(2, [(xa_gate, TRACK_B), (p3_gate, TRACK_B)])
wire(2, [(ua_gate, TRACK_EN), (uy_gate, TRACK_EN)])

# Lift each gate to its track
for x, track in ((xa_gate, TRACK_B), (xb_gate, TRACK_A), (ua_gate, TRACK_EN), (ub_gate, TRACK_EN),
                 (p2_gate, TRACK_A), (p3_gate, TRACK_B), (uy_gate, TRACK_EN)):
    column(x, [(HEAD, 1), (track, 2)])

# Run a and b up from the pair
column(-1.55, [(PAIR_B + 0.45, 2), (TRACK_A, 2)])
column(1.55, [(PAIR_B + 1.05, 2), (TRACK_B, 2)])

# Run en_h up from the enable switch
column(en_gate, [(en_head, 1), (TRACK_EN, 2)])
label("en_h", 3, en_gate, TRACK_EN)

# Draw the fold diode and the output NMOS
nd_xa, nd_vss, nd_gate, out_head = device(9.0, PAIR_B, 0.4, 0.6, "xa", "top", head_y=PAIR_B + 1.48)
n3_vss, n3_y, n3_gate, _ = device(11.05, PAIR_B, 1.15, 0.6, "xa", "top", head_y=out_head)
box(METAL[1], nd_xa - 0.18, out_head - 0.18, n3_gate + 0.3, out_head + 0.18)
strap(nd_xa, PAIR_B + 0.15, out_head)
for x in (nd_vss, n3_vss):
    strap(x, PTAP_B + 0.3, PAIR_B + 0.2)

# Draw the buffer NMOS
n4_vss, n4_y2, n4_gate, buf_head = device(13.6, OUT_B, 0.5, 0.6, "y1", "top", head_y=OUT_B + 1.33)
n5_vss, n5_out, n5_gate, _ = device(15.7, OUT_B, 1.0, 0.6, "y2", "top", head_y=buf_head)
for x in (n4_vss, n5_vss):
    strap(x, PTAP_B + 0.3, OUT_B + 0.2)

# Run xa and y up to the PMOS row
column(nd_xa, [(PAIR_B + 0.2, 1), (LOAD_B + 0.3, 2)])
stack(p2_xa, LOAD_B + 0.3, 1, 2)
wire(2, [(p2_xa, LOAD_B + 0.3), (nd_xa, LOAD_B + 0.3)])
column(n3_y, [(PAIR_B + 0.57, 1), (HEAD, 1), (LOAD_B + 0.25, 2)])
stack(uy_y, LOAD_B + 0.25, 1, 2)
wire(2, [(uy_y, LOAD_B + 0.25), (n3_y, LOAD_B + 0.25)])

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
