"""Drawing primitives shared by the layout scripts

Each script calls start() with its cell's name, draws with the functions below and
ends with write(). Sizes are in um on IHP SG13G2's layers.
"""

import sys
from pathlib import Path

import gdstk

ACTIV, GATPOLY, CONT, NWELL, PSD, TGO, MIM, VMIM = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (44, 0), (36, 0), (129, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: ((19, 0), 0.19), 2: ((29, 0), 0.19), 3: ((49, 0), 0.19), 4: ((66, 0), 0.19), 5: ((125, 0), 0.42)}
LABEL = 25

CELL = None
GRID = 0.005
SD = 0.6
CUT, CUT_SPACE = 0.16, 0.2
WIRE = 0.3

def box(layer, x0, y0, x1, y1):
    def snap(value):
        return round(value / GRID) * GRID

    CELL.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(x0, y0, x1, y1):
    """One row or column of contacts, centred in the box."""
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - CUT) / (CUT + CUT_SPACE) + 1e-6) + 1
    start = (length - count * CUT - (count - 1) * CUT_SPACE) / 2 + CUT / 2
    for n in range(count):
        along = start + n * (CUT + CUT_SPACE)
        if horizontal:
            square(CONT, x0 + along, (y0 + y1) / 2, CUT)
        else:
            square(CONT, (x0 + x1) / 2, y0 + along, CUT)


def stack(x, y, low, high):
    """Vias from metal low up to metal high, with pads on the metals between."""
    for level in range(low, high):
        layer, size = VIA[level]
        square(layer, x, y, size)
        if level > low:
            square(METAL[level], x, y, 0.4)


