"""PMOS-input comparator layout"""

from prims import (CONT, METAL, NWELL, PSD, TGO, box, column, device, label, mos, pads, ring, square, stack, start,
                   strap, wire, write)

start("comp_l")


# Set the rows and the ring edges
LEFT, RIGHT = -9.7, 18.85
PAIR_W, PAIR_L = 7, 0.6
NTAP_B, NTAP_T = 0.0, 21.8
PI_B = 1.2
TAIL_B = 2.8
OUT_B = 6.0
PAIR_B = 12.4
PAIR_TOP = PAIR_B + PAIR_W
WELL_T = NTAP_T + 0.62
PTAP_B = WELL_T + 1.0
LOAD_B = WELL_T + 2.78
PTAP_T = LOAD_B + 3.2
HEAD = LOAD_B - 0.33
HOP = LOAD_B + 1.0
TRACK_EN = LOAD_B + 1.9
RING_B = PTAP_T + 0.4
RING_LEFT = -10.9
ROW_L = RING_B + 1.7
LOAD_TRACKS = ["a", "cb", "db", "b", "da", "ca", "VSS"]
TRACK = {net: ROW_L + 1.2 + 0.8 * n for n, net in enumerate(LOAD_TRACKS)}
ROW_U = TRACK["VSS"] + 0.8
RING_T = ROW_U + 2.1
SIZES = {"x": (0.3, 2.5), "d": (0.6, 1.2)}
BLOCK_W = 2 * 2.2 + 2 * sum(length for _, length in SIZES.values()) + 4 * 1.2 + 5 * 0.6
COLUMN_B = BLOCK_W / 2 - 2.8 - SIZES["x"][1] - 1.5
COLUMN_A = -COLUMN_B
BUS = PAIR_B - 0.5

# Draw ties, well, implant and thick oxide
ring(LEFT, NTAP_B, RIGHT, NTAP_T)
ring(LEFT, PTAP_B, RIGHT, PTAP_T, PSD)
box(NWELL, LEFT - 0.62, NTAP_B - 0.62, RIGHT + 0.62, WELL_T)
box(PSD, -8.8, PI_B - 0.45, 17.8, PAIR_B + PAIR_W + 0.95)
box(TGO, RING_LEFT - 1.0, NTAP_B - 1.0, RIGHT + 1.0, RING_T + 0.5)

# Draw the gated pull-up of the first buffer stage
# Its gate is contacted at one point only, so that VDD strips can cross it on Metal1.
strips, _, pi_head = mos(-7.9, PI_B, 0.3, 20, ["en_b"], "top", head_y=PI_B + 0.7, bare=True)
pads(strips, PI_B, 0.3)
strap(strips[0], NTAP_B + 0.3, PI_B + 0.28)
pi_vdd, pi_y1 = strips

# Draw the tail units and the enable switch
strips, _, tail_head = mos(-5.1, TAIL_B, 8, 1, ["pbias"] * 6, "top")
for x in strips[::2]:
    strap(x, NTAP_B + 0.3, TAIL_B + 0.2)
for x in strips[1::2]:
    stack(x, TAIL_B + 1.0, 1, 2)
label("pbias", 1, 0, tail_head)

# Draw the short seventh tail unit apart, on the left
# Its gate rises to the tail's gate line on Metal3, clear of the pull-up's gate.
t7_vdd, t7_ts, t7_gate, t7_head = device(-8.6, TAIL_B, 1.5, 1, "pbias", "top")
strap(t7_vdd, NTAP_B + 0.3, TAIL_B + 0.2)
stack(t7_ts, TAIL_B + 1.0, 1, 2)
column(t7_gate, [(t7_head, 1), (tail_head, 2)])
stack(strips[2], tail_head, 1, 2)
wire(2, [(t7_gate, tail_head), (strips[2], tail_head)])
ts, tail, en_gate, en_head = device(5.6, TAIL_B, 4, 0.5, "en_b", "top")
stack(ts, TAIL_B + 1.0, 1, 2)
wire(2, [(t7_ts, TAIL_B + 1.0), (ts, TAIL_B + 1.0)])

