from __future__ import annotations

import re

import klayout.db as db

from . import template as T
from .canvas import Canvas

HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
METALS = ("Metal1", "Metal2")

# the tap and the fillers name their subclass, because OpenROAD counts a plain CORE macro as logic
CLASSES = ((re.compile(r"vo_tap"), "CORE WELLTAP"), (re.compile(r"vo_fill_\d+"), "CORE SPACER"))


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rects(region: db.Region) -> list[db.Box]:
    boxes = []
    for poly in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not poly.is_box():
            raise ValueError(f"non-rectangular metal in LEF OBS: {poly}")
        boxes.append(poly.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def site_lef() -> str:
    return (f"{HEADER}\nSITE {T.SITE}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {T.SITE_W:.3f} BY {T.HEIGHT:.3f} ;\nEND {T.SITE}\n\nEND LIBRARY\n")


def class_of(cell: str) -> str:
    for pattern, name in CLASSES:
        if pattern.fullmatch(cell):
            return name
    return "CORE"


def cell_lef(canvas: Canvas, macro_class: str = "CORE", order: list[str] | None = None) -> str:
    """The LEF MACRO of a drawn cell; pins in `order` (the netlist's port order, which lvs reads).
    Pins come from the canvas's pin list and every other shape on Metal1 and Metal2 becomes OBS, so
    that all metal is under a PIN or an OBS."""
    # plain CORE, the default, gives way to the tap's and the fillers' subclass
    if macro_class == "CORE":
        macro_class = class_of(canvas.name)
    out = [HEADER, "", f"MACRO {canvas.name}", f"  CLASS {macro_class} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {canvas.name} 0 0 ;", f"  SIZE {canvas.width:.3f} BY {canvas.height:.3f} ;",
           "  SYMMETRY X Y ;", f"  SITE {T.SITE} ;"]
    names: list[str] = list(order or [])
    for pin in canvas.pins:
        if pin.name not in names:
            names.append(pin.name)
    covered = {m: db.Region() for m in METALS}
    for name in names:
        shapes = [p for p in canvas.pins if p.name == name]
        first = shapes[0]
        out += [f"  PIN {name}", f"    DIRECTION {first.direction} ;", f"    USE {first.use} ;"]
        if first.abutment:
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for metal in METALS:
            rects = [p.box for p in shapes if p.layer == metal]
            if not rects:
                continue
            out.append(f"      LAYER {metal} ;")
            for x1, y1, x2, y2 in rects:
                out.append(f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;")
                covered[metal].insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
        out += ["    END", f"  END {name}"]
    obs = []
    for metal in METALS:
        rest = canvas.metal_shapes(metal) - covered[metal]
        boxes = _rects(rest.merged())
        if boxes:
            obs.append(f"    LAYER {metal} ;")
            obs += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in boxes]
    if obs:
        out += ["  OBS", *obs, "  END"]
    out += [f"END {canvas.name}", "", "END LIBRARY", ""]
    return "\n".join(out)
