import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

# The kit's PCell code writes bytecode and scratch files next to itself unless told otherwise.
sys.dont_write_bytecode = True
(ROOT / "build" / "tmp").mkdir(parents=True, exist_ok=True)
tempfile.tempdir = str(ROOT / "build" / "tmp")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[0:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
LAYERS = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_DATATYPE = 25


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.variants = {}

    def device(self, name, parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.variants[key]

    def top_plate(self, capacitor):
        """The TopMetal1 that the kit's capacitor draws, which a strap must cover exactly."""
        return capacitor.dbbox_per_layer(self.layers["TopMetal1"])

    def place(self, cell, child, x, y, u_sign=1, v_sign=1):
        orientation = {(1, 1): db.DTrans.R0, (-1, 1): db.DTrans.M90, (1, -1): db.DTrans.M0, (-1, -1): db.DTrans.R180}
        trans = db.DTrans(orientation[(u_sign, v_sign)], db.DVector(snap(x), snap(y)))
        cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layout.layer(LAYERS[layer][0], LABEL_DATATYPE)).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via(self, cell, x, y, lower, upper):
        """Single vias stacked from Metal<lower> to Metal<upper>, with square pads."""
        for level in range(lower, upper):
            self.box(cell, f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(lower, upper + 1):
            pad = 0.2 if level > 1 else 0.15
            self.box(cell, f"Metal{level}", x - pad, y - pad, x + pad, y + pad)

    def top_via(self, cell, x, y):
        self.box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box(cell, "Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        self.box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)

    def write(self, top):
        output = GDS / f"{top.name}.gds"
        output.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False  # the same script gives the same file
        self.layout.write(str(output), options)
        box = top.dbbox()
        print(f"{output.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")
