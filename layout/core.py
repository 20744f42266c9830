"""Steering core layout"""

from prims import (ACTIV, METAL, MIM, NWELL, PSD, SD, TGO, box, column, label, mim, mos, ring, stack,
                   start, wire, write)

start("core")

# Set the row heights from the top of the well tie down
RING_TOP = 0.0
PM_TOP = RING_TOP - SD - 0.8
PM_B = PM_TOP - 10
PS_TOP = PM_B - 1.6
PS_B = PS_TOP - 2
PC_TOP = PS_B - 1.6
PC_B = PC_TOP - 5
NTAP_B = PC_B - 0.8 - SD
WELL_B = NTAP_B - 0.62
PTAP_T = WELL_B - 1.0
NC_TOP = PTAP_T - SD - 0.8
NC_B = NC_TOP - 6
NS_TOP = NC_B - 1.6
NS_B = NS_TOP - 1
NM1_TOP = NS_B - 1.2
NM1_B = NM1_TOP - 10
NM2_TOP = NM1_B - 0.8
NM2_B = NM2_TOP - 10
PTAP_B = NM2_B - 0.8 - SD
EDGE = 15.5
SIDE = EDGE - 0.3
TRI_Y = (NTAP_B + PTAP_T) / 2

# Draw ties, well, implant and thick oxide
ring(-EDGE, NTAP_B, EDGE, RING_TOP)
ring(-EDGE, PTAP_B, EDGE, PTAP_T, PSD)
box(NWELL, -EDGE - 0.62, WELL_B, EDGE + 0.62, RING_TOP + 0.62)
box(PSD, -13.7, PC_B - 0.4, 13.7, PM_TOP + 0.4)
box(TGO, -EDGE - 1.0, PTAP_B - 0.5, EDGE + 1.0, RING_TOP + 1.0)

# Draw the PMOS copies
copies = ["VDD", "VDD", "pcm", "VDD", "pfm", "VDD", "pfm", "VDD", "pcm", "VDD", "VDD"]
strips, _, pm_head = mos(-13.3, PM_B, 10, 2, ["VDD"] + ["pg"] * 8 + ["VDD"], "bottom", tied=(0, 9))
for x, net in zip(strips, copies):
    if net == "VDD":
        box(METAL[1], x - 0.18, PM_TOP - 0.2, x + 0.18, RING_TOP - 0.1)
wire(2, [(-8.0, PM_B + 1), (8.0, PM_B + 1)])
wire(2, [(-6.9, PM_B + 2), (2.8, PM_B + 2)])
for x, net in zip(strips, copies):
    if net != "VDD":
        stack(x, PM_B + (1 if net == "pcm" else 2), 1, 2)
label("pg", 1, 0, pm_head)

# Draw the PMOS switches and the enable PMOS
_, gates, ps_head = mos(-1.4, PS_B, 2, 0.5, ["php", "phpb"], "bottom")
label("php", 1, gates[0], ps_head)
label("phpb", 1, gates[1], ps_head)
mos(-7.0, PS_B, 2, 0.5, ["VSS"], "bottom")
mos(8.0, PS_B, 1, 0.5, ["en_h"], "bottom")

# Connect the mirror drains to the switches
column(0, [(PS_TOP - 0.6, 1), (PM_B + 1, 2)])
column(-6.7, [(PS_TOP - 0.6, 1), (PM_B + 2, 2)])

# Tie the replica gate and the enable source
stack(-6.15, ps_head, 1, 2)
wire(2, [(-6.15, ps_head), (-14.5, ps_head)])
column(-14.5, [(PTAP_T - 0.3, 1), (ps_head, 2)])
stack(9.4, PS_B + 0.5, 1, 2)
wire(2, [(9.4, PS_B + 0.5), (SIDE, PS_B + 0.5)])
stack(SIDE, PS_B + 0.5, 1, 2)


# Set the columns that meet the cascode tracks
TAPS = {"pst": -1.1, "psd": 1.1, "pfs": -5.6, "nst": -1.2, "nsd": 1.2, "nfs": 5.6, "ngd": -7.6, "tri": -4.2,
        "dummy": 4.2}


