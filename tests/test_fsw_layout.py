from __future__ import annotations

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
try:
    import volga  # noqa: F401
except ImportError:
    sys.path.insert(0, str(ROOT / "src"))

import klayout.db as db  # noqa: E402

from volga import build, netlist, spicenet  # noqa: E402
from volga.layout import template as T  # noqa: E402
from volga.layout.rules import layer, rule  # noqa: E402


def _build(root: Path, cell: str, fingers: int | None) -> tuple[Path, spicenet.Subckt]:
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("VOLGA_ROOT", str(root))
        mp.setenv("HOME", str(root / "home"))
        if not (root / "build" / "netlist" / "vo_fsw_8.spice").is_file():
            netlist.export("vo_fsw_8")
        gds, _ = build.build(cell, fingers)
        net = spicenet.read(root / "build" / "netlist" / f"{cell}.spice", cell)
    return gds, net


@pytest.fixture(scope="module")
def root(tmp_path_factory) -> Path:
    r = tmp_path_factory.mktemp("fsw_root")
    shutil.copytree(ROOT / "cells" / "vo_fsw_8", r / "cells" / "vo_fsw_8")
    (r / "home").mkdir()
    return r


@pytest.fixture(scope="module")
def fsw8(root):
    return _build(root, "vo_fsw_8", None)


def _region(gds: Path, name: str) -> tuple[db.Region, db.Layout]:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    li = ly.find_layer(*layer(name))
    assert li is not None, f"{gds.name} has no {name}"
    return db.Region(top.begin_shapes_rec(li)).merged(), ly


def _um(v: int) -> float:
    return round(v * 0.001, 3)


def _island(gds: Path) -> db.Box:
    wells, _ = _region(gds, "NWell")
    islands = [p.bbox() for p in wells.each() if _um(p.bbox().top) < T.HEIGHT]
    assert len(islands) == 1, f"expected one VGND island, found {len(islands)} NWell shapes inside the cell"
    return islands[0]


def _gates(gds: Path) -> tuple[int, int]:
    """(footer gates, Parker gates): GatPoly over Activ outside and inside the island."""
    act, _ = _region(gds, "Activ")
    poly, _ = _region(gds, "GatPoly")
    island = db.Region(_island(gds))
    gates = (act & poly).merged()
    inside = gates.inside(island).count()
    return gates.count() - inside, inside


def _width(gds: Path) -> float:
    bnd, _ = _region(gds, "prBoundary.boundary")
    return _um(bnd.bbox().width())


def test_island_keeps_the_template_margins(fsw8):
    gds, _ = fsw8
    isl, w = _island(gds), _width(gds)
    assert _um(isl.left) >= T.ISLAND_X_MARGIN
    assert _um(isl.right) <= round(w - T.ISLAND_X_MARGIN, 3)
    assert _um(isl.top) <= T.ISLAND_TOP
    assert _um(isl.bottom) >= rule("NW.b1") / 2        # a flipped vo_fsw below mirrors it


def test_no_vdd_band_only_a_top_strip_clear_of_the_island(fsw8):
    gds, _ = fsw8
    wells, _ = _region(gds, "NWell")
    isl = _island(gds)
    strips = [p.bbox() for p in wells.each() if p.bbox() != isl]
    assert strips, "no VDD NWell strip along the top edge"
    for s in strips:
        assert _um(s.top) == T.NWELL_TOP
        assert _um(s.bottom) - _um(isl.top) >= rule("NW.b1") - 1e-9
        assert _um(s.bottom) > T.NWELL_Y                # no VDD NWell band from y = 2.52


def test_gate_count_is_the_netlist_finger_count(fsw8):
    gds, net = fsw8
    assert net.mos("MF").count("ng") == 8
    assert _gates(gds) == (8, 1)


def test_width_is_whole_sites_and_vgnd_pin_spans_it(fsw8):
    gds, _ = fsw8
    w = _width(gds)
    assert abs(w / T.SITE_W - round(w / T.SITE_W)) < 1e-9
    m2, _ = _region(gds, "Metal2.pin")
    strip = m2.bbox()
    assert (_um(strip.left), _um(strip.right)) == (0.0, w)
    assert (_um(strip.bottom), _um(strip.top)) == (T.VGND_LO, T.VGND_HI)


@pytest.mark.parametrize("fingers", [1, 3])
def test_other_finger_counts_draw_that_many_fingers(root, fsw8, fingers):
    gds, net = _build(root, f"vo_fsw_{fingers}", fingers)
    mf = net.mos("MF")
    assert mf.count("ng") == fingers
    assert mf.um("w") / fingers == pytest.approx(fsw8[1].mos("MF").um("w") / 8)
    assert _gates(gds) == (fingers, 1)
    assert _width(gds) < _width(fsw8[0])
    isl = _island(gds)
    assert _um(isl.right) <= round(_width(gds) - T.ISLAND_X_MARGIN, 3)
