# ==========================================================================
# dorms_sq.py  interdigitated squarers and bias pair with correction
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Sheet, db, sizes, um

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = sizes(os.path.join(ROOT, "cells/dorms_sq.spice"))

# --------------------------------------------------------------------------
# Sizes, from the schematic
# --------------------------------------------------------------------------

SQ_W  = um(CELL["XM2"]["w"])
SQ_L  = um(CELL["XM2"]["l"])
SQ_NG = CELL["XM2"]["ng"]
PMOS  = sorted(name for name in CELL if name.startswith("XPC"))
NMOS  = sorted(name for name in CELL if name.startswith("XNC"))
RES   = sorted(name for name in CELL if name.startswith("XRC"))
SMALL = {name: (um(CELL[name]["w"]), um(CELL[name]["l"])) for name in PMOS + NMOS + RES}

FINGER = SQ_L + 0.38
GAP    = 1.0          # between devices in one well
WELLS  = 4.5          # between actives of wells on different nets
CENTRE = 25.0

sheet = Sheet("dorms_sq")
CELL_PORTS = ["SQIN", "ISA", "V1", "MID", "REP", "SQR", "IBIAS", "VDDA", "VSS"]
tracks = {}


def net_of(name, terminal):
    return CELL[name]["nets"][{"drain": 0, "gate": 1, "source": 2}[terminal]]


def wire(net, y, x):
    """Note that net needs a Metal2 track at y reaching from x to its bus."""
    tracks.setdefault((net, round(y, 3)), []).append(x)


def device(kind, w, l, ng, x, y, drain, gate, source, inside, channel, tap_y=None):
    """A MOS with drains on in-row tracks, gate on a channel track, and sources on
    in-row tracks, or down to the tap strip at tap_y when that is given."""
    mos = sheet.mos(kind, w, l, ng, x, y)
    for stripe in mos.drains:
        if drain in inside:
            sheet.drop(stripe, y + inside[drain])
            wire(drain, y + inside[drain], stripe)
        else:
            sheet.rect("Metal1", stripe - 0.08, y, stripe + 0.08, y + channel[drain])
            sheet.drop(stripe, y + channel[drain])
            wire(drain, y + channel[drain], stripe)
    for stripe in mos.sources:
        if tap_y is not None:
            sheet.rect("Metal1", stripe - 0.08, tap_y, stripe + 0.08, y)
        if source in inside:
            sheet.drop(stripe, y + inside[source])
            wire(source, y + inside[source], stripe)
    sheet.jog(mos.pad[0], mos.pad[1], y + channel[gate])
    wire(gate, y + channel[gate], mos.pad[0])
    return mos


# --------------------------------------------------------------------------
# Correction row: PMOS in a VDDA well, NMOS on a tap, resistors on their sides
# --------------------------------------------------------------------------

YC = 0.0
CHANNEL_C = {"NCP": 9.2, "V1": 9.8, "V1R": 10.4, "IBIAS": 11.0, "SQR": 11.6, "G2R": 12.2}
x = 0.0
pmos_left = x
for name in PMOS:
    w, l = SMALL[name]
    device("pmosHV", w, l, 1, x, YC, net_of(name, "drain"), net_of(name, "gate"), "VDDA",
           {}, CHANNEL_C, tap_y=YC - 1.4)
    x += l + 0.68 + GAP
pmos_right = x - GAP
sheet.place(sheet.pcell("ntap1", w=f"{pmos_right - pmos_left:g}u", l="1.6u"), pmos_left, YC - 2.6)
wire("VDDA", YC - 2.2, pmos_left)
sheet.drop(pmos_left + 0.5, YC - 2.2)
sheet.rect("NWell", pmos_left - 1.0, YC - 3.3, pmos_right + 1.0,
           YC + max(SMALL[name][0] for name in PMOS) + 1.0)

x = pmos_right + 3.5
nmos_left = x
for name in NMOS:
    w, l = SMALL[name]
    device("nmosHV", w, l, 1, x, YC, net_of(name, "drain"), net_of(name, "gate"), "VSS",
           {}, CHANNEL_C, tap_y=YC - 1.4)
    x += l + 0.68 + GAP

# each resistor turned on its side, a contact at each end up to its track
for name in RES:
    w, l = SMALL[name]
    x += 1.0
    cell = sheet.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0")
    sheet.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(1, False, x + l + 0.61, YC)))
    ends = CELL[name]["nets"][:2]
    for contact_x, net in ((x + 0.33, ends[0]), (x + l + 0.89, ends[1])):
        sheet.rect("Metal1", contact_x - 0.08, YC + w / 2, contact_x + 0.08, YC + CHANNEL_C[net])
        sheet.drop(contact_x, YC + CHANNEL_C[net])
        wire(net, YC + CHANNEL_C[net], contact_x)
    x += l + 1.22
nmos_right = x + 0.5
sheet.place(sheet.pcell("ptap1", w=f"{nmos_right - nmos_left:g}u", l="1.6u"), nmos_left, YC - 2.6)
for k in range(3):
    sheet.drop(nmos_left + 0.5 + 2.0 * k, YC - 1.4)
