"""Supply ladder layout"""

from prims import METAL, PSD, TGO, box, column, label, mim, mos, resistor, ring, stack, start, wire, write

start("ladder")

# Set the strip array and the tracks around it
WIDTH = 4.0
PITCH = 5.0
LENGTH = 90.0
GROUPS = 4
ORDER = "ABCDDCBA"
STRIPS = GROUPS * len(ORDER)
CAP = 15
CAP_B = -24.0
RING_LEFT = -PITCH - 1.6
RING_RIGHT = STRIPS * PITCH + WIDTH + 1.6
RING_BOTTOM = -27.0
RING_TOP = LENGTH + 4.7


def centre(index):
    return index * PITCH + WIDTH / 2


# Draw the rhigh strips, ABCDDCBA four times between two dummies
# Each segment sits symmetrically in every group, so all four share the array's centre.
for index in range(-1, STRIPS + 1):
    low, high = resistor(index * PITCH, 0, WIDTH, LENGTH, "rhigh")


def join(first, second, y, head):
    """Join two strip heads, through a Metal1 track at y unless they are neighbours."""
    if second - first == 1:
        box(METAL[1], centre(first), head - 0.15, centre(second), head + 0.15)
        return
    wire(1, [(centre(first), head), (centre(first), y), (centre(second), y), (centre(second), head)])


# Join the strips of each segment in series, nested inside each group at the top
for group in range(GROUPS):
    base = group * len(ORDER)
    for depth in range(len(ORDER) // 2):
        join(base + 3 - depth, base + 4 + depth, high + depth, high)

# Join the groups at the bottom, nested about each boundary
for group in range(1, GROUPS):
    edge = group * len(ORDER)
    for depth in range(len(ORDER) // 2):
        join(edge - 1 - depth, edge + depth, low - depth, low)

# Join the ends into the taps
join(1, 2, low, low)
join(STRIPS - 4, STRIPS - 3, low, low)
join(STRIPS - 2, STRIPS - 1, low, low)
label("VDD", 1, centre(0), low)

# Tie the dummy strips to the substrate ring
for index in (-1, STRIPS):
    wire(1, [(centre(index), RING_BOTTOM + 0.3), (centre(index), low)])
    wire(1, [(centre(index), high), (centre(index), RING_TOP - 0.3)])

# Draw the enable NMOS below the last segment's end
NMOS_TOP = -8.0
NMOS_B = NMOS_TOP - 5
nmos_x = centre(3) - 1.9
strips, gates, head = mos(nmos_x, NMOS_B, 5, 1, ["en_h", "en_h"], "top")
box(TGO, nmos_x - 0.5, NMOS_B - 0.5, nmos_x + 4.3, head + 0.4)
for x in (strips[0], strips[2]):
    box(METAL[1], x - 0.18, RING_BOTTOM + 0.2, x + 0.18, NMOS_B + 0.2)
wire(1, [(centre(3), low), (centre(3), NMOS_TOP + 1.0)])
column(centre(3), [(NMOS_TOP + 1.0, 1), (NMOS_B + 2.5, 1)])
label("en_h", 1, gates[0], head)

# Draw the tap filters below the array, each fed from its tap on Metal2
filters = {"vmid": (1.5, -5.0, 26.0), "vl": (STRIPS - 3.5, -5.0, 124.0), "vh": (STRIPS - 1.5, -6.0, 143.0)}
for net, (tap, track, cap_x) in filters.items():
    x, y = centre(tap), CAP_B + CAP / 2
    pad = cap_x - 1.8
    mim(cap_x, CAP_B, CAP)
    wire(1, [(x, low), (x, track)])
    stack(x, track, 1, 2)
    wire(2, [(x, track), (pad, track), (pad, y)])
    stack(pad, y, 2, 6)
    box(METAL[5], pad - 0.5, y - 0.5, pad + 0.5, y + 0.5)
    box(METAL[6], pad - 0.8, y - 0.9, cap_x + 1.3, y + 0.9)
    label(net, 2, (x + pad) / 2, track)

    # Tie the bottom plate to the ring
    plate_x = cap_x + CAP / 2
    box(METAL[5], plate_x - 0.5, RING_BOTTOM, plate_x + 0.5, CAP_B)
    stack(plate_x, RING_BOTTOM + 0.3, 1, 5)

# Draw the substrate ring
ring(RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_TOP, PSD)
label("VSS", 1, 60.0, RING_BOTTOM + 0.3)

write("build/gds/ladder.gds")