def cascodes(yb, width, length, gate, head, nets, tracks):
    """Four groups of cascodes, the feed halves at both ends and tri beside dummy.

    Each group is given as its outer and inner strip nets.
    """
    inner, outer = 4 * (SD + length) + SD, 2 * (SD + length) + SD
    starts = (-1.2 - inner - outer, -0.6 - inner, 0.6, 1.2 + inner)
    spans = {net: (TAPS[net], TAPS[net]) for net in tracks}
    centres = []
    for x0, fingers, (ends, middle) in zip(starts, (2, 4, 4, 2), nets):
        names = [ends if n % 2 == 0 else middle for n in range(fingers + 1)]
        strips, gates, head_y = mos(x0, yb, width, length, [gate] * fingers, head)
        centres += gates
        for x, net in zip(strips, names):
            stack(x, yb + tracks[net], 1, 2)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    box(METAL[1], min(centres) - length / 2, head_y - 0.18, max(centres) + length / 2, head_y + 0.18)
    label(gate, 1, 0, head_y)

    # Run the tracks along the row
    for net, (low, high) in spans.items():
        wire(2, [(low, yb + tracks[net]), (high, yb + tracks[net])])


# Draw the cascode rows
# pst, psd, nst and nsd take the shared inner strips, which keeps small the
# junction that the mirror must refill at each turn-on.
pc_tracks = {"pst": 4.4, "psd": 4.4, "pfs": 3.4, "ngd": 1.6, "tri": 0.6, "dummy": 0.6}
cascodes(PC_B, 5, 0.5, "pcas", "top", [("pfs", "ngd"), ("tri", "pst"), ("dummy", "psd"), ("pfs", "ngd")],
         pc_tracks)
nc_tracks = {"nst": 0.6, "nsd": 0.6, "nfs": 1.6, "ngd": 4.4, "tri": 5.4, "dummy": 5.4}
cascodes(NC_B, 6, 0.6, "ncas", "bottom", [("nfs", "ngd"), ("tri", "nst"), ("dummy", "nsd"), ("nfs", "ngd")],
         nc_tracks)

# Connect the PMOS switches to their cascodes
column(TAPS["pst"], [(PS_B + 0.6, 1), (PC_B + pc_tracks["pst"], 2)])
column(TAPS["psd"], [(PS_B + 0.6, 1), (PC_B + pc_tracks["psd"], 2)])
column(TAPS["pfs"], [(PS_B + 0.6, 1), (PC_B + pc_tracks["pfs"], 2)])

# Draw the NMOS switches, reset switch and enable NMOS
_, gates, ns_head = mos(-1.5, NS_B, 1, 0.6, ["phn", "phnb"], "top")
label("phn", 1, gates[0], ns_head)
label("phnb", 1, gates[1], ns_head)
mos(5.3, NS_B, 1, 0.6, ["VDD"], "top")
_, _, reset_head = mos(-5.7, NS_B, 1, 0.6, ["enb"], "bottom")
mos(8.0, NS_B, 1, 0.6, ["en_h"], "top")

# Connect the NMOS switches to their cascodes
column(TAPS["nst"], [(NS_B + 0.5, 1), (NC_B + nc_tracks["nst"], 2)])
column(TAPS["nsd"], [(NS_B + 0.5, 1), (NC_B + nc_tracks["nsd"], 2)])
column(TAPS["nfs"], [(NS_B + 0.5, 1), (NC_B + nc_tracks["nfs"], 2)])

# Tie the replica gate and the NMOS sources
stack(6.2, ns_head, 1, 2)
wire(2, [(6.2, ns_head), (6.2, NS_TOP + 1.0), (14.5, NS_TOP + 1.0)])
column(14.5, [(NTAP_B + 0.3, 1), (NS_TOP + 1.0, 2)])
for x, y, side in ((-5.4, NS_B + 0.5, -SIDE), (9.5, NS_B + 0.5, SIDE)):
    stack(x, y, 1, 2)
    wire(2, [(x, y), (side, y)])
    stack(side, y, 1, 2)

