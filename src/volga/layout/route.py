from __future__ import annotations

import klayout.db as db

from . import template as T
from .canvas import Canvas
from .devices import place_mos
from .rules import DBU_UM, rule, snap

Box = tuple[float, float, float, float]


def track_x(k: int) -> float:
    # the router's Metal2 tracks: the kit's track grid starts at x = 0, so with cells on whole sites
    # track k lies k pitches from the cell's left edge and tracks 0 and SITES fall on its edges
    return snap(k * T.M2_PITCH)


def _pad(xc: float, yc: float, half: float, side: float, end: float, ends: str) -> Box:
    ex, ey = (side, end) if ends == "y" else (end, side)
    return (snap(xc - half - ex), snap(yc - half - ey), snap(xc + half + ex), snap(yc + half + ey))


def via1(canvas: Canvas, xc: float, yc: float, m1_ends: str = "y", m2_ends: str = "x") -> tuple[Box, Box]:
    # each metal's end caps (V1.c1, M2.c1) lie along the axis it runs on past the via: a Metal1
    # column that comes down to the via has its ends along y, a Metal2 strip across the cell along x
    if m1_ends not in ("x", "y") or m2_ends not in ("x", "y"):
        raise ValueError(f"ends must be 'x' or 'y', not {m1_ends!r}, {m2_ends!r}")
    half = rule("V1.a") / 2
    canvas.box("Via1", xc - half, yc - half, xc + half, yc + half)
    m1 = _pad(xc, yc, half, rule("V1.c"), rule("V1.c1"), m1_ends)
    m2 = _pad(xc, yc, half, rule("M2.c"), rule("M2.c1"), m2_ends)
    canvas.box("Metal1", *m1)
    canvas.box("Metal2", *m2)
    return m1, m2


def mos_extent(model: str, w: float, l: float, ng: int) -> tuple[float, float]:
    """(x, y) size of the Activ that the kit's PCell draws for this device, from a scratch layout."""
    probe = Canvas("probe", 1)
    mos = place_mos(probe, model, w, l, ng, 0.0, 0.0)
    bbox = db.Region(probe.cell.begin_shapes_rec(probe.li("Activ"))).bbox()
    return snap(bbox.width() * DBU_UM), snap(mos.finger_w)