# Take tail clear of the enable gate's via before it rises to the bus
stack(tail, TAIL_B + 3.2, 1, 2)
wire(2, [(tail, TAIL_B + 3.2), (tail + 0.4, TAIL_B + 3.2), (tail + 0.4, BUS)])
stack(tail + 0.4, BUS, 1, 2)

# Draw the input pair
# Each side is four 7u fingers in the order A A B B B B A A, so every drain strip
# is shared and the a and b junctions stay small. The end dummies sit on tail.
gates = ["tail", "tri", "tri", "vl", "vl", "vl", "vl", "tri", "tri", "tail"]
strips, _, pair_head = mos(-6.3, PAIR_B, PAIR_W, PAIR_L, gates, "top", tied=(0, 9))
nets = ["tail", "tail", "a", "tail", "b", "tail", "b", "tail", "a", "tail", "tail"]
for x, net in zip(strips, nets):
    if net == "tail":
        strap(x, BUS - 0.15, PAIR_B + 0.2)
    else:
        stack(x, PAIR_TOP - (0.5 if net == "a" else 1.3), 1, 2)
box(METAL[1], strips[0] - 0.18, BUS - 0.15, tail + 0.58, BUS + 0.15)
wire(2, [(-3.6, PAIR_TOP - 0.5), (3.6, PAIR_TOP - 0.5)])
wire(2, [(-1.2, PAIR_TOP - 1.3), (COLUMN_B, PAIR_TOP - 1.3)])

# Bring tri and vl out to the left edge
for x in (-3.6, 3.6):
    stack(x, pair_head, 1, 2)
wire(2, [(LEFT - 0.3, pair_head), (3.6, pair_head)])
label("tri", 2, LEFT, pair_head)
strap(0, pair_head, pair_head + 0.92)
stack(0, pair_head + 0.77, 1, 2)
wire(2, [(LEFT - 0.3, pair_head + 0.77), (0, pair_head + 0.77)])
label("vl", 2, LEFT, pair_head + 0.77)

# Draw the fold diode and the output PMOS beside the pair
# Their heads face the tail so that the sources can run up to the ring.
pd_xa, pd_vdd, pd_gate, fold_head = device(8.4, PAIR_B, 1.05, 0.875, "xa", "bottom")
p3_vdd, p3_y, p3_gate, _ = device(11.0, PAIR_B, 2.18, 0.5, "xa", "bottom", head_y=fold_head)
box(METAL[1], pd_xa - 0.18, fold_head - 0.18, p3_gate + 0.25, fold_head + 0.18)
strap(pd_xa, fold_head, PAIR_B + 0.15)
for x in (pd_vdd, p3_vdd):
    strap(x, PAIR_B + 0.15, NTAP_T - 0.3)

# Draw the y pull-up, the buffer PMOS and the enable inverter PMOS
uy_vdd, uy_y, uy_gate, low_head = device(11.0, OUT_B + 1.5, 0.5, 0.5, "en_h", "top", head_y=OUT_B + 2.33)
po_vdd, po_out, po_gate, po_head = device(13.65, OUT_B, 2, 0.5, "y1", "bottom")
pe_vdd, pe_enb, pe_gate, _ = device(15.75, OUT_B + 1.0, 1, 0.5, "en_h", "top", head_y=low_head)
strap(uy_vdd, NTAP_B + 0.3, OUT_B + 1.7)
strap(pe_vdd, NTAP_B + 0.3, OUT_B + 1.3)
strap(po_vdd, OUT_B + 1.8, NTAP_T - 0.3)

