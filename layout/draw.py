import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0),
}
METAL_ORDER = ["m1", "m2", "m3", "m4", "m5"]
VIA_BETWEEN = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3", ("m4", "m5"): "via4"}
TEXT_LAYER = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def place(self, pcell, params, x, y, flip=False):
        """A kit PCell at (x, y), upside down if flip; returns its box and its Metal1, poly and active shapes."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        shifted = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), shifted))

        def boxes(layer):
            region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
            return sorted((shifted * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each_merged()),
                          key=lambda box: (box.left, box.bottom))

        return {"box": shifted * cell.dbbox(), "m1": boxes("m1"), "poly": boxes("poly"), "activ": boxes("activ")}

    def via(self, x, y, lower, upper, size=0.19, pad=0.4):
        """A stacked via from metal lower to metal upper, centred at (x, y), with square pads."""
        first, last = METAL_ORDER.index(lower), METAL_ORDER.index(upper)
        for index in range(first, last + 1):
            self.rect(METAL_ORDER[index], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for index in range(first, last):
            cut = VIA_BETWEEN[(METAL_ORDER[index], METAL_ORDER[index + 1])]
            self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cap_array(self, x, y, cols, rows, unit, size, pitch):
        """cap_cmim units with one Metal5 bottom plate and TopMetal1 bridges between the top plates."""
        for row in range(rows):
            for col in range(cols):
                self.place("cmim", unit, x + col * pitch, y + row * pitch)
        right, top = x + (cols - 1) * pitch + size, y + (rows - 1) * pitch + size
        self.rect("m5", x - 0.6, y - 0.6, right + 0.6, top + 0.6)
        for row in range(rows):
            middle = y + row * pitch + size / 2
            self.rect("tm1", x + 1.0, middle - 2.0, right - 1.0, middle + 2.0)
        for col in range(cols):
            middle = x + col * pitch + size / 2
            self.rect("tm1", middle - 2.0, y + 1.0, middle + 2.0, top - 1.0)
        return right, top

    def top_plate_tap(self, x, edge, direction):
        """TopMetal1 out of a cap array to a Metal5 island, and its Via4; returns the Metal4 point."""
        far = edge + direction * 7.0
        self.rect("tm1", x - 1.0, edge - direction * 2.0, x + 1.0, far + direction * 1.0)
        self.rect("m5", x - 0.6, far - direction * 0.6, x + 0.6, far + direction * 1.6)
        self.rect("topvia1", x - 0.21, far - 0.21, x + 0.21, far + 0.21)
        self.via(x, far + direction * 1.0, "m4", "m5")
        return x, far + direction * 1.0

    def bottom_plate_tap(self, x, edge, direction):
        """Metal5 out of a cap array's bottom plate to a Via4; returns the Metal4 point."""
        far = edge + direction * 4.0
        self.rect("m5", x - 0.6, edge - direction * 1.0, x + 0.6, far + direction * 0.6)
        self.via(x, far, "m4", "m5")
        return x, far

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT_LAYER[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self):
        folder = ROOT / "build/gds"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        box = self.top.dbbox()
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um")
        return path
