# ==========================================================================
# parts.py  kit PCells, strapped MOS, tracks and vias
# ==========================================================================

import os
import re
import sys

KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KLAYOUT, KLAYOUT + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

TRACK = 0.3        # Metal2 track width
BUS   = 0.5        # Metal3 bus width
STRAP = 0.36       # poly gate strap height


# --------------------------------------------------------------------------
# Cell sizes from the schematic
# --------------------------------------------------------------------------

def sizes(spice_path):
    """Device name -> {model, w, l, ng, nets} from a cell's SPICE file."""
    found = {}
    for line in open(spice_path):
        line = line.split(";")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=([\w.]+)", line))
        nets = [word for word in words[1:] if "=" not in word][:-1]
        found[words[0]] = {"nets": nets, "model": words[len(nets) + 1],
                           "w": params.get("w"), "l": params.get("l"),
                           "ng": int(params.get("ng", 1))}
    return found


def um(value):
    return float(value.rstrip("u"))


# --------------------------------------------------------------------------
# Drawing sheet
# --------------------------------------------------------------------------

class Mos:
    """A placed hv MOS: stripe x positions (source first), gate pad, active box."""

    def __init__(self, x, y, width, height, stripes, pad):
        self.x, self.y, self.width, self.height = x, y, width, height
        self.stripes = stripes
        self.sources = stripes[0::2]
        self.drains = stripes[1::2]
        self.pad = pad


class Sheet:

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top,
                          vn_columns=columns, vn_rows=rows)
        self.place(cell, x, y)

        # inner landing pads of a stack are below the minimum metal area
        if bottom in METALS:
            for inner in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
                if inner != "Metal5":
                    self.rect(inner, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(
            db.DText(text, db.DTrans(x, y)))

    # ----------------------------------------------------------------------
    # MOS with poly gate strap and a GatPoly to Metal1 contact
    # ----------------------------------------------------------------------

    def mos(self, kind, w, l, ng, x, y):
        """Place nmosHV or pmosHV with its active's lower left at (x, y)."""
        cell = self.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        self.place(cell, x, y)
        height = w / ng
        pitch = l + 0.38
        stripes = [x + 0.15 + k * pitch for k in range(ng + 1)]
        strap_low = y + height + 0.12
        self.rect("GatPoly", x + 0.34, strap_low, x + 0.34 + (ng - 1) * pitch + l,
                  strap_low + STRAP)
        pad = (x + 0.34 + ((ng - 1) * pitch + l) / 2, strap_low + STRAP / 2)
        self.via("GatPoly", "Metal1", *pad)
        return Mos(x, y, stripes[-1] + 0.15 - x, height, stripes, pad)

    # ----------------------------------------------------------------------
    # Tracks and drops
    # ----------------------------------------------------------------------

    def track(self, y, x1, x2):
        self.rect("Metal2", x1, y - TRACK / 2, x2, y + TRACK / 2)

    def drop(self, x, y):
        """Metal1 stripe or pad at (x, y) up to the Metal2 track there."""
        self.via("Metal1", "Metal2", x, y)

    def jog(self, x, y1, y2):
        """Metal1 from a gate pad at y1 to a track at y2, with its via."""
        self.rect("Metal1", x - 0.08, y1, x + 0.08, y2)
        self.drop(x, y2)

    def bus(self, x, y1, y2):
        self.rect("Metal3", x - BUS / 2, y1, x + BUS / 2, y2)

    def tie(self, x, y):
        """Metal2 track end onto the Metal3 bus at x."""
        self.via("Metal2", "Metal3", x, y)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