# Draw the disable clamps and the gain stage's inputs under the a and b runs
# Each clamp's drain sits on its run, so that a and b need no track of their own here.
ma_vss, ma_a, ma_gate, _ = device(COLUMN_A - 1.5, LOAD_B, 0.5, 0.6, "en_b", "bottom", head_y=HEAD)
mb_b, mb_vss, mb_gate, _ = device(COLUMN_B - 0.3, LOAD_B, 0.5, 0.6, "en_b", "bottom", head_y=HEAD)
n2_vss, n2_xa, n2_gate, _ = device(COLUMN_A - 4.8, LOAD_B, 0.7, 1.8, "a", "bottom", head_y=HEAD)
n3_vss, n3_y, n3_gate, _ = device(COLUMN_B + 1.8, LOAD_B, 1.6, 0.9, "b", "bottom", head_y=HEAD)

# Draw the buffer NMOS and the enable inverter NMOS
ni_vss, ni_y1, ni_gate, _ = device(11.5, LOAD_B, 1.2, 0.6, "y", "bottom", head_y=HEAD)
no_vss, no_out, no_gate, _ = device(13.55, LOAD_B, 1.0, 0.6, "y1", "bottom", head_y=HEAD)
ne_vss, ne_enb, ne_gate, _ = device(15.65, LOAD_B, 0.5, 0.6, "en_h", "bottom", head_y=HEAD)

# Tie every NMOS source to the ring above
for x in (ma_vss, mb_vss, n2_vss, n3_vss, ni_vss, no_vss, ne_vss):
    strap(x, LOAD_B + 0.15, PTAP_T - 0.3)

# Run a and b up from the pair to the clamps, the gain stage and the loads
for drain, gate, run, low in ((ma_a, n2_gate, COLUMN_A, PAIR_TOP - 0.5), (mb_b, n3_gate, COLUMN_B, PAIR_TOP - 1.3)):
    strap(drain, LOAD_B + 0.15, HOP + 0.15)
    column(run, [(low, 2), (HOP, 1), (TRACK["a" if run < 0 else "b"], 2)])
    column(gate, [(HEAD, 1), (HOP, 2)])
    wire(2, [(gate, HOP), (run, HOP)])

# Lift the clamp gates to the enable track
wire(2, [(ma_gate, TRACK_EN), (ne_enb, TRACK_EN)])
for x in (ma_gate, mb_gate):
    column(x, [(HEAD, 1), (TRACK_EN, 2)])

# Run en_b from both inverter drains and both PMOS gates to the track
square(CONT, en_gate, pi_head, 0.16)
square(METAL[1], en_gate, pi_head, 0.36)
column(en_gate, [(pi_head, 1), (en_head, 1), (TRACK_EN, 2)])
column(pe_enb, [(OUT_B + 1.5, 1), (LOAD_B + 0.25, 1), (TRACK_EN, 2)])

# Run en_h to the three gates that take it
column(pe_gate, [(low_head, 1), (HEAD, 1)])
stack(uy_gate, low_head, 1, 2)
wire(2, [(uy_gate, low_head), (pe_gate, low_head)])
label("en_h", 3, pe_gate, (low_head + HEAD) / 2)

# Run xa up to the fold
# It drops to Metal2 below the row, because the output gate's column takes the straight way.
column(pd_xa, [(PAIR_B + 0.3, 1), (HEAD - 0.57, 2)])
stack(n2_xa, LOAD_B + 0.3, 1, 2)
wire(2, [(pd_xa, HEAD - 0.57), (n2_xa, HEAD - 0.57), (n2_xa, LOAD_B + 0.3)])

# Run y from both pull-ups to the output NMOS and the buffer gate
column(p3_y, [(OUT_B + 1.75, 1), (PAIR_B + 1.0, 1), (HEAD, 1), (LOAD_B + 0.4, 2)])
stack(n3_y, LOAD_B + 0.4, 1, 2)
wire(2, [(n3_y, LOAD_B + 0.4), (p3_y, LOAD_B + 0.4)])

# Run the buffer nets between the rows
# y1 takes its own run, clear of y, because the two swing in opposite directions at the trip.
Y1_RUN = 13.8
for y in (PI_B + 0.15, LOAD_B + 0.9):
    stack(pi_y1, y, 1, 2)
    wire(2, [(pi_y1, y), (Y1_RUN, y)])
