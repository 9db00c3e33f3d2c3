# ==========================================================================
# dorms_sq.py  common-centroid squarer, replica and bias pair
# ==========================================================================

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Sheet, sizes, um

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = sizes(os.path.join(ROOT, "cells/dorms_sq.spice"))

# --------------------------------------------------------------------------
# Rows, bottom up
# --------------------------------------------------------------------------

# A name listed twice in a row is drawn as two halves placed mirror-wise, so
# the main squarer, its replica and the bias device share the centre line.
NMOS_ROW  = ["XDUM7", "XNC2", "XRC", "XNC1", "XRC2", "XNC3", "XDUM8"]
PMOS_ROW  = ["XDUM5", "XPC2", "XPC1", "XPC3", "XDUM6"]
OWN_WELLS = ["XDUM3", "XM1R", "XM1", "XM4", "XM1", "XM1R", "XDUM4"]
SUPPLY    = ["XDUM1", "XM2R", "XM3R", "XM2", "XM3", "XM6",
             "XM3", "XM2", "XM3R", "XM2R", "XDUM2"]

# row, wells, Metal2 levels below the actives (outward), across them, above them
ROWS = [
    (NMOS_ROW,  None,     ["NCP", "V1R", "G2R"], [], ["IBIAS", "V1", "SQR"]),
    (PMOS_ROW,  "shared", ["NCP", "V1", "SQR"], [], ["NCP"]),
    (OWN_WELLS, "own",    [], ["SQIN", "ISA", "V1", "VDDA", "MID", "REP", "SQR"], ["V1", "V1R"]),
    (SUPPLY,    "shared", [], ["SQIN", "ISA", "MID", "REP", "SQR"], ["SQIN", "G2R", "MID"]),
]

# Metal3 buses from the inside out, the main squarer's nets west, the replica's east
WEST  = ["SQIN", "ISA", "V1", "MID", "NCP", "VDDA"]
EAST  = ["SQR", "REP", "V1R", "G2R", "IBIAS", "VSS"]
PAIRS = {"SQIN": "SQR", "ISA": "REP", "V1": "V1R"}
PAIRS |= {replica: main for main, replica in PAIRS.items()}
PORTS = ["SQIN", "ISA", "V1", "MID", "REP", "SQR", "IBIAS", "VDDA", "VSS"]

KINDS   = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "rppd": "rppd"}
FOLD    = 7.5     # tallest single finger, taller ones are folded
PITCH   = 0.6     # Metal2 levels outside the actives
GAP     = 1.0     # between devices in one well
WELLS   = 3.1     # between actives in wells of their own
ENCLOSE = 0.62    # NWell over thick-oxide actives and ties (NW.e1)
SPACE   = 1.8     # NWell to NWell on another net
GRID    = 0.005
CENTRE  = 0.0


def grid(value):
    return round(round(value / GRID) * GRID, 3)


def outline(name, count):
    """Kind, finger width, length, fingers and drawn width of one piece."""
    device = CELL[name]
    kind = KINDS[device["model"]]
    w, l = um(device["w"]) / count, um(device["l"])
    if kind == "rppd":
        return kind, w, l, 1, w + 0.4
    fingers = device["ng"] // count if device["ng"] > 1 else math.ceil(w / FOLD - 1e-9)
    return kind, w / fingers, l, fingers, fingers * (l + 0.38) + 0.3


# --------------------------------------------------------------------------
# Devices onto their Metal2 levels
# --------------------------------------------------------------------------

sheet = Sheet("dorms_sq")
wires = {}


def reach(row, net, x, y_from, y):
    """Metal1 from a contact at y_from to the net's level at y, with its via."""
    sheet.rect("Metal1", x - 0.08, min(y, y_from), x + 0.08, max(y, y_from))
    sheet.drop(x, y)
    wires.setdefault((row, net, y), []).append(x)


def transistor(row, name, kind, finger, l, fingers, x, base, contacts, gates, tap_y):
    drain, gate, source, bulk = CELL[name]["nets"]
    mos = sheet.mos(kind, finger * fingers, l, fingers, x, base)
    for stripes, net in ((mos.drains, drain), (mos.sources, source)):
        for stripe in stripes:
            if net == bulk:
                sheet.rect("Metal1", stripe - 0.08, tap_y, stripe + 0.08, base)
            if net in contacts:
                reach(row, net, stripe, base, contacts[net])
    if name.startswith("XDUM"):
        sheet.rect("Metal1", mos.stripes[0] - 0.08, base + finger - 0.2,
                   mos.stripes[-1] + 0.08, mos.pad[1] + 0.13)
    else:
        reach(row, gate, mos.pad[0], mos.pad[1], gates[gate])


