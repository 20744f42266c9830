"""Trimmed reference resistor layout"""

from prims import METAL, NWELL, PSD, SD, TGO, box, column, label, mos, resistor, ring, stack, start, tie, wire, write

start("trim_res")


# Set the unit array, the base rows above it and the rows below
PITCH = 2.0
UNIT = 10.08
UNITS = 63
SEGMENTS = {5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
BASE_X = 3.0
BASE_LENGTH = 84.45
BASE_Y = 12.0
HIGH_LENGTH = 11.47
TRACKS = {"n6": -1.5, "n5": -2.3, "n4": -3.1, "n3": -3.9, "n2": -4.7, "n1": -5.5, "VSS": -6.3}
SWITCH_TOP = -7.3
SWITCH_B = SWITCH_TOP - 10
SWITCH_X = 66.4
SWITCH_PITCH = 6.3
VSS_LINE = -19.0
NMOS_B = -20.6
PMOS_B = -26.6
NTAP_TOP = -23.02
NTAP_B = -28.6
PTAP_B = -19.05
RING_LEFT = -3.0
RING_RIGHT = 132.0
RING_BOTTOM = -30.82
RING_TOP = BASE_Y + 19.4


def centre(index):
    return index * PITCH + 0.5


# Draw the unit strips between two dummies
strips = UNITS + 2
for index in range(strips):
    low, high = resistor(index * PITCH, 0, 1, UNIT)

# Chain the units in a meander, every tap at the bottom
taps = {}
index = 1
for bit in (5, 4, 3, 2, 1, 0):
    taps[f"n{bit + 1}"] = index
    index += SEGMENTS[bit]
for index in range(1, UNITS):
    y = high if index % 2 else low
    box(METAL[1], centre(index), y - 0.15, centre(index + 1), y + 0.15)
box(METAL[1], centre(UNITS), high - 0.15, centre(strips - 1), high + 0.15)

# Drop each tap to its track
for net, first in taps.items():
    x = centre(first) if net == "n6" else (centre(first - 1) + centre(first)) / 2
    wire(1, [(x, low), (x, TRACKS[net])])
    stack(x, TRACKS[net], 1, 2)

# Tie the dummy strips to the ring and to the VSS track
for index in (0, strips - 1):
    wire(1, [(centre(index), high), (centre(index), RING_TOP - 0.3)])
    wire(1, [(centre(index), low), (centre(index), TRACKS["VSS"])])
    stack(centre(index), TRACKS["VSS"], 1, 2)

# Draw the base, an rhigh strip over eight rppd rows in a meander
rows = [BASE_Y + 2 * (8 - n) for n in range(1, 9)]
for y in rows:
    left, right = resistor(BASE_X, y, 1, BASE_LENGTH, across=True)
high_left, high_right = resistor(BASE_X, BASE_Y + 16, 1, HIGH_LENGTH, "rhigh", across=True)
for n in range(8):
    x = left if n % 2 == 0 else right
    upper = BASE_Y + 16 - 2 * n
    box(METAL[1], x - 0.15, upper - 1.5, x + 0.15, upper + 0.5)
label("rtop", 1, high_right, BASE_Y + 16.5)

# Bring the base's end down the left side to the n6 track
stack(left, BASE_Y + 0.5, 1, 2)
wire(2, [(left, BASE_Y + 0.5), (-1.0, BASE_Y + 0.5), (-1.0, TRACKS["n6"]), (centre(1), TRACKS["n6"])])

# Draw the bypass switches in one row, largest segment first
spans = {"VSS": [RING_LEFT + 0.3, RING_RIGHT - 0.3]}
switch_heads = {}
for n, bit in enumerate((5, 4, 3, 2, 1, 0)):
    x0 = SWITCH_X + n * SWITCH_PITCH
    drains, gates, head = mos(x0, SWITCH_B, 10, 0.6, ["bypass"] * 4, "bottom")
    upper, lower = f"n{bit + 1}", f"n{bit}" if bit else "VSS"
    for k, x in enumerate(drains):
        net = lower if k % 2 == 0 else upper
        wire(1, [(x, SWITCH_TOP - 0.3), (x, TRACKS[net])], 0.36)
        stack(x, TRACKS[net], 1, 2)
        low_x, high_x = spans.get(net, [x, x])
        spans[net] = [min(low_x, x), max(high_x, x)]
    switch_heads[bit] = (x0 + 2.5, head)

# Run the tracks under the array
for net, first in taps.items():
    x = centre(first) if net == "n6" else (centre(first - 1) + centre(first)) / 2
    spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
for net, (low_x, high_x) in spans.items():
    wire(2, [(low_x, TRACKS[net]), (high_x, TRACKS[net])])
for x in (RING_LEFT + 0.3, RING_RIGHT - 0.3):
    stack(x, TRACKS["VSS"], 1, 2)

# Draw an inverter under each switch, NMOS over PMOS
for bit, (x, switch_head) in switch_heads.items():
    xi = x - 1.5
    n_strips, n_gates, n_head = mos(xi, NMOS_B, 1, 0.6, ["t"], "bottom")
    p_strips, p_gates, p_head = mos(xi + 0.1, PMOS_B, 2, 0.5, ["t"], "top")
    box(PSD, xi - 0.3, PMOS_B - 0.4, xi + 2.2, PMOS_B + 2.4)

    # Tie the sources to their rails
    box(METAL[1], n_strips[0] - 0.18, NMOS_B + 0.6, n_strips[0] + 0.18, VSS_LINE + 0.15)
    stack(n_strips[0], VSS_LINE, 1, 2)
    box(METAL[1], p_strips[0] - 0.18, NTAP_B + 0.2, p_strips[0] + 0.18, PMOS_B + 0.4)

    # Join the gates and the outputs
    gate_x = n_gates[0]
    for y in (n_head, p_head):
        stack(gate_x, y, 1, 2)
    wire(2, [(gate_x, n_head), (gate_x, p_head)])
    label(f"t{bit}_h", 2, gate_x, (n_head + p_head) / 2)
    column(n_strips[1], [(PMOS_B + 1.0, 1), (NMOS_B + 0.5, 1), (switch_head, 1)])

# Tie the substrate under the switches, whose tops are 23 um from the ring's bottom side
# and may be at most 20 um from a tie for latch-up
ptap_left, ptap_right = SWITCH_X - 0.6, SWITCH_X + 5 * SWITCH_PITCH + 6.0
tie(ptap_left, PTAP_B, ptap_right, PTAP_B + SD, PSD)

# Run the inverters' VSS line out to the ring
first_x = SWITCH_X + 1.0
wire(2, [(first_x, VSS_LINE), (RING_RIGHT - 0.3, VSS_LINE)])
stack(RING_RIGHT - 0.3, VSS_LINE, 1, 2)

# Draw the well tie round the PMOS row, and the thick oxide
well_left, well_right = SWITCH_X - 1.0, SWITCH_X + 5 * SWITCH_PITCH + 4.5
ring(well_left, NTAP_B, well_right, NTAP_TOP)
box(NWELL, well_left - 0.62, NTAP_B - 0.62, well_right + 0.62, NTAP_TOP + 0.62)
box(TGO, well_left - 1.0, NTAP_B - 0.4, well_right + 2.0, SWITCH_TOP + 0.5)
label("VDD", 1, well_left + 0.3, (NTAP_B + NTAP_TOP) / 2)

# Draw the substrate ring
ring(RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_TOP, PSD)
label("VSS", 1, RING_LEFT + 0.3, 0)

write("build/gds/trim_res.gds")
