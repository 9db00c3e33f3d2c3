# ==========================================================================
# dorms_out.py  output mirror, interleaved loads and MIM filters
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Sheet, sizes, um

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = sizes(os.path.join(ROOT, "cells/dorms_out.spice"))

# --------------------------------------------------------------------------
# Sizes, from the schematic
# --------------------------------------------------------------------------

P1_W  = um(CELL["XP1"]["w"])
P2_W  = um(CELL["XP2"]["w"])
P_L   = um(CELL["XP1"]["l"])
P_NG  = CELL["XP1"]["ng"]
R_W   = um(CELL["XRL1"]["w"])
R_L   = um(CELL["XRL1"]["l"])
R_N   = sum(name.startswith("XRL") for name in CELL)
COUT  = um(CELL["XCO1"]["w"])
CTAP  = um(CELL["XCT1"]["w"])

GRID = 0.005


def grid(value):
    return round(round(value / GRID) * GRID, 3)


# The PCells draw each finger and strip from these sizes, so a size off the
# grid cannot be mended by placement and is refused here.
for name, value in (("XP1 finger", P1_W / P_NG), ("XP2 finger", P2_W / P_NG),
                    ("mirror length", P_L), ("rppd width", R_W), ("rppd half width", R_W / 2),
                    ("rppd length", R_L)):
    if abs(value - grid(value)) > 1e-6:
        sys.exit(f"dorms_out: {name} {value:g} um is off the {GRID * 1000:g} nm grid")

HALF   = P_NG // 2                 # each mirror device drawn as two halves
FINGER = P_L + 0.38
HALF_X = HALF * FINGER + 0.3       # width of one half
HEIGHT = max(P1_W, P2_W) / P_NG    # finger width, tallest mirror device
GAP    = 1.2                       # between devices in one well
WELLS  = 4.5                       # between actives of wells on different nets
R_PITCH = R_W + 1.0
CAP_GAP = 2.5

sheet = Sheet("dorms_out")
CENTRE = 25.0

# --------------------------------------------------------------------------
# Load and replica strips, D L1 R1 L2 R2 ... L9 R9 D
# --------------------------------------------------------------------------

strips = 2 * R_N + 2
left = grid(CENTRE - strips * R_PITCH / 2)
unit = sheet.pcell("rppd", w=f"{R_W:g}u", l=f"{R_L:g}u", b="0")
TOP_PAD, BOTTOM_PAD = R_L + 0.28, -0.28
LANE = {("L", "top"): R_L + 1.03, ("R", "top"): R_L + 1.63,
        ("L", "bottom"): -1.03, ("R", "bottom"): -1.63}
LONG = {"VSS_top": R_L + 2.4, "VOUT": -2.3, "VTAP": -2.9, "VREP": -3.5, "VREPTAP": -4.1,
        "VSS": -5.2}


def strip_x(index):
    return left + index * R_PITCH + R_W / 2


def reach(index, side, y):
    """Metal1 from a strip's contact to a Metal2 track at y, with its via."""
    pad = TOP_PAD if side == "top" else BOTTOM_PAD
    sheet.rect("Metal1", strip_x(index) - 0.15, pad, strip_x(index) + 0.15, y)
    sheet.drop(strip_x(index), y)


long_drops = {net: [] for net in LONG}
for index in range(strips):
    sheet.place(unit, left + index * R_PITCH, 0)
for index in (0, strips - 1):
    for side, net in (("top", "VSS_top"), ("bottom", "VSS")):
        reach(index, side, LONG[net])

# Rload and Rrep in series, joined alternately at the top and the bottom
for chain, offset, end, tap in (("L", 1, "VOUT", "VTAP"), ("R", 2, "VREP", "VREPTAP")):
    for k in range(1, R_N):
        side = "top" if k % 2 else "bottom"
        a, b = offset + 2 * (k - 1), offset + 2 * k
        lane = LANE[(chain, side)]
        reach(a, side, lane)
        reach(b, side, lane)
        sheet.track(lane, strip_x(a), strip_x(b))
        if k == R_N - 3:
            reach(a, side, LONG[tap])
    reach(offset, "bottom", LONG[end])
    last_side = "top" if (R_N - 1) % 2 else "bottom"
    reach(offset + 2 * (R_N - 1), "top" if last_side == "bottom" else "bottom",
          LONG["VSS_top"] if last_side == "bottom" else LONG["VSS"])

