from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from volga import build, netlist
from volga.layout import template as T
from volga.layout.rules import layer, rule

ROOT = Path(__file__).resolve().parents[1]
ON_VSS = ["vo_inv_2", "vo_tap", "vo_fill_1", "vo_dff_1", "vo_iso_1"]


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> dict[str, Path]:
    root = tmp_path_factory.mktemp("vss_root")
    (root / "home").mkdir()
    out = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("VOLGA_ROOT", str(root))
        mp.setenv("HOME", str(root / "home"))
        for cell in ON_VSS:
            shutil.copytree(ROOT / "cells" / cell, root / "cells" / cell)
            netlist.export(cell)
            out[cell], _ = build.build(cell)
    return out


def shapes(gds: Path, name: str) -> db.Region:
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layer(name))
    if li is None:
        return db.Region()
    return db.Region(ly.top_cell().begin_shapes_rec(li)).merged()     # a flat copy, made while ly lives


@pytest.mark.parametrize("cell", ON_VSS)
def test_strip_footprint_is_free_of_metal2_and_via1(built, cell):
    # a row of vo_dfftm_1 or vo_fsw_N abutting this cell, or the block's VGND strip over it, keeps M2.b
    lo, hi = T.VGND_LO - rule("M2.b"), T.VGND_HI + rule("M2.b")
    band = db.Region(db.Box(-1000, round(lo * 1000) + 1, 100_000, round(hi * 1000) - 1))
    assert not shapes(built[cell], "Metal1").is_empty()
    for name in ("Metal2", "Via1"):
        assert (shapes(built[cell], name) & band).is_empty(), f"{cell}: {name} inside the VGND strip's footprint"


def test_vo_dff_1_nmos_sources_have_room_for_a_via_to_the_strip(built):
    # vo_dfftm_1 takes the same devices and drops a Via1 from each NMOS source onto its VGND strip
    metal1 = shapes(built["vo_dff_1"], "Metal1")
    rail, other = db.Region(), db.Region()
    for polygon in metal1.each():
        (rail if polygon.bbox().bottom < 0 else other).insert(polygon)
    above = db.Region(db.Box(0, 500, 100_000, 502))            # across the columns, clear of the rail
    half_x = round((rule("V1.a") / 2 + rule("V1.c")) * 1000)
    half_y = round((rule("V1.a") / 2 + rule("V1.c1")) * 1000)
    y = round(T.VGND_Y * 1000)
    columns = list((rail & above).each())
    assert len(columns) == 5
    for column in columns:
        x = column.bbox().center().x
        pad = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
        assert (pad.sized(round(rule("M1.b") * 1000)) & other).is_empty(), f"no room for a via at x = {x / 1000}"
