"""Reference OTA and pass device layout"""

from prims import (METAL, NWELL, PSD, SD, TGO, box, column, label, mim, mos, resistor, ring, stack, start, strap,
                   wire, write)

start("reference")

# Set the row heights from the top of the well tie down
RING_TOP = 0.0
P3_TOP = RING_TOP - SD - 0.8
P3_B = P3_TOP - 2
P1_HEAD = -6.0
P1_TOP = P1_HEAD - 0.33
P1_B = P1_TOP - 10
NTAP_B = P1_B - 0.8 - SD
WELL_B = NTAP_B - 0.62
PTAP_T = WELL_B - 1.0
N2_TOP = PTAP_T - SD - 1.4
N2_B = N2_TOP - 2
RES_TOP = PTAP_T - SD - 1.1
RES_B = RES_TOP - 28.75
N1_TOP = RES_B - 2.15
N1_B = N1_TOP - 15
PTAP_B = N1_B - 0.33 - 1.07 - SD
RIGHT = 69.0

# Set the horizontal tracks
PG_Y = -4.5
ENB_Y = -5.1
EN_Y = (NTAP_B + PTAP_T) / 2
START_Y = N2_TOP + 0.7
PAIR_PG_Y = N1_TOP + 0.5
TAIL_Y = N1_TOP + 1.1
LOAD_Y = N1_B + 2.0

# Draw ties, well, implant and thick oxide
ring(0, NTAP_B, RIGHT, RING_TOP)
ring(0, PTAP_B, RIGHT, PTAP_T, PSD)
box(NWELL, -0.62, WELL_B, RIGHT + 0.62, RING_TOP + 0.62)
box(PSD, 1.0, P3_B - 0.4, 58.5, P3_TOP + 0.4)
box(PSD, 1.0, P1_B - 0.4, 66.0, P1_TOP + 0.4)
box(TGO, -1.0, PTAP_B - 0.5, RIGHT + 1.0, RING_TOP + 1.0)


def diode(strip, head_y, edge, top):
    """Tie a diode's drain strip to the gate contact line beside it."""
    strap(strip, head_y, top)
    box(METAL[1], min(strip - 0.18, edge), head_y - 0.18, max(strip + 0.18, edge), head_y + 0.18)


# Draw the top PMOS row: disable pull-up, enable inverter with start-up pull-up, start-up sense
strips, _, p3_head = mos(1.4, P3_B, 2, 0.5, ["en_h"], "bottom")
strap(strips[1], P3_TOP - 0.2, RING_TOP - 0.1)
column(strips[0], [(P3_B + 1.4, 1), (PG_Y, 2)])

strips, _, _ = mos(3.6, P3_B, 1, 0.5, ["en_h", "enb"], "bottom")
box(METAL[1], 2.0, p3_head - 0.18, 4.7, p3_head + 0.18)
strap(strips[1], P3_B + 0.5, RING_TOP - 0.1)
stack(strips[0], P3_B + 0.5, 1, 3)
wire(2, [(strips[0], P3_B + 0.5), (5.55, P3_B + 0.5), (5.55, p3_head)])
stack(5.55, p3_head, 1, 2)
strap(strips[2], P3_B + 0.5, P3_B + 1.2)
pullup = strips[2]
label("en_h", 1, 3.0, p3_head)

strips, _, _ = mos(6.9, P3_B, 0.5, 50, ["rtop"], "bottom")
strap(strips[0], P3_B + 0.3, P3_B + 1.2)
box(METAL[1], pullup, P3_B + 1.02, strips[0], P3_B + 1.38)
strap(strips[1], P3_B + 0.3, P3_B + 0.65)
start_top = strips[1]

# Draw the pass device and its cascode in one row, sharing the nd strip
strips, _, _ = mos(1.4, P1_B, 10, 2, ["pg"] * 4, "top")
nd = [strips[0], strips[2], strips[4]]
for x in (strips[1], strips[3]):
    strap(x, P1_B + 0.2, NTAP_B + SD - 0.1)