def resistor(row, name, w, l, x, base, contacts, gates):
    sheet.place(sheet.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0"), x, base)
    for net in CELL[name]["nets"][:2]:
        if net in contacts:
            reach(row, net, x + w / 2, base - 0.28, contacts[net])
        else:
            reach(row, net, x + w / 2, base + l + 0.28, gates[net])


# --------------------------------------------------------------------------
# Rows with their taps and wells
# --------------------------------------------------------------------------

# The ntap1 PCell draws its well only 0.24 um beyond the tie, short of NW.e1
# under ThickGateOx, so every well is drawn here at ENCLOSE.
y = 0.0
well_top = None
left = right = CENTRE
for row, (entries, wells, below, inside, above) in enumerate(ROWS):
    pieces = [outline(name, entries.count(name)) for name in entries]
    heights = [l + 0.43 if kind == "rppd" else finger for kind, finger, l, _, _ in pieces]
    if wells and well_top is not None:
        y = max(y, grid(well_top + SPACE + ENCLOSE))
    tap_y = y + 0.5
    base = grid(y + 1.0 + (0.8 + PITCH * len(below) if below else 0.5))
    top = base + max(heights)

    # The first level below the actives sits 0.8 um down, so its vias clear the
    # lower contact of an rppd (M1.b).
    contacts = {net: grid(base - 0.8 - PITCH * k) for k, net in enumerate(below)}
    step = (max(heights) - 1.0) / max(len(inside) - 1, 1)
    contacts |= {net: grid(base + 0.5 + step * k) for k, net in enumerate(inside)}
    gates = {net: grid(top + 1.0 + PITCH * k) for k, net in enumerate(above)}

    gap = WELLS if wells == "own" else GAP
    x = grid(CENTRE - (sum(piece[4] for piece in pieces) + gap * (len(pieces) - 1)) / 2)
    first = x
    for name, (kind, finger, l, fingers, width), height in zip(entries, pieces, heights):
        if kind == "rppd":
            resistor(row, name, finger, l, x + 0.2, base, contacts, gates)
        else:
            transistor(row, name, kind, finger, l, fingers, x, base, contacts, gates, tap_y)
        if wells == "own":
            sheet.place(sheet.pcell("ntap1", w=f"{width:g}u", l="1u"), x, y)
            sheet.rect("NWell", x - ENCLOSE, y - ENCLOSE, x + width + ENCLOSE,
                       base + height + ENCLOSE)
        x = grid(x + width + gap)
    last = grid(x - gap)
    left, right = min(left, first), max(right, last)

    # one tap strip under a shared well or the NMOS
    if wells != "own":
        supply = "VSS" if wells is None else "VDDA"
        tap = "ptap1" if wells is None else "ntap1"
        sheet.place(sheet.pcell(tap, w=f"{last - first:g}u", l="1u"), first, y)
        for k in range(int((last - first - 1.0) // 4.0) + 1):
            sheet.drop(first + 0.5 + 4.0 * k, tap_y)
            wires.setdefault((row, supply, tap_y), []).append(first + 0.5 + 4.0 * k)
    if wells == "shared":
        sheet.rect("NWell", first - ENCLOSE, y - ENCLOSE, last + ENCLOSE, top + ENCLOSE)

    well_top = top + ENCLOSE if wells else None
    y = grid(top + 1.0 + PITCH * len(above) + 0.6)

sheet.rect("ThickGateOx", left - 1.3, -0.3, right + 1.3, top + 1.3)

# --------------------------------------------------------------------------
# Levels onto buses
# --------------------------------------------------------------------------

# A level of the main squarer reaches as far east of the centre as its
# replica twin reaches west, so the two see the same wiring.
BUS_X = {net: grid(left - 2.0 - k) for k, net in enumerate(WEST)}
BUS_X |= {net: grid(right + 2.0 + k) for k, net in enumerate(EAST)}
spans = {}
for (row, net, level), xs in wires.items():
    side = 1 if BUS_X[net] < CENTRE else -1
    extent = max(side * (x - CENTRE) for x in xs)
    if net in PAIRS:
        twins = [x for (other_row, other, _), found in wires.items()
                 if other_row == row and other == PAIRS[net] for x in found]
        extent = max([extent] + [-side * (x - CENTRE) for x in twins])
    end = CENTRE + side * extent
    sheet.track(level, min(BUS_X[net], end) - 0.3, max(BUS_X[net], end) + 0.3)
    sheet.tie(BUS_X[net], level)
    spans.setdefault(net, []).append(level)

for net, levels in spans.items():
    sheet.bus(BUS_X[net], min(levels) - 0.5, max(levels) + 0.5)
    if net in PORTS:
        sheet.label("Metal3", net, BUS_X[net], max(levels) + 0.2)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/dorms_sq.gds"))