def wire(level, points, width=WIRE):
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(METAL[level], min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def column(x, stops):
    """Metal3 run through the given heights, with vias down to the metal named at each stop."""
    for y, level in stops:
        stack(x, y, level, 3)
    wire(3, [(x, min(y for y, _ in stops)), (x, max(y for y, _ in stops))])


def label(net, level, x, y):
    CELL.add(gdstk.Label(net, (round(x, 3), round(y, 3)), layer=METAL[level][0], texttype=LABEL))


def mos(x0, yb, width, length, gates, head="top", tied=(), head_y=None, bare=False):
    """Fingers on one diffusion, with gate contacts in a line above or below it.

    Returns the strip centres, the gate centres and the height of the gate contact line.
    """
    fingers = len(gates)
    top = yb + width
    box(ACTIV, x0, yb, x0 + fingers * length + (fingers + 1) * SD, top)
    strips = [x0 + SD / 2 + n * (SD + length) for n in range(fingers + 1)]
    lefts = [x0 + SD + n * (SD + length) for n in range(fingers)]
    for x in strips:
        cuts(x - 0.08, yb + 0.2, x + 0.08, top - 0.2)
        box(METAL[1], x - 0.18, yb + 0.15, x + 0.18, top - 0.15)
    if head_y is None:
        head_y = top + 0.33 if head == "top" else yb - 0.33

    # Draw the gates and their contacts
    for left in lefts:
        if head == "top":
            box(GATPOLY, left, yb - 0.18, left + length, head_y + 0.27)
        else:
            box(GATPOLY, left, head_y - 0.27, left + length, top + 0.18)
        if not bare:
            cuts(left + 0.07, head_y - 0.08, left + length - 0.07, head_y + 0.08)

    # Join neighbouring gates of one net
    n = 0
    while n < fingers and not bare:
        m = n
        while m + 1 < fingers and gates[m + 1] == gates[n]:
            m += 1
        box(METAL[1], lefts[n], head_y - 0.18, lefts[m] + length, head_y + 0.18)
        n = m + 1

    # Tie dummy gates to their outer strip
    for n in tied:
        outer = strips[0] if n == 0 else strips[-1]
        if not bare:
            box(METAL[1], min(outer - 0.18, lefts[n]), head_y - 0.18, max(outer + 0.18, lefts[n] + length), head_y + 0.18)
        box(METAL[1], outer - 0.18, min(head_y, yb + 0.15), outer + 0.18, max(head_y, top - 0.15))
    return strips, [left + length / 2 for left in lefts], head_y


def device(x0, yb, width, length, gate, head, head_y=None):
    """One finger with its Metal1 strips padded out for narrow widths.

    Returns the left strip, the right strip, the gate centre and the head height.
    """
    if head_y is None and width < 0.6:
        head_y = yb + width + 0.4 if head == "top" else yb - 0.4
    strips, gates, head_y = mos(x0, yb, width, length, [gate], head, head_y=head_y)
    if width < 0.6:
        pads(strips, yb, width)
    return strips[0], strips[1], gates[0], head_y


def pads(strips, yb, width):
    """Give narrow strips enough Metal1 around their single contact."""
    for x in strips:
        box(METAL[1], x - 0.18, yb + width / 2 - 0.13, x + 0.18, yb + width / 2 + 0.13)


def strap(x, low, high):
    """Extend a strip's Metal1 between two heights."""
    box(METAL[1], x - 0.18, low, x + 0.18, high)


def tie(x0, y0, x1, y1, implant=None, end=0.2):
    """Straight tie of diffusion covered in Metal1, with one line of contacts along it."""
    box(ACTIV, x0, y0, x1, y1)
    box(METAL[1], x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    if implant:
        box(implant, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    if x1 - x0 > y1 - y0:
        cuts(x0 + end, (y0 + y1) / 2 - 0.08, x1 - end, (y0 + y1) / 2 + 0.08)
    else:
        cuts((x0 + x1) / 2 - 0.08, y0 + end, (x0 + x1) / 2 + 0.08, y1 - end)


def ring(x0, y0, x1, y1, implant=None):
    """Tie ring of 0.6 um diffusion, contacted and covered in Metal1 all round."""
    tie(x0, y0, x1, y0 + SD, implant)
    tie(x0, y1 - SD, x1, y1, implant)

    # Keep the side contacts clear of the corners
    tie(x0, y0, x0 + SD, y1, implant, end=0.8)
    tie(x1 - SD, y0, x1, y1, implant, end=0.8)


def mim(x0, y0, side):
    """cap_cmim with its bottom plate on Metal5 and a Vmim array up to TopMetal1."""
    box(MIM, x0, y0, x0 + side, y0 + side)
    box(METAL[5], x0 - 0.6, y0 - 0.6, x0 + side + 0.6, y0 + side + 0.6)
    pitch, size = 1.26, 0.42
    count = int((side - 1.2 - size) / pitch) + 1
    margin = (side - (count - 1) * pitch - size) / 2
    for i in range(count):
        for j in range(count):
            x, y = x0 + margin + i * pitch, y0 + margin + j * pitch
            box(VMIM, x, y, x + size, y + size)
    box(METAL[6], x0 + margin - 0.42, y0 + margin - 0.42, x0 + side - margin + 0.42, y0 + side - margin + 0.42)


def start(name):
    """Open the cell that the functions below draw into."""
    global CELL
    CELL = gdstk.Cell(name)
    return CELL


def write(default):
    """Write the cell to the path given on the command line, or to the default."""
    target = Path(sys.argv[1] if len(sys.argv) > 1 else default)
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(CELL)
    library.write_gds(str(target))
    print(f"layout: wrote {target}")


POLYRES, SALBLOCK, EXTBLOCK, NSD = (128, 0), (28, 0), (111, 0), (7, 0)


def resistor(x0, y0, width, length, kind="rppd", across=False):
    """Straight poly resistor, body from y0 up, with a contacted Metal1 head at each end.

    kind is rppd (pSD) or rhigh (pSD and nSD). With across, the body lies along x from x0
    instead, and x0, y0 and the result are exchanged. Returns the heights (across: the x)
    of the two heads' Metal1 centres, bottom (left) first.
    """
    def put(layer, a0, b0, a1, b1):
        if across:
            box(layer, b0, a0, b1, a1)
        else:
            box(layer, a0, b0, a1, b1)

    if across:
        x0, y0 = y0, x0
    x1, y1 = x0 + width, y0 + length
    inner = 0.18 if kind == "rhigh" else 0.0
    put(POLYRES, x0, y0, x1, y1)
    put(SALBLOCK, x0 - 0.2, y0, x1 + 0.2, y1)
    put(EXTBLOCK, x0 - 0.2, y0, x1 + 0.2, y1)
    implants = (PSD, NSD) if kind == "rhigh" else (PSD,)
    for implant in implants:
        put(implant, x0 - 0.18, y0, x1 + 0.18, y1)
    heads = []
    for edge, sign in ((y0, -1), (y1, 1)):
        put(GATPOLY, x0, edge, x1, edge + sign * 0.43)
        for layer in implants + (EXTBLOCK,):
            put(layer, x0 - 0.18, edge - sign * inner, x1 + 0.18, edge + sign * 0.61)
        if across:
            cuts(edge + sign * 0.2, x0 + 0.07, edge + sign * 0.36, x1 - 0.07)
        else:
            cuts(x0 + 0.07, edge + sign * 0.2, x1 - 0.07, edge + sign * 0.36)
        put(METAL[1], x0 + 0.02, edge + sign * 0.13, x1 - 0.02, edge + sign * 0.43)
        heads.append(edge + sign * 0.28)
    return heads