# substrate tap under the strips, on the bottom VSS track
tap_w = strips * R_PITCH
sheet.place(sheet.pcell("ptap1", w=f"{tap_w:g}u", l="0.8u"), left, LONG["VSS"] - 0.4)
for k in range(0, strips, 3):
    sheet.drop(strip_x(k), LONG["VSS"])

# --------------------------------------------------------------------------
# Mirror, XP1 and XP2 halves A B B A with end dummies in one VDDA well
# --------------------------------------------------------------------------

Y1 = R_L + 7.5
row1 = [("dummy", 1), ("XP1", HALF), ("XP2", HALF), ("XP2", HALF), ("XP1", HALF), ("dummy", 1)]
widths = [n * FINGER + 0.3 for _, n in row1]
x = grid(CENTRE - (sum(widths) + GAP * (len(row1) - 1)) / 2)
first_x = x
TRACK1 = {"G1": 2.8, "D2": 6.8}
GATE1 = {"G1": HEIGHT + 1.15, "VDDA": HEIGHT + 1.75}
mirror = []
for (name, fingers), width in zip(row1, widths):
    if name == "dummy":
        device = sheet.mos("pmosHV", HEIGHT * fingers, P_L, fingers, x, Y1)
        for stripe in device.stripes:
            sheet.rect("Metal1", stripe - 0.08, Y1 - 2.0, stripe + 0.08, Y1)
        sheet.jog(device.pad[0], device.pad[1], Y1 + GATE1["VDDA"])
    else:
        total = P1_W if name == "XP1" else P2_W
        device = sheet.mos("pmosHV", total / 2, P_L, fingers, x, Y1)
        for stripe in device.sources:
            sheet.rect("Metal1", stripe - 0.08, Y1 - 2.0, stripe + 0.08, Y1)
        drain = "G1" if name == "XP1" else "D2"
        for stripe in device.drains:
            sheet.drop(stripe, Y1 + TRACK1[drain])
        sheet.jog(device.pad[0], device.pad[1], Y1 + GATE1["G1"])
    mirror.append(device)
    x = grid(x + width + GAP)
last_x = grid(x - GAP)

sheet.place(sheet.pcell("ntap1", w=f"{last_x - first_x:g}u", l="1u"), first_x, Y1 - 2.2)
sheet.rect("NWell", first_x - 1.0, Y1 - 2.9, last_x + 1.0, Y1 + HEIGHT + 1.0)

# --------------------------------------------------------------------------
# Cascodes, A B B A in wells tied to their sources (G1, D2, G1)
# --------------------------------------------------------------------------

Y2 = Y1 + HEIGHT + 6.65
row2 = [("XP1C", "G1", "IBO"), ("XP2C", "D2", "VOUT"), ("XP2C", "D2", "VOUT"), ("XP1C", "G1", "IBO")]
span = 4 * HALF_X + 2 * WELLS + GAP
x = grid(CENTRE - span / 2)
TRACK2 = {"G1": 0.8, "D2": 2.8, "IBO": 4.8, "VOUT": 6.8}
GATE2 = {"IBO": HEIGHT + 1.15}
cascodes = []
for k, (name, source, drain) in enumerate(row2):
    total = P1_W if name == "XP1C" else P2_W
    device = sheet.mos("pmosHV", total / 2, P_L, HALF, x, Y2)
    for stripe in device.sources:
        sheet.rect("Metal1", stripe - 0.08, Y2 - 2.0, stripe + 0.08, Y2)
        sheet.drop(stripe, Y2 + TRACK2[source])
    for stripe in device.drains:
        sheet.drop(stripe, Y2 + TRACK2[drain])
    sheet.jog(device.pad[0], device.pad[1], Y2 + GATE2["IBO"])
    cascodes.append(device)
    x = grid(x + HALF_X + (GAP if k == 1 else WELLS))

for group in ([cascodes[0]], cascodes[1:3], [cascodes[3]]):
    x1, x2 = group[0].x, group[-1].x + HALF_X
    sheet.place(sheet.pcell("ntap1", w=f"{x2 - x1:g}u", l="1u"), x1, Y2 - 2.2)
    sheet.rect("NWell", x1 - 1.0, Y2 - 2.9, x2 + 1.0, Y2 + HEIGHT + 1.0)

