# ==========================================================================
# dorms_avg.py  7 x 7 averaging array with dummy ring and Cav
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Sheet, sizes, um

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = sizes(os.path.join(ROOT, "cells/dorms_avg.spice"))

# --------------------------------------------------------------------------
# Sizes, from the schematic
# --------------------------------------------------------------------------

UNIT_W   = um(CELL["XD"]["w"])
UNIT_L   = um(CELL["XD"]["l"])
CAV_SIDE = um(CELL["XCAV1"]["w"])
CAV_N    = sum(name.startswith("XCAV") for name in CELL)

COLUMN   = UNIT_L + 2.0          # unit pitch across
ROW      = UNIT_W + 4.3          # unit pitch up, gate tracks and a tap strip between rows
CAV_GAP  = 2.5

# --------------------------------------------------------------------------
# Common-centroid pattern
# --------------------------------------------------------------------------

# Every group is symmetric about both axes of the 7 x 7 core, keyed by
# (|column offset|, |row offset|) from the diode at the centre.
GROUP = {
    (0, 0): "D",
    (0, 1): "D16", (1, 0): "D16", (0, 3): "D16", (3, 0): "D16",
    (2, 3): "D16", (3, 2): "D16",
    (0, 2): "S16", (2, 0): "S16", (1, 3): "S16", (3, 1): "S16", (3, 3): "S16",
    (1, 1): "B8B", (2, 2): "B8B",
    (1, 2): "B8A", (2, 1): "B8A",
}

# drain and gate net of each group
NETS = {
    "D":     ("ISA", "ISA"),
    "D16":   ("REP", "REP"),
    "S16":   ("ISA", "REP"),
    "B8B":   ("V1",  "ISA"),
    "B8A":   ("IBO", "ISA"),
    "dummy": ("VSS", "VSS"),
}

DRAIN_TRACK = {"VSS": 0.8, "ISA": 2.8, "REP": 4.8, "V1": 6.8, "IBO": 8.8}
GATE_TRACK  = {"ISA": UNIT_W + 1.1, "REP": UNIT_W + 1.7, "VSS": UNIT_W + 2.3}
TAP_LOW     = UNIT_W + 2.8

# --------------------------------------------------------------------------
# Array
# --------------------------------------------------------------------------

sheet = Sheet("dorms_avg")
right = 8 * COLUMN + UNIT_L + 0.68
BUS_X = {net: right + 1.5 + 1.0 * k for k, net in enumerate(["VSS", "IBO", "V1", "REP", "ISA"])}
count = {}

for row in range(9):
    y = row * ROW
    used = set()
    for column in range(9):
        key = (abs(column - 4), abs(row - 4))
        group = GROUP[key] if max(key) <= 3 else "dummy"
        count[group] = count.get(group, 0) + 1
        drain, gate = NETS[group]
        unit = sheet.mos("nmosHV", UNIT_W, UNIT_L, 1, column * COLUMN, y)
        sheet.drop(unit.sources[0], y + DRAIN_TRACK["VSS"])
        sheet.drop(unit.drains[0], y + DRAIN_TRACK[drain])
        sheet.jog(unit.pad[0], unit.pad[1], y + GATE_TRACK[gate])
        used |= {("drain", drain), ("drain", "VSS"), ("gate", gate)}

    for kind, net in used:
        track_y = y + (DRAIN_TRACK if kind == "drain" else GATE_TRACK)[net]
        sheet.track(track_y, -0.3, BUS_X[net] + 0.15)
        sheet.tie(BUS_X[net], track_y)

# substrate tap strips, one under the array and one above every row
tap_rows = [-1.5] + [row * ROW + TAP_LOW for row in range(9)]
tap = sheet.pcell("ptap1", w=f"{BUS_X['VSS'] + 0.8:g}u", l="0.8u")
for tap_y in tap_rows:
    sheet.place(tap, -0.3, tap_y)
    sheet.via("Metal1", "Metal3", BUS_X["VSS"], tap_y + 0.4, columns=2)

bottom, top = -1.5, 8 * ROW + TAP_LOW + 0.8
for net, x in BUS_X.items():
    sheet.bus(x, bottom, top)
    sheet.label("Metal3", net, x, top - 1.0)

sheet.rect("ThickGateOx", -0.8, bottom - 0.5, right + 0.5, top + 0.5)

# --------------------------------------------------------------------------
# Cav, MIM units on one Metal5 bottom plate
# --------------------------------------------------------------------------

cav = sheet.pcell("cmim", w=f"{CAV_SIDE:g}u", l=f"{CAV_SIDE:g}u")
cav_x = BUS_X["ISA"] + 4.0
cav_pitch = CAV_SIDE + CAV_GAP
columns = (CAV_N + 1) // 2
for k in range(CAV_N):
    sheet.place(cav, cav_x + (k % columns) * cav_pitch, (k // columns) * cav_pitch)
width = columns * cav_pitch - CAV_GAP
height = 2 * cav_pitch - CAV_GAP
sheet.rect("Metal5", cav_x - 0.6, -0.6, cav_x + width + 0.6, height + 0.6)

# top plates joined across the gaps
for k in range(columns - 1):
    x = cav_x + (k + 1) * cav_pitch - CAV_GAP - 0.5
    for y in (CAV_SIDE / 2, cav_pitch + CAV_SIDE / 2):
        sheet.rect("TopMetal1", x, y - 2.0, x + CAV_GAP + 1.0, y + 2.0)
for k in range(columns):
    x = cav_x + k * cav_pitch + CAV_SIDE / 2
    sheet.rect("TopMetal1", x - 2.0, CAV_SIDE - 0.5, x + 2.0, cav_pitch + 0.5)

# ISA onto the top plates, VSS onto the bottom plate
for y in (CAV_SIDE / 2, cav_pitch + CAV_SIDE / 2):
    sheet.via("Metal3", "TopMetal1", BUS_X["ISA"], y)
    sheet.rect("TopMetal1", BUS_X["ISA"] - 1.0, y - 1.0, cav_x + 1.0, y + 1.0)
for tap_y in (tap_rows[2], tap_rows[6]):
    sheet.via("Metal1", "Metal5", BUS_X["VSS"], tap_y + 0.4, columns=2)
    sheet.rect("Metal5", BUS_X["VSS"] - 0.3, tap_y + 0.1, cav_x, tap_y + 0.7)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/dorms_avg.gds"))
print("dorms_avg", count)
