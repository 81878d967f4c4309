"""Drawing primitives shared by the block layouts: the kit's layers, boxes, wires, vias, labels and PCells."""

import os
import sys
from pathlib import Path

import klayout.db as db

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_PYTHON = PDK / "libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

ROOT = Path(__file__).resolve().parent.parent

LAYER_NUMBERS = dict(activ=1, poly=5, cont=6, m1=8, m2=10, psd=14, via1=19, via2=29, m3=30, nwell=31, tgo=44,
                     via3=49, m4=50, via4=66, m5=67, tv1=125, tm1=126, tv2=133, tm2=134)
LABEL_PURPOSE = 25

# the via levels from Metal1 up, each with the metals below and above it
VIAS = [("m1", "via1", "m2"), ("m2", "via2", "m3"), ("m3", "via3", "m4"), ("m4", "via4", "m5"), ("m5", "tv1", "tm1"),
        ("tm1", "tv2", "tm2")]
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]


class Canvas:
    """One top cell in a fresh layout at 1 nm resolution; coordinates in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}

    def layer(self, name, purpose=0):
        key = (name, purpose)
        if key not in self.layers:
            self.layers[key] = self.layout.layer(LAYER_NUMBERS[name], purpose)
        return self.layers[key]

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, points, width=0.4):
        """Straight pieces between the points, each a box of the given width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def stack(self, x, y, lower, upper):
        """Vias from one metal up to another, each landed on a 0.4 um pad."""
        for below, cut, above in VIAS[METALS.index(lower):METALS.index(upper)]:
            self.box(below, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.box(above, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via(self, x, y):
        self.stack(x, y, "m1", "m2")

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer, LABEL_PURPOSE)).insert(db.DText(text, x, y))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def pcell(self, name, **params):
        """A device of the kit's SG13_dev library, made static."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        return self.layout.cell(self.layout.convert_cell_to_static(cell.cell_index()))