sheet.rect("ThickGateOx", first_x - 1.3, Y1 - 3.2, last_x + 1.3, Y2 + HEIGHT + 1.3)

# --------------------------------------------------------------------------
# Tracks onto the buses
# --------------------------------------------------------------------------

NETS = ["VSS", "VDDA", "G1", "D2", "IBO", "VREP", "VREPTAP", "VTAP", "VOUT"]
east = max(left + strips * R_PITCH, last_x) + 2.0
BUS_X = {net: east + 1.0 * k for k, net in enumerate(NETS)}
bottom, top = LONG["VSS"] - 1.0, Y2 + HEIGHT + 3.75

tracks = [(LONG[net], "VSS" if net.startswith("VSS") else net, left) for net in LONG]
tracks += [(Y1 + y, net, first_x) for net, y in TRACK1.items()]
tracks += [(Y1 + y, net, first_x) for net, y in GATE1.items()]
tracks += [(Y2 + y, net, cascodes[0].x) for net, y in TRACK2.items()]
tracks += [(Y2 + y, net, cascodes[0].x) for net, y in GATE2.items()]
for y, net, start in tracks:
    sheet.track(y, start - 0.3, BUS_X[net] + 0.15)
    sheet.tie(BUS_X[net], y)

# VDDA ntap onto its bus
sheet.rect("Metal1", last_x - 0.5, Y1 - 2.1, BUS_X["VDDA"] + 0.3, Y1 - 1.3)
sheet.via("Metal1", "Metal3", BUS_X["VDDA"], Y1 - 1.7, columns=2)

# --------------------------------------------------------------------------
# Cout and tap capacitors on one Metal5 bottom plate
# --------------------------------------------------------------------------

cap_x = BUS_X["VOUT"] + 4.0
tap_cap = sheet.pcell("cmim", w=f"{CTAP:g}u", l=f"{CTAP:g}u")
out_cap = sheet.pcell("cmim", w=f"{COUT:g}u", l=f"{COUT:g}u")
base = bottom
out_x = cap_x + CTAP + CAP_GAP
places = {"VTAP": (cap_x, base), "VREPTAP": (cap_x, base + CTAP + CAP_GAP)}
sheet.place(tap_cap, *places["VTAP"])
sheet.place(tap_cap, *places["VREPTAP"])
sheet.place(out_cap, out_x, base)
sheet.place(out_cap, out_x, base + COUT + CAP_GAP)
plate_top = base + 2 * COUT + CAP_GAP

# one plate a column, because bare Metal5 wider than 30 um needs slits
tap_top = base + 2 * CTAP + CAP_GAP
sheet.rect("Metal5", cap_x - 0.6, base - 0.6, cap_x + CTAP + 0.6, tap_top + 0.6)
sheet.rect("Metal5", out_x - 0.6, base - 0.6, out_x + COUT + 0.6, plate_top + 0.6)
sheet.rect("Metal5", cap_x, base + 10.0, out_x, base + 15.0)
sheet.rect("TopMetal1", out_x + COUT / 2 - 2.0, base + COUT - 0.5, out_x + COUT / 2 + 2.0,
           base + COUT + CAP_GAP + 0.5)
top = max(top, plate_top + 0.6)

# top plates onto their buses
wires = {"VTAP": base + CTAP / 2, "VREPTAP": base + CTAP * 1.5 + CAP_GAP,
         "VOUT": base + COUT * 1.5 + CAP_GAP}
for net, y in wires.items():
    sheet.via("Metal3", "TopMetal1", BUS_X[net], y)
    reach_x = out_x if net == "VOUT" else cap_x
    sheet.rect("TopMetal1", BUS_X[net] - 1.0, y - 1.0, reach_x + 1.0, y + 1.0)

# bottom plate onto VSS
for y in (tap_top + 4.0, plate_top - 4.0):
    sheet.via("Metal3", "Metal5", BUS_X["VSS"], y, columns=2)
    sheet.rect("Metal5", BUS_X["VSS"] - 0.4, y - 0.3, out_x, y + 0.3)

for net, x in BUS_X.items():
    sheet.bus(x, bottom, top)
    if net not in ("G1", "D2"):
        sheet.label("Metal3", net, x, top - 1.0)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/dorms_out.gds"))
