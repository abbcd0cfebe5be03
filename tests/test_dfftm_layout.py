from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from volga import build, netlist, pinaccess, spicenet
from volga.errors import VolgaError
from volga.layout import dff
from volga.layout import template as T
from volga.layout.rules import layer

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["vo_dff_1", "vo_dfftm_1"]
SITES = 21
CORE = [name for pairs in dff.STRIPS for pair in pairs for name in pair]
MASKS = ("Activ", "GatPoly", "Cont")


def _root(tmp_path_factory, name: str) -> Path:
    root = tmp_path_factory.mktemp(name)
    (root / "home").mkdir()
    for cell in CELLS:
        shutil.copytree(ROOT / "cells" / cell, root / "cells" / cell)
    return root


def _build(root: Path, cell: str, edit: tuple[str, str] | None = None) -> tuple[Path, Path, spicenet.Subckt]:
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("VOLGA_ROOT", str(root))
        mp.setenv("HOME", str(root / "home"))
        spice = netlist.export(cell)
        if edit:
            text = spice.read_text()
            assert edit[0] in text
            spice.write_text(text.replace(edit[0], edit[1]))
        gds, lef = build.build(cell)
        return gds, lef, spicenet.read(spice, cell)


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> dict[str, tuple[Path, Path, spicenet.Subckt]]:
    root = _root(tmp_path_factory, "dfftm_root")
    return {cell: _build(root, cell) for cell in CELLS}


@pytest.fixture(scope="module")
def altered(tmp_path_factory):
    root = _root(tmp_path_factory, "dfftm_altered")

    def run(edit: tuple[str, str]):
        return _build(root, "vo_dfftm_1", edit)
    return run


def _region(gds: Path, name: str) -> db.Region:
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layer(name))
    if li is None:
        return db.Region()
    return db.Region(ly.top_cell().begin_shapes_rec(li)).merged()


def _dbu(value: float) -> int:
    return round(value * 1000)


def _core_x(net: spicenet.Subckt) -> list[float]:
    return dff.core(net, SITES, "VGND").x


def _core_right(net: spicenet.Subckt) -> float:
    core = dff.core(net, SITES, "VGND")
    return core.x[-1] + core.pitch / 2


def core_difference(gds: Path, reference: Path, right: float) -> db.Region:
    """Diffusion, poly and contacts left of x = right that differ between two layouts."""
    window = db.Region(db.Box(-1000, -1000, _dbu(right), _dbu(T.HEIGHT) + 1000))
    out = db.Region()
    for name in MASKS:
        out += (_region(gds, name) & window) ^ (_region(reference, name) & window)
    return out


def source_faults(gds: Path, xs: list[float]) -> list[str]:
    """What keeps each NMOS source column at xs from the VGND strip alone: a Metal1 join to the VSS rail,
    or no Via1 onto the strip."""
    metal1, via1, metal2 = _region(gds, "Metal1"), _region(gds, "Via1"), _region(gds, "Metal2")
    rail = metal1.interacting(db.Region(db.Box(0, -10, 10, 10)))
    strip = metal2.interacting(db.Region(db.Box(0, _dbu(T.VGND_Y) - 10, 10, _dbu(T.VGND_Y) + 10)))
    faults = []
    for x in xs:
        column = db.Region(db.Box(_dbu(x) - 10, _dbu(T.VGND_LO), _dbu(x) + 10, _dbu(T.VGND_HI)))
        if not (rail & column).is_empty():
            faults.append(f"x = {x}: on the VSS rail's Metal1")
        if (via1 & column).is_empty() or (strip & column).is_empty() or (metal1 & column).is_empty():
            faults.append(f"x = {x}: no Via1 onto the VGND strip")
    return faults


def missing_pins(lef: Path, names: list[str]) -> list[str]:
    text = lef.read_text()
    return [name for name in names if f"  PIN {name}\n" not in text]


def test_builds_twenty_one_sites_wide(built):
    gds, _, _ = built["vo_dfftm_1"]
    assert _region(gds, "prBoundary.boundary").bbox().width() == _dbu(T.width(SITES))


def test_core_devices_and_places_are_vo_dff_1s(built):
    (gds, _, net), (ref, _, ref_net) = built["vo_dfftm_1"], built["vo_dff_1"]
    assert [(net.mos(n).model, net.mos(n).params) for n in CORE] == \
        [(ref_net.mos(n).model, ref_net.mos(n).params) for n in CORE]
    assert _core_x(net) == dff.core(ref_net, 17, "VSS").x
    assert core_difference(gds, ref, _core_right(net)).is_empty()
    channels = (_region(gds, "Activ") & _region(gds, "GatPoly")).merged()
    assert channels.count() == len(CORE) + 2


def test_a_different_core_width_is_detected(built, altered):
    ref = built["vo_dff_1"][0]
    gds, _, net = altered(("MMN6 mb m VGND VSS sg13_lv_nmos w=0.94u", "MMN6 mb m VGND VSS sg13_lv_nmos w=0.84u"))
    assert not core_difference(gds, ref, _core_right(net)).is_empty()


def test_core_nmos_sources_reach_the_vgnd_strip_only(built):
    gds, _, net = built["vo_dfftm_1"]
    x = _core_x(net)
    assert source_faults(gds, [x[k] for k in dff.SOURCES]) == []


def test_sources_on_the_vss_rail_are_found(built):
    gds, _, net = built["vo_dff_1"]
    x = dff.core(net, 17, "VSS").x
    assert len(source_faults(gds, [x[k] for k in dff.SOURCES])) == 2 * len(dff.SOURCES)


def test_a_core_source_back_on_vss_is_refused(altered):
    with pytest.raises(VolgaError, match="MMN6 has its source on VSS"):
        altered(("MMN6 mb m VGND VSS", "MMN6 mb m VSS VSS"))


def test_a_footer_too_wide_for_the_n_band_is_refused(altered):
    with pytest.raises(VolgaError, match=r"the widest that fits is 1\.81 um"):
        altered(("MMF VGND SLEEP VSS VSS sg13_lv_nmos w=1.8u", "MMF VGND SLEEP VSS VSS sg13_lv_nmos w=1.9u"))


def test_switch_pins_exist(built):
    _, lef, _ = built["vo_dfftm_1"]
    assert missing_pins(lef, ["SLEEP", "PARK", "VGND"]) == []
    gds = built["vo_dfftm_1"][0]
    strip = _region(gds, "Metal2.pin").bbox()
    assert (strip.left, strip.bottom, strip.right, strip.top) == \
        (0, _dbu(T.VGND_LO), _dbu(T.width(SITES)), _dbu(T.VGND_HI))


def test_missing_switch_pins_are_found(built):
    _, lef, _ = built["vo_dff_1"]
    assert missing_pins(lef, ["SLEEP", "PARK", "VGND"]) == ["SLEEP", "PARK", "VGND"]


def test_sleep_and_park_land_on_tracks_19_and_20(built):
    _, lef, _ = built["vo_dfftm_1"]
    sleep, park = pinaccess.separate(pinaccess.read_macro(lef), "SLEEP", "PARK")
    assert (sleep.k, park.k) == (19, 20)
