#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drawing.py  layer table, boxes, vias and labels for the layouts
# ------------------------------------------------------------------------------
"""Shared drawing module of the layout scripts.

    from drawing import Drawing, db
    drawing = Drawing("dda")
    cell, geometry = drawing.pcell("nmos", {"w": "4u", "l": "0.5u", "ng": "2"})
    drawing.place(cell, 0, 0)
    drawing.via(1, x, y)
    drawing.label("Metal2.pin", "out", x, y)
    drawing.write(path)

Coordinates are in um. The kit's PCell library is loaded on import.
"""

import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ.get("KLAYOUT_PATH")
               or Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout")
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":         (1, 0),
    "GatPoly":       (5, 0),
    "Cont":          (6, 0),
    "Metal1":        (8, 0),
    "Metal1.pin":    (8, 2),
    "Via1":          (19, 0),
    "Metal2":        (10, 0),
    "Metal2.pin":    (10, 2),
    "Via2":          (29, 0),
    "Metal3":        (30, 0),
    "Metal3.pin":    (30, 2),
    "Via3":          (49, 0),
    "Metal4":        (50, 0),
    "Metal4.pin":    (50, 2),
    "Via4":          (66, 0),
    "Metal5":        (67, 0),
    "Metal5.pin":    (67, 2),
    "TopVia1":       (125, 0),
    "TopMetal1":     (126, 0),
    "TopMetal1.pin": (126, 2),
    "NWell":         (31, 0),
    "pSD":           (14, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS   = ["Via1", "Via2", "Via3", "Via4"]

# ------------------------------------------------------------------------------
# Via sizes, um
# ------------------------------------------------------------------------------
VIA       = 0.19  # Via1 to Via4 cut
PAD       = 0.29  # metal round a via on a track
STACK_PAD = 0.40  # metal round a via in a stack


def nm(value):
    return int(round(value * 1000))


class Drawing:
    """One top cell, drawn from boxes, vias, labels and the kit's PCells."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.devices = {}
        self.tracks = {}

    # shapes
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y, size=0.6):
        """A pin: a square on the pin layer with its text."""
        self.square(layer, x, y, size)
        self.top.shapes(self.layer[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # vias
    def via(self, level, x, y, pad=PAD):
        """Via<level> from Metal<level> to Metal<level + 1>."""
        self.square(CUTS[level - 1], x, y, VIA)
        self.square(METALS[level - 1], x, y, pad)
        self.square(METALS[level], x, y, pad)

    def stack(self, x, y, low, high):
        """Vias from Metal<low> up to Metal<high>."""
        for level in range(low, high):
            self.via(level, x, y, STACK_PAD)

    # devices
    def pcell(self, kind, params):
        """The kit's PCell for kind and params, made once, with its geometry."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.devices:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            self.devices[key] = (cell, self.geometry(cell))
        return self.devices[key]

    def geometry(self, cell):
        """Activ size, Metal1 strip centres and gate spans of a device, in um."""
        def boxes(name):
            region = db.Region(cell.begin_shapes_rec(self.layer[name])).merged()
            return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)
        to_um = self.layout.dbu
        activ = boxes("Activ")
        return {
            "width": activ[0].width() * to_um if activ else 0.0,
            "height": activ[0].height() * to_um if activ else 0.0,
            "strips": [box.center().x * to_um for box in boxes("Metal1")],
            "fingers": [(box.left * to_um, box.right * to_um) for box in boxes("GatPoly")],
        }

    def place(self, cell, x, y, flip=False, rotate=False):
        if flip:
            trans = db.Trans(db.Trans.M0, nm(x), nm(y))
        else:
            trans = db.Trans(1 if rotate else 0, False, nm(x), nm(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def track(self, net, y, x):
        """Remember a via at x on the Metal2 track of net at height y."""
        self.tracks.setdefault((net, round(y, 3)), []).append(x)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