column(7.0, [(P1_HEAD, 1), (PG_Y, 2)])
strips, _, _ = mos(11.8, P1_B, 10, 1, ["pcas"] * 4, "top")
nd += [strips[2], strips[4]]
for x in nd:
    stack(x, P1_B + 1, 1, 2)
wire(2, [(nd[0], P1_B + 1), (nd[-1], P1_B + 1)])
for x in (strips[1], strips[3]):
    stack(x, P1_TOP - 1, 1, 2)
wire(2, [(strips[1], P1_TOP - 1), (20.0, P1_TOP - 1)])
label("pcas", 1, 15.3, P1_HEAD)

# Draw the load mirror, A B B A with the diode A outside
strips, _, _ = mos(40.0, P1_TOP - 3.5, 3.5, 5.6, ["load"] * 4, "top")
diode(strips[0], P1_HEAD, 41.0, P1_TOP - 0.3)
diode(strips[4], P1_HEAD, 64.4, P1_TOP - 0.3)
for x in (strips[1], strips[3]):
    strap(x, P1_TOP - 3.2, NTAP_B + SD - 0.1)
column(strips[2], [(P1_TOP - 0.6, 1), (PG_Y, 2)])
load_top = strips[0]

# Draw the tail bias PMOS
strips, _, _ = mos(36.0, P1_TOP - 2.2, 2.2, 2, ["pg"], "top")
strap(strips[0], P1_TOP - 1.8, NTAP_B + SD - 0.1)
column(37.6, [(P1_HEAD, 1), (PG_Y, 2)])

# Draw the start-up pull-down, enable inverter NMOS and start-up switch
strips, _, n2_head = mos(31.0, N2_B, 1, 0.6, ["enb", "en_h"], "bottom")
strap(strips[0], N2_B + 0.3, START_Y + 0.15)
stack(strips[0], START_Y, 1, 2)
strap(strips[1], N2_B + 0.3, PTAP_T - SD + 0.1)
strap(strips[2], N2_B + 0.3, N2_B + 1.5)
wire(2, [(strips[2], N2_B + 1.35), (31.9, N2_B + 1.35), (31.9, n2_head)])
stack(31.9, n2_head, 1, 2)
column(33.1, [(EN_Y, 2), (n2_head, 1)])

strips, _, _ = mos(35.0, N2_B, 2, 1, ["start"], "bottom")
strap(strips[0], N2_TOP - 0.2, PTAP_T - SD + 0.1)
wire(2, [(36.1, START_Y), (36.1, n2_head)])
stack(36.1, n2_head, 1, 2)
column(strips[1], [(N2_B + 1, 1), (PAIR_PG_Y, 2)])

# Draw the tail diode, tail and start-up sense sink on one diffusion
strips, _, _ = mos(38.6, N2_B, 2, 1, ["ntb"] * 5, "bottom")
diode(strips[0], n2_head, 39.2, N2_B + 0.3)
for x in (strips[1], strips[3], strips[5]):
    strap(x, N2_TOP - 0.2, PTAP_T - SD + 0.1)
strap(strips[4], N2_TOP - 0.2, START_Y + 0.15)
stack(strips[4], START_Y, 1, 2)
column(strips[2], [(N2_B + 1, 1), (TAIL_Y, 2)])
column(strips[0], [(P1_TOP - 1.17, 1), (N2_B + 1, 1)])
wire(2, [(31.0, START_Y), (start_top, START_Y)])
column(start_top, [(P3_B + 0.5, 1), (START_Y, 2)])

# Draw the zero resistor as eight strips in series
# The strip at 50.6 ends on rtop and the strip at 64.6 on comp.
heads = [resistor(50.6 + 2 * n, RES_B, 1, 28.75) for n in range(8)]
for n in range(7):
    y = heads[n][1] if n % 2 == 0 else heads[n][0]
    box(METAL[1], 51.1 + 2 * n, y - 0.15, 53.1 + 2 * n, y + 0.15)
low = heads[0][0]
box(METAL[1], 48.82, low - 0.15, 51.58, low + 0.15)
stack(64.6 + 0.5, low, 1, 2)

