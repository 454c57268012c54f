"""Small drawing layer over klayout.db: boxes in um on kit layers, snapped to the kit grid."""
import klayout.db as kdb

from grpadff import kit
from grpadff.template import site, value

DBU = 0.001


def snap(x: float) -> float:
    g = kit.manufacturing_grid()
    return round(round(x / g) * g, 4)


class CellDrawing:
    """One cell being drawn: shapes by kit layer name, pin labels, boundary."""

    def __init__(self, layout: kdb.Layout, name: str):
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.width = 0.0

    def box(self, layer: str, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box {x0},{y0} {x1},{y1}")
        li = self.layout.layer(*kit.layer(layer))
        self.cell.shapes(li).insert(kdb.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def square(self, layer: str, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, layer: str, text: str, x, y):
        li = self.layout.layer(*kit.layer(layer + ".text"))
        self.cell.shapes(li).insert(kdb.DText(text, kdb.DTrans(snap(x), snap(y))))

    def pin(self, layer: str, net: str, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(layer + ".pin", x0, y0, x1, y1)
        self.label(layer, net, (x0 + x1) / 2, (y0 + y1) / 2)

    def frame(self, width: float):
        """prBoundary, rails, NWell and the pSD band common to every row cell."""
        self.width = width
        h = site()["height"]
        rw = value("rails.width")
        self.box("prBoundary.boundary", 0, 0, width, h)
        self.pin("Metal1", "VSS", 0, -rw / 2, width, rw / 2)
        self.pin("Metal1", "VDD", 0, h - rw / 2, width, h + rw / 2)
        side = max(0.0, kit.rule("NW_c") - value("devices.activ_edge_inset"))  # NW.c for a cell alone at a row end
        self.box("NWell", -side, value("wells.nwell_bottom"), width + side, h + value("wells.nwell_overhang"))

    def psd_band(self):
        """pSD over the PMOS half; it stops pSD.d1 short of the NWell ties under VDD of any row"""
        top = site()["height"] - value("taps.tie_half_height") - kit.rule("pSD_d1")
        self.box("pSD", 0, value("wells.psd_bottom"), self.width, top)


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = DBU
    return ly