wire("VSS", YC - 1.4, nmos_left)

# --------------------------------------------------------------------------
# Own-well row: M1R (well SQR), M4 (well MID), M1 (well SQIN), M1 nearest SQIN's bus
# --------------------------------------------------------------------------

YB = YC + 16.9
INSIDE_B = {"SQIN": 0.8, "MID": 2.2, "SQR": 3.6, "ISA": 5.0, "V1": 6.4, "REP": 7.8}
CHANNEL_B = {"V1": SQ_W / SQ_NG + 1.2, "V1R": SQ_W / SQ_NG + 1.8}
width = SQ_NG * FINGER + 0.3
x = CENTRE - (3 * width + 2 * WELLS) / 2
for name in ("XM1R", "XM4", "XM1"):
    source = net_of(name, "source")
    device("pmosHV", SQ_W, SQ_L, SQ_NG, x, YB, net_of(name, "drain"), net_of(name, "gate"),
           source, INSIDE_B, CHANNEL_B, tap_y=YB - 1.4)
    sheet.place(sheet.pcell("ntap1", w=f"{width:g}u", l="1u"), x, YB - 2.2)
    sheet.rect("NWell", x - 1.0, YB - 2.9, x + width + 1.0, YB + SQ_W / SQ_NG + 1.0)
    x += width + WELLS
row_b_left = CENTRE - (3 * width + 2 * WELLS) / 2

# --------------------------------------------------------------------------
# VDDA row: halves of M2 M3 M2R M3R M6, mirrored about the centre, end dummies
# --------------------------------------------------------------------------

YA = YB + 16.9
INSIDE_A = {"SQIN": 0.8, "ISA": 2.2, "SQR": 3.6, "REP": 5.0, "MID": 6.4}
CHANNEL_A = {"SQIN": SQ_W / SQ_NG + 1.2, "G2R": SQ_W / SQ_NG + 1.8, "MID": SQ_W / SQ_NG + 2.4,
             "VDDA": SQ_W / SQ_NG + 3.0}
half = ["XM6", "XM2R", "XM3R", "XM2", "XM3"]
order = ["dummy"] + half + half[::-1] + ["dummy"]
HALF = SQ_NG // 2
widths = [(1 if name == "dummy" else HALF) * FINGER + 0.3 for name in order]
x = CENTRE - (sum(widths) + GAP * (len(order) - 1)) / 2
row_a_left = x
for name, width in zip(order, widths):
    if name == "dummy":
        mos = sheet.mos("pmosHV", SQ_W / SQ_NG, SQ_L, 1, x, YA)
        for stripe in mos.stripes:
            sheet.rect("Metal1", stripe - 0.08, YA - 1.4, stripe + 0.08, YA)
        sheet.jog(mos.pad[0], mos.pad[1], YA + CHANNEL_A["VDDA"])
        wire("VDDA", YA + CHANNEL_A["VDDA"], mos.pad[0])
    else:
        device("pmosHV", SQ_W / 2, SQ_L, HALF, x, YA, net_of(name, "drain"), net_of(name, "gate"),
               "VDDA", INSIDE_A, CHANNEL_A, tap_y=YA - 1.4)
    x += width + GAP
row_a_right = x - GAP
sheet.place(sheet.pcell("ntap1", w=f"{row_a_right - row_a_left:g}u", l="1u"), row_a_left, YA - 2.2)
sheet.rect("NWell", row_a_left - 1.0, YA - 2.9, row_a_right + 1.0, YA + SQ_W / SQ_NG + 1.0)

sheet.rect("ThickGateOx", min(pmos_left, row_a_left) - 1.3, YC - 3.6,
           max(nmos_right, row_a_right) + 1.3, YA + SQ_W / SQ_NG + 1.3)

# --------------------------------------------------------------------------
# Tracks onto buses, SQIN's first so its wires stay short
# --------------------------------------------------------------------------

NETS = ["SQIN", "ISA", "REP", "SQR", "G2R", "MID", "V1", "V1R", "NCP", "IBIAS", "VDDA", "VSS"]
east = max(nmos_right, row_a_right) + 2.0
BUS_X = {net: east + 1.0 * k for k, net in enumerate(NETS)}

# VDDA taps of the squarer row onto its bus
sheet.rect("Metal1", row_a_right - 0.5, YA - 2.1, BUS_X["VDDA"] + 0.4, YA - 1.3)
sheet.via("Metal1", "Metal3", BUS_X["VDDA"], YA - 1.7, columns=2)
span = {"VDDA": [YA - 1.7]}

for (net, y), xs in tracks.items():
    if len(xs) == 1 and net not in BUS_X:
        continue
    sheet.track(y, min(xs) - 0.3, BUS_X[net] + 0.15)
    sheet.tie(BUS_X[net], y)
    span.setdefault(net, []).append(y)

for net, ys in span.items():
    sheet.bus(BUS_X[net], min(ys) - 0.5, max(ys) + 0.5)
    if net in CELL_PORTS:
        sheet.label("Metal3", net, BUS_X[net], max(ys) + 0.2)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/dorms_sq.gds"))
