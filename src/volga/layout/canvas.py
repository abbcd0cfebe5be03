from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..errors import VolgaError
from . import template as T
from .rules import DBU_UM, layer, snap


def _dbu(value_um: float) -> int:
    units = value_um / DBU_UM
    rounded = round(units)
    if abs(units - rounded) > 1e-6 or rounded % 5:
        raise VolgaError(f"{value_um} um is off the 5 nm grid")
    return rounded


@dataclass
class Pin:
    name: str
    layer: str          # 'Metal1' or 'Metal2'
    box: tuple[float, float, float, float]
    use: str = "SIGNAL"  # SIGNAL, POWER, GROUND
    direction: str = "INPUT"
    abutment: bool = False


# a cell under construction, in um on the kit's named layers; its pins are kept here so that the LEF and
# the labels come from the same shapes
@dataclass
class Canvas:
    name: str
    sites: int
    layout: db.Layout = field(default_factory=db.Layout)
    pins: list[Pin] = field(default_factory=list)

    def __post_init__(self) -> None:
        self.layout.dbu = DBU_UM
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(self.name)
        self.width = T.width(self.sites)
        self.height = T.HEIGHT

    def li(self, name: str) -> int:
        lay, dt = layer(name)
        return self.layout.layer(lay, dt)

    def box(self, layer_name: str, x1: float, y1: float, x2: float, y2: float) -> db.Box:
        if x2 <= x1 or y2 <= y1:
            raise VolgaError(f"{self.name}: empty box on {layer_name}: {x1} {y1} {x2} {y2}")
        b = db.Box(_dbu(snap(x1)), _dbu(snap(y1)), _dbu(snap(x2)), _dbu(snap(y2)))
        self.cell.shapes(self.li(layer_name)).insert(b)
        return b

    def polygon(self, layer_name: str, points: list[tuple[float, float]]) -> None:
        pts = [db.Point(_dbu(snap(x)), _dbu(snap(y))) for x, y in points]
        self.cell.shapes(self.li(layer_name)).insert(db.Polygon(pts))

    def text(self, layer_name: str, label: str, x: float, y: float) -> None:
        t = db.Text(label, db.Trans(_dbu(snap(x)), _dbu(snap(y))))
        t.size = 100
        self.cell.shapes(self.li(layer_name)).insert(t)

    def pin(self, name: str, metal: str, x1: float, y1: float, x2: float, y2: float, *,
            use: str = "SIGNAL", direction: str = "INPUT", abutment: bool = False) -> None:
        """A port: the metal, its pin shape (datatype pin) and a label in the top cell."""
        self.box(metal, x1, y1, x2, y2)
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        self.text(f"{metal}.text", name, snap((x1 + x2) / 2), snap((y1 + y2) / 2))
        self.pins.append(Pin(name, metal, (snap(x1), snap(y1), snap(x2), snap(y2)), use, direction, abutment))

    def rails(self) -> None:
        """VSS along y = 0 and VDD along y = HEIGHT: Metal1, RAIL_W wide, full width, centred on the edge."""
        h = T.RAIL_W / 2
        self.pin("VSS", "Metal1", 0, -h, self.width, h, use="GROUND", direction="INOUT", abutment=True)
        self.pin("VDD", "Metal1", 0, self.height - h, self.width, self.height + h,
                 use="POWER", direction="INOUT", abutment=True)

    def vdd_well(self, x1: float = 0.0, x2: float | None = None) -> None:
        """The row's VDD NWell and pSD band from y = 2.52 to NWELL_TOP, past the top edge.

        The pSD band goes past the edge with the well: pSD.i wants 0.30 of pSD around a PFET gate, whose
        poly end comes within that of the edge. Every cell has pSD at its top edge (the band, or the
        strip of vo_tap and vo_fsw_N), so the bands of two rows always merge there.
        """
        x2 = self.width if x2 is None else x2
        left = x1 - T.NWELL_SIDE if x1 <= 0 else x1
        right = x2 + T.NWELL_SIDE if x2 >= self.width else x2
        self.box("NWell", left, T.NWELL_Y, right, T.NWELL_TOP)
        self.box("pSD", x1, T.NWELL_Y, x2, T.NWELL_TOP)

    def boundary(self) -> None:
        self.box("prBoundary.boundary", 0, 0, self.width, self.height)

    def metal_shapes(self, metal: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.li(metal))).merged()

    def write(self, path: str) -> None:
        self.layout.write(path)
