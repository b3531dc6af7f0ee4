import hashlib
import json
import math
import os
import subprocess
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
PCELL_DIR = os.path.join("build", "layout", "pcells")
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0), "tm2": (134, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0), "tv2": (133, 0),
    "mim": (36, 0), "extblock": (111, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIA_NAMES = {"GatPoly": "poly", "Metal1": "m1", "Metal2": "m2", "Metal3": "m3", "Metal4": "m4", "Metal5": "m5",
             "TopMetal1": "tm1", "TopMetal2": "tm2"}
KIT_NAMES = {short: name for name, short in VIA_NAMES.items()}


# PCELLS
class PCells:
    """Kit PCells made one a process by pcells.py and read back as one-cell GDS files."""

    def __init__(self, library):
        self.library = library
        self.cells = {}
        os.makedirs(PCELL_DIR, exist_ok=True)

    def get(self, device, **params):
        text = json.dumps(params, sort_keys=True)
        key = device + "_" + hashlib.sha1(text.encode()).hexdigest()[:8]
        if key not in self.cells:
            path = os.path.join(PCELL_DIR, key + ".gds")
            if not os.path.exists(path):
                python = os.environ.get("PYTHON_EXE", sys.executable)
                subprocess.run([python, os.path.join(HERE, "pcells.py"), path, device, text], check=True)
            cell = gdstk.read_gds(path).top_level()[0]
            self.library.add(cell)
            self.cells[key] = cell
        return self.cells[key]

    def kit_cell(self, name):
        if name not in self.cells:
            kit = gdstk.read_gds(KIT_GDS)
            found = {cell.name: cell for cell in kit.cells}
            cell = found[name]
            for child in cell.dependencies(True):
                if child.name not in self.cells:
                    self.library.add(child)
                    self.cells[child.name] = child
            self.library.add(cell)
            self.cells[name] = cell
        return self.cells[name]


# FRAMES
class Frame:
    """Local coordinates (u, v) placed at (x, y) = (ox + sx u, oy + sy v), so one drawing serves every mirror."""

    def __init__(self, cell, pcells, ox=0.0, oy=0.0, sx=1, sy=1):
        self.cell, self.pcells = cell, pcells
        self.ox, self.oy, self.sx, self.sy = ox, oy, sx, sy

    def child(self, u, v, sx=1, sy=1):
        x, y = self.point(u, v)
        return Frame(self.cell, self.pcells, x, y, self.sx * sx, self.sy * sy)

    def point(self, u, v):
        return self.ox + self.sx * u, self.oy + self.sy * v

    def rect(self, layer, u0, v0, u1, v1):
        (x0, y0), (x1, y1) = self.point(u0, v0), self.point(u1, v1)
        if abs(x1 - x0) < 1e-6 or abs(y1 - y0) < 1e-6:
            return
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))

    def wire(self, layer, points, width):
        """A Manhattan path as rectangles, each segment widened by half the width at its ends."""
        half = width / 2
        for (u0, v0), (u1, v1) in zip(points, points[1:]):
            self.rect(layer, min(u0, u1) - half, min(v0, v1) - half, max(u0, u1) + half, max(v0, v1) + half)

    def place(self, cell, u, v, turns=0, flip=False):
        """Place cell turned by quarter turns, flipped about its own y axis first when flip is set."""
        local = [[1, 0], [0, 1]]
        if flip:
            local = [[-1, 0], [0, 1]]
        for _ in range(turns % 4):
            local = [[-local[1][0], -local[1][1]], [local[0][0], local[0][1]]]
        total = [[self.sx * local[0][0], self.sx * local[0][1]], [self.sy * local[1][0], self.sy * local[1][1]]]
        reflect = total[0][0] * total[1][1] - total[0][1] * total[1][0] < 0
        rotation = math.atan2(total[1][0], total[0][0])  # total is R(rotation), times diag(1, -1) if reflected
        self.cell.add(gdstk.Reference(cell, self.point(u, v), rotation=rotation, x_reflection=reflect))

    def via(self, u, v, bottom, top, columns=1, rows=1, pad="across", **more):
        """A kit via_stack centred at (u, v); columns run along u."""
        params = {"b_layer": KIT_NAMES[bottom], "t_layer": KIT_NAMES[top], "vn_columns": columns, "vn_rows": rows, **more}
        self.place(self.pcells.get("via_stack", **params), u, v)
        if columns * rows == 1:
            # a single cut leaves the metals between its ends under their minimum area
            low = METALS.index(bottom) + 1 if bottom in METALS else 1
            half_u, half_v = (0.25, 0.15) if pad == "across" else (0.15, 0.25)
            for layer in METALS[max(low, 1):min(METALS.index(top), 4)]:
                self.rect(layer, u - half_u, v - half_v, u + half_u, v + half_v)

    def label(self, layer, text, u, v):
        x, y = self.point(u, v)
        number = LAYERS[layer][0]
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=25))