# Draw the input pair, B A A B B A A B with a dummy at each end tied to pg
strips, _, n1_head = mos(1.4, N1_B, 15, 1, ["pg"], "bottom", tied=(0,))
pair_pg = [strips[0], strips[1]]
strips, _, _ = mos(3.0, N1_B, 15, 6, ["vmid", "rtop", "rtop", "vmid"] * 2, "bottom")
pair_pg += [strips[4], strips[8]]
tails = [strips[1], strips[3], strips[5], strips[7]]
loads = [strips[2], strips[6]]
strips, _, _ = mos(55.8, N1_B, 15, 1, ["pg"], "bottom")
box(METAL[1], 56.4, n1_head - 0.18, strips[1] + 0.18, n1_head + 0.18)
strap(strips[1], n1_head, N1_B + 0.3)
pair_pg += [strips[1]]
for x in pair_pg:
    strap(x, N1_B + 0.3, PAIR_PG_Y + 0.15)
    stack(x, PAIR_PG_Y, 1, 2)
for x in tails:
    strap(x, N1_B + 0.3, TAIL_Y + 0.15)
    stack(x, TAIL_Y, 1, 2)
for x in loads:
    stack(x, LOAD_Y, 1, 2)
wire(2, [(pair_pg[0], PAIR_PG_Y), (60.0, PAIR_PG_Y)])
wire(2, [(tails[0], TAIL_Y), (tails[-1], TAIL_Y)])
wire(2, [(loads[0], LOAD_Y), (loads[-1], LOAD_Y)])

# Join vmid and rtop under the pair
for x in (6.6, 29.7, 52.8):
    stack(x, n1_head, 1, 2)
wire(2, [(6.6, n1_head), (6.6, n1_head - 0.6), (52.8, n1_head - 0.6), (52.8, n1_head)])
wire(2, [(29.7, n1_head), (29.7, n1_head - 0.6)])
wire(3, [(20.0, n1_head), (20.0, n1_head - 1.0), (49.0, n1_head - 1.0), (49.0, n1_head)])
label("vmid", 1, 6.6, n1_head)

# Run the long tracks
wire(2, [(1.7, PG_Y), (70.2, PG_Y)])
wire(2, [(3.9, ENB_Y), (33.7, ENB_Y)])
wire(2, [(3.2, EN_Y), (33.1, EN_Y)])
label("pg", 2, 45.0, PG_Y)

# Drop the columns between the rows
column(3.2, [(p3_head, 1), (EN_Y, 2)])
column(3.9, [(P3_B + 0.5, 1), (ENB_Y, 2)])
column(33.7, [(ENB_Y, 2), (N2_B + 1.35, 1)])
column(20.0, [(p3_head, 1), (P1_TOP - 1, 2), (n1_head, 1)])
column(49.0, [(low, 1), (n1_head, 1)])
column(load_top, [(P1_TOP - 0.6, 1), (LOAD_Y, 2)])
column(60.0, [(PG_Y, 2), (PAIR_PG_Y, 2)])
label("rtop", 3, 20.0, EN_Y - 2)

# Draw the Miller cap on the right, top plate on pg and bottom plate on comp
CAP = 24.7
# Keep the plate's TopMetal1 above the strap's top edge, so the strap leaves no narrow step
CAP_Y = PG_Y - CAP + 1.5
mim(72.0, CAP_Y, CAP)
box(METAL[5], 69.7, PG_Y - 0.5, 70.7, PG_Y + 0.5)
stack(70.2, PG_Y, 2, 6)
box(METAL[6], 69.4, PG_Y - 0.9, 73.3, PG_Y + 0.9)
box(METAL[5], 71.4, low - 0.5, 72.4, CAP_Y - 0.4)
stack(71.9, low, 2, 5)
wire(2, [(65.1, low), (71.9, low)])

# Label the supplies on their rings
label("VDD", 1, 30.0, RING_TOP - 0.3)
label("VSS", 1, 30.0, PTAP_B + 0.3)

write("build/gds/reference.gds")
