"""Drawing on the kit's layers, shared by the layout scripts of the core and the coils.

Boxes and texts snap to the 5 nm grid; cut arrays are centred in their box at the kit's
size, space and enclosure; the kit's PCell library is loaded in a temp folder of its own.
"""
import os
import shutil
import sys
import tempfile
from pathlib import Path

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
os.environ["KLAYOUT_PATH"] = str(KLAYOUT_TECH)
sys.path[:0] = [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

TEXT_DATATYPE = 25
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def load_pcells():
    # the kit's pcell library writes and deletes fixed file names in the temp folder while it
    # loads, so two drawings at once break each other; each run loads it in a folder of its own
    tempfile.tempdir = tempfile.mkdtemp(prefix="gurla_pcells_")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = None


class Drawing:
    def __init__(self, top, layers):
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top)
        self.index = {name: self.layout.layer(*spec) for name, spec in layers.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, metal, text, x, y):
        layer = self.layout.layer(self.layers[metal][0], TEXT_DATATYPE)
        self.top.shapes(layer).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def cut_array(self, layer, cut, x1, y1, x2, y2):
        # cut is (size, space, enclosure below, enclosure above)
        size, space, below, above = cut
        enclosure = max(below, above)
        pitch = size + space
        columns = int((x2 - x1 - 2 * enclosure + space + 1e-6) // pitch)
        rows = int((y2 - y1 - 2 * enclosure + space + 1e-6) // pitch)
        if columns < 1 or rows < 1:
            raise SystemExit(f"no room for {layer} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        left = snap((x1 + x2 - columns * pitch + space) / 2)
        bottom = snap((y1 + y2 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


# inductor2 coils

COIL_LAYERS = {
    "activ": (1, 0), "cont": (6, 0), "psd": (14, 0), "metal1": (8, 0),
    "topmetal1": (126, 0), "topmetal1_pin": (126, 2), "topvia2": (133, 0), "topmetal2": (134, 0),
    "ind": (27, 0),
}

# cut size, space, enclosure by the layers below and above
CONT = (0.16, 0.18, 0.08, 0.05)
TOPVIA2 = (0.9, 1.06, 0.5, 0.5)


class CoilDrawing(Drawing):
    def __init__(self, top, sizes):
        super().__init__(top, COIL_LAYERS)
        self.sizes = sizes

    def region(self, cell, layer):
        return db.Region(cell.begin_shapes_rec(self.layout.layer(*COIL_LAYERS[layer])))

    def coil(self):
        sizes = self.sizes
        params = {"w": f"{sizes['w']:g}u", "s": f"{sizes['s']:g}u", "d": f"{sizes['d']:g}u", "nr_r": sizes["nr_r"]}
        cell = self.layout.create_cell("inductor2", "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"PCell inductor2 {params} could not be made")
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

        # the pcell quietly widens d to its least inner diameter for w, s and nr_r, and the kit's
        # lvs then reads the drawn d, so a listed d below that least is refused here
        spiral = self.region(cell, "topmetal2").bbox().to_dtype(self.layout.dbu)
        drawn = spiral.width() - 2 * (sizes["nr_r"] - 1) * sizes["s"] - 2 * sizes["nr_r"] * sizes["w"]
        if abs(drawn - sizes["d"]) > 0.01 * sizes["d"]:
            raise SystemExit(f"inductor2 drew d {drawn:.2f} um, not the listed {sizes['d']:g} um")

        marker = self.region(cell, "ind").bbox().to_dtype(self.layout.dbu)
        pins = sorted(self.region(cell, "topmetal1_pin").each(), key=lambda pin: pin.bbox().left)
        if len(pins) != 2:
            raise SystemExit(f"inductor2 drew {len(pins)} pins, not two")
        return marker, [pin.bbox().to_dtype(self.layout.dbu) for pin in pins]

    def leads(self, marker, pins, length):
        # the kit's lvs deck joins a pin to TopMetal2 alone, so each lead is TopMetal2 on TopMetal1;
        # the TopMetal2 stops at the marker's edge, because inside it would be measured as a turn
        bottom = marker.bottom - length
        for pin, net in zip(pins, ["la", "lb"]):
            self.box("topmetal1", pin.left, bottom, pin.right, pin.bottom)
            self.box("topmetal2", pin.left, bottom, pin.right, marker.bottom)
            self.cut_array("topvia2", TOPVIA2, pin.left, bottom, pin.right, pin.bottom)
            self.label("topmetal2", net.upper(), pin.center().x, bottom + 5.0)

    def tap(self, x1, y1, x2, y2, cut=None):
        self.box("activ", x1, y1, x2, y2)
        self.box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.box("metal1", x1, y1, x2, y2)
        self.cut_array("cont", CONT, *(cut or (x1, y1, x2, y2)))

    def ring(self, marker, gap, width, slit):
        # the ring is cut at the top so that it forms no closed turn around the coil
        inner = marker.enlarged(gap, gap)
        x1, y1, x2, y2 = inner.left - width, inner.bottom - width, inner.right + width, inner.top + width
        middle = (x1 + x2) / 2

        # sides overlap the bottom and top pieces, and keep their contacts clear of the corners
        self.tap(x1, y1, x2, inner.bottom)
        self.tap(x1, inner.top, middle - slit / 2, y2)
        self.tap(middle + slit / 2, inner.top, x2, y2)
        self.tap(x1, y1, inner.left, y2, (x1, inner.bottom + 0.5, inner.left, inner.top - 0.5))
        self.tap(inner.right, y1, x2, y2, (inner.right, inner.bottom + 0.5, x2, inner.top - 0.5))
        self.label("metal1", "VSS", x1 + width / 2, (y1 + y2) / 2)

    def finish(self, path):
        # the pcell's texts stay: the kit's lvs deck reads LA, LB and the device text
        self.top.flatten(True)
        self.layout.cleanup()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.write(path)


# leads run this far below the marker, past the tap ring
LEAD_LENGTH = 30.0

# tap ring around the marker, cut at the top
RING_GAP = 10.0
RING_WIDTH = 1.0
RING_SLIT = 4.0


def draw_coil(top, sizes, argv):
    if len(argv) != 2:
        raise SystemExit(f"usage: {Path(argv[0]).name} OUTPUT.gds")

    load_pcells()

    drawing = CoilDrawing(top, sizes)
    marker, pins = drawing.coil()
    drawing.leads(marker, pins, LEAD_LENGTH)
    drawing.ring(marker, RING_GAP, RING_WIDTH, RING_SLIT)
    drawing.finish(argv[1])