column(Y1_RUN, [(PI_B + 0.15, 2), (po_head, 2), (HEAD, 2), (LOAD_B + 0.9, 2)])
for x, y in ((po_gate, po_head), (no_gate, HEAD)):
    stack(x, y, 1, 2)
    wire(2, [(Y1_RUN, y), (x, y)])
column(po_out, [(OUT_B + 1.0, 1), (LOAD_B + 0.5, 1)])
label("rst_h", 3, po_out, LOAD_B + 0.5)

# Draw the loads in their own ring above the gain stage
# Every load is two series halves in two rows, placed point-symmetric about the
# block's centre, so each device's centroid sits on x = 0. Dummies tied to VSS end
# both rows. The tracks run between the rows, and every strip that meets a strip of
# the other row at the same x goes to a lower track from below than it does from above.
# The a and b tracks are kept apart to hold down their coupling.
ring(RING_LEFT, RING_B, RIGHT, RING_T, PSD)
box(PSD, LEFT - 0.1, PTAP_T, RIGHT + 0.1, RING_B)
for x in (-9.0, 0.0, 9.0, 18.0):
    box(METAL[1], x - 0.3, PTAP_T - 0.5, x + 0.3, RING_B + 0.5)
ends = {net: [] for net in LOAD_TRACKS}

def strip_to(x, net, row_edge):
    strap(x, min(row_edge, TRACK[net] - 0.15), max(row_edge, TRACK[net] + 0.15))
    stack(x, TRACK[net], 1, 2)
    ends[net].append(x)

def load(x, width, length, gate, left, right, upper):
    """One load half, its strips taken to their tracks and its gate lifted to one."""
    if upper:
        strip_l, strip_r, gate_x, head = device(x, ROW_U, width, length, gate, "top")
        edge, shift = ROW_U + 0.15, 0.3
    else:
        strip_l, strip_r, gate_x, head = device(x, ROW_L, width, length, gate, "bottom")
        edge, shift = ROW_L + width - 0.15, -0.3
    strip_to(strip_l, left, edge)
    strip_to(strip_r, right, edge)
    column(gate_x + shift, [(head, 1), (TRACK[gate], 2)])
    ends[gate].append(gate_x + shift)

def dummy(x, upper):
    base = ROW_U if upper else ROW_L
    strips, _, _ = mos(x, base, 0.4, 1, ["VSS"], "top" if upper else "bottom", tied=(0,),
                       head_y=base + 0.8 if upper else base - 0.4)
    pads(strips, base, 0.4)
    for strip in strips:
        strip_to(strip, "VSS", base + (0.15 if upper else 0.25))

# Place both rows, the upper one mirrored about the centre
lower = [("x", "b", "a", "ca"), ("d", "a", "a", "da"), ("d", "b", "b", "db"), ("x", "a", "b", "cb")]
upper = [("x", "a", "cb", "VSS"), ("d", "b", "db", "VSS"), ("d", "a", "da", "VSS"), ("x", "b", "ca", "VSS")]
for row, is_upper in ((lower, False), (upper, True)):
    x = -BLOCK_W / 2
    dummy(x, is_upper)
    x += 2.8
    for kind, gate, left, right in row:
        width, length = SIZES[kind]
        load(x, width, length, gate, left, right, is_upper)
        x += length + 1.8
    dummy(x, is_upper)

# Join each load net on its track and tie the VSS track to the ring
ends["a"].append(COLUMN_A)
ends["b"].append(COLUMN_B)
ends["VSS"] += [RING_LEFT + 0.3, RIGHT - 0.3]
for x in (RING_LEFT + 0.3, RIGHT - 0.3):
    stack(x, TRACK["VSS"], 1, 2)
for net, xs in ends.items():
    wire(2, [(min(xs), TRACK[net]), (max(xs), TRACK[net])])

# Label the supplies on their rings
label("VDD", 1, 0, NTAP_B + 0.3)
label("VSS", 1, 0, PTAP_T - 0.3)

write("build/gds/comp_l.gds")