# Connect the enable inverter and the reset gate
column(8.3, [(PS_B + 0.5, 1), (NS_B + 0.5, 1), (reset_head, 2)])
wire(2, [(8.3, reset_head), (-4.8, reset_head)])
stack(-4.8, reset_head, 1, 2)
column(8.9, [(ps_head, 1), (ns_head, 1)])
label("en_h", 3, 8.9, (PS_B + NS_TOP) / 2)

# Draw the NMOS mirror rows
# The two rows are cross-coupled for a common centroid and share one line of
# gate contacts between them, so each gate poly runs unbroken through both rows.
mid = (NM1_B + NM2_TOP) / 2
for yb, names, head in ((NM1_B, ["VSS", "VSS", "nfm", "VSS", "ncm", "VSS", "VSS"], "bottom"),
                        (NM2_B, ["VSS", "VSS", "ncm", "VSS", "nfm", "VSS", "VSS"], "top")):
    strips, _, _ = mos(-14.1, yb, 10, 4, ["VSS"] + ["ngd"] * 4 + ["VSS"], head, tied=(0, 5), head_y=mid,
                       bare=head == "top")
    for x, net in zip(strips, names):
        if net == "VSS" and head == "top":
            box(METAL[1], x - 0.18, PTAP_B + 0.1, x + 0.18, yb + 0.2)
        elif net != "VSS":
            stack(x, yb + {(NM1_B, "ncm"): 1, (NM1_B, "nfm"): 2, (NM2_B, "ncm"): 9, (NM2_B, "nfm"): 8}[yb, net], 1, 2)

# Run the mirror rows' tracks
wire(2, [(-SIDE, NM1_B + 9), (SIDE, NM1_B + 9)])
for x in (-13.8, -9.2, 0, 9.2, 13.8, -SIDE, SIDE):
    stack(x, NM1_B + 9, 1, 2)
wire(2, [(-0.2, NM1_B + 1), (4.8, NM1_B + 1)])
wire(2, [(-4.8, NM1_B + 2), (7.0, NM1_B + 2)])
wire(2, [(-4.8, NM2_B + 9), (0.2, NM2_B + 9)])
wire(2, [(4.4, NM2_B + 8), (7.0, NM2_B + 8)])

# Connect the mirror drains to the NMOS switches
column(0, [(NS_B + 0.5, 1), (NM1_B + 1, 2), (NM2_B + 9, 2)])
column(6.8, [(NS_B + 0.5, 1), (NM1_B + 2, 2), (NM2_B + 8, 2)])

# Connect the mirror gates to the diode cascode drains
column(TAPS["ngd"], [(PC_B + pc_tracks["ngd"], 2), (NC_B + nc_tracks["ngd"], 2), (mid, 1)])

# Route tri and dummy alike
# tri alone goes on to the reset switch below and to the integrator on the left.
column(TAPS["tri"], [(PC_B + pc_tracks["tri"], 2), (NC_B + nc_tracks["tri"], 2), (NS_B + 0.5, 1)])
column(TAPS["dummy"], [(PC_B + pc_tracks["dummy"], 2), (NC_B + nc_tracks["dummy"], 2)])
for x in (TAPS["tri"], TAPS["dummy"]):
    stack(x, TRI_Y, 3, 4)
    wire(4, [(x, TRI_Y), (16.4 if x > 0 else -16.4, TRI_Y)], 0.4)
label("dummy", 4, 16.2, TRI_Y)

# Draw the integrator beside the cascodes
CAP = 35.1
mim(-18.2 - CAP, TRI_Y - CAP / 2, CAP)
box(METAL[5], -16.9, TRI_Y - 0.5, -15.9, TRI_Y + 0.5)
stack(-16.4, TRI_Y, 4, 6)
box(METAL[6], -19.5, TRI_Y - 0.9, -15.6, TRI_Y + 0.9)
label("tri", 6, -16.4, TRI_Y)

# Tie the bottom plate to the substrate ring
box(METAL[5], -17.6, NS_B - 1.5, -14.9, NS_B - 0.5)
stack(-SIDE, NS_B - 1.0, 1, 5)

# Label the supplies on their rings
label("VDD", 1, 0, RING_TOP - 0.3)
label("VSS", 1, 0, PTAP_B + 0.3)

write("build/gds/core.gds")
