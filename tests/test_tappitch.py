from __future__ import annotations

import json
import math

import klayout.db as db
import pytest

from volga import tappitch as tp
from volga.errors import VolgaError
from volga.layout import template as T
from volga.layout.rules import layer, rule

SITE = T.SITE_W


@pytest.fixture(scope="module")
def simple(cases):
    return tp.load_case(cases / "tappitch" / "simple.json")


@pytest.fixture(scope="module")
def simple_pitch(simple):
    return tp.pitch(simple)


def test_limits_are_the_kits():
    limits = tp.kit_limits()
    assert (limits.lu_a, limits.lu_b) == (rule("LU.a"), rule("LU.b")) == (20.0, 20.0)


def test_hand_calculation(simple_pitch):
    # simple.json: ties are points on the tap's centre line, NWell ties on the VDD edge (y = 5.04), so
    # that the flipped row's tie lands on the same line, and substrate ties on the VSS edge (y = 0).
    # In the NWell of a row pair the ties then stand every D along x (own row at 0 and 2D, the flipped
    # neighbour at D), in all three scenes: the tap is one site wide, so a tap left out at the row end
    # for overlapping the endcap is replaced by the endcap at the same x.
    # P+ Activ reaches 3 um below the VDD edge; its farthest point lies halfway between two ties:
    #   sqrt((D/2)^2 + 3^2) <= 20  ->  D <= 2 * sqrt(391) = 39.547 um  ->  82 sites: D = 39.36 um
    #   at D = 39.36 um: sqrt(19.68^2 + 9) = 19.907 um;  at 39.84 um: sqrt(19.92^2 + 9) = 20.145 um
    # N+ Activ reaches 2 um above the VSS edge: D <= 2 * sqrt(396) = 39.799 um, also 82 sites;
    #   at D: sqrt(19.68^2 + 4) = 19.781 um;  at 39.84 um: sqrt(19.92^2 + 4) = 20.020 um
    p = simple_pitch
    assert p.sites == 82 and p.d == pytest.approx(82 * SITE) == pytest.approx(39.36)
    worst = p.at.worst
    assert worst.kind == tp.P_IN_NWELL and worst.rule == "LU.a"
    assert worst.distance == pytest.approx(math.hypot(19.68, 3), abs=1e-3)
    assert worst.y == pytest.approx(2.04, abs=1e-3)           # the P+ Activ's lowest edge
    n_worst = max((q for q in p.at.points if q.kind == tp.N_IN_PWELL), key=lambda q: q.distance)
    assert n_worst.distance == pytest.approx(math.hypot(19.68, 2), abs=1e-3)


def test_at_d_passes_and_one_site_more_fails(simple, simple_pitch):
    d = simple_pitch.d
    at = tp.reach(simple, d)
    assert at.ok and not at.out
    beyond = tp.reach(simple, round(d + SITE, 6))
    assert not beyond.ok
    worst = beyond.worst                                      # the point out of reach, named
    assert (worst.cell, worst.kind) == ("inv", tp.P_IN_NWELL)
    assert worst.distance == pytest.approx(math.hypot(19.92, 3), abs=1e-3)
    assert "beyond LU.a 20.00 um" in worst.describe() and "inv" in worst.describe()
    kinds = {q.kind for q in beyond.out}                      # N+ is out too: 20.020 um
    assert kinds == {tp.P_IN_NWELL, tp.N_IN_PWELL}
    assert simple_pitch.beyond.d == pytest.approx(d + SITE) and not simple_pitch.beyond.ok


def test_flipped_tap_at_the_row_end(cases):
    # asymmetric.json: a two-site tap (w = 0.96) with its ties on its left edge; FN moves them to
    # x = 0.96, and each tap stands in whichever flip is worse for the point judged. At the row end the
    # tap that would overlap the endcap is left out, and the endcap stands at 2D + w - site = 2D + 0.48;
    # the gap from the neighbour's tie at D (N) to the endcap's tie at 2D + 0.48 + 0.96 (FN) is D + 1.44:
    #   sqrt(((D + 1.44)/2)^2 + 3^2) <= 20  ->  D <= 2 * sqrt(391) - 1.44 = 38.107 um  ->  79 sites
    #   at D = 37.92 um: sqrt(19.68^2 + 9) = 19.907 um;  at 38.40 um: sqrt(19.92^2 + 9) = 20.145 um
    # (the interior alone, with its gap of D + 0.96, would allow 38.587 um: 80 sites)
    p = tp.pitch(tp.load_case(cases / "tappitch" / "asymmetric.json"))
    assert p.sites == 79 and p.d == pytest.approx(37.92)
    assert p.at.worst.scene.startswith("row end")
    assert p.at.worst.distance == pytest.approx(math.hypot(19.68, 3), abs=1e-3)
    assert p.beyond.worst.distance == pytest.approx(math.hypot(19.92, 3), abs=1e-3)


@pytest.mark.parametrize("lu_a, lu_b, sites, kind", [
    # N+ binds: sqrt((D/2)^2 + 2^2) <= 14 -> D <= 27.713 um: 57 sites (P+ alone would allow 82)
    (20.0, 14.0, 57, tp.N_IN_PWELL),
    # P+ binds: sqrt((D/2)^2 + 3^2) <= 14 -> D <= 27.350 um: 56 sites (N+ alone would allow 82)
    (14.0, 20.0, 56, tp.P_IN_NWELL),
])
def test_the_least_pitch_of_the_two_rules(simple, lu_a, lu_b, sites, kind):
    p = tp.pitch(simple, tp.Limits(lu_a, lu_b))
    assert p.sites == sites and p.d == pytest.approx(sites * SITE)
    assert p.at.worst.kind == kind and p.beyond.worst.kind == kind


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_cell_in_either_order(cases, order):
    # two_cells.json: far's P+ Activ reaches 3 um below the VDD edge, near's only 1 um; the worst point
    # is far's, and the pitch is that of simple.json, whichever cell comes first.
    data = json.loads((cases / "tappitch" / "two_cells.json").read_text())
    data["cells"] = data["cells"][::order]
    p = tp.pitch(tp.library_from_dict(data))
    assert p.sites == 82
    assert p.at.worst.cell == "far" and p.beyond.worst.cell == "far"


# GDS reader on cells written here

def _write(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer_name, (x1, y1, x2, y2) in shapes:
            lay, dt = layer(layer_name)
            cell.shapes(layout.layer(lay, dt)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


TAP_SHAPES = [("prBoundary.boundary", (0, 0, 0.48, 5.04)), ("NWell", (-0.07, 2.52, 0.55, 5.28)),
              ("Activ", (0.14, 4.0, 0.34, 4.5)),                                    # NWell tie
              ("Activ", (0.14, 0.1, 0.34, 0.6)), ("pSD", (0, 0, 0.48, 0.7))]       # substrate tie
INV_SHAPES = [("prBoundary.boundary", (0, 0, 0.96, 5.04)), ("NWell", (-0.07, 2.52, 1.03, 5.28)),
              ("pSD", (0, 2.52, 0.96, 5.04)), ("Activ", (0.1, 2.83, 0.86, 4.77)),   # P+ in NWell
              ("Activ", (0.1, 0.46, 0.86, 1.76))]                                   # N+ in PWell


def test_gds_reader(tmp_path):
    gds = tmp_path / "cells.gds"
    _write(gds, {"tap": TAP_SHAPES, "inv": INV_SHAPES})
    tap, inv = tp.read_gds(gds, "tap"), tp.read_gds(gds, "inv")
    assert (tap.width, tap.height) == (pytest.approx(0.48), pytest.approx(5.04))
    assert tap.ntap == (tp.Box(0.14, 4.0, 0.34, 4.5),) and tap.ptap == (tp.Box(0.14, 0.1, 0.34, 0.6),)
    assert not tap.pdiff and not tap.ndiff
    assert inv.pdiff == (tp.Box(0.1, 2.83, 0.86, 4.77),) and inv.ndiff == (tp.Box(0.1, 0.46, 0.86, 1.76),)
    assert not inv.ntap and not inv.ptap and not inv.islands
    # The same boxes given by hand give the same pitch.
    from_gds = tp.pitch(tp.library_from_drawn([tap, inv], tap="tap"))
    by_hand = tp.pitch(tp.library_from_dict({
        "tap": {"name": "tap", "width": 0.48, "ntap": [[0.14, 4.0, 0.34, 4.5]], "ptap": [[0.14, 0.1, 0.34, 0.6]]},
        "cells": [{"name": "inv", "width": 0.96, "pdiff": [[0.1, 2.83, 0.86, 4.77]],
                   "ndiff": [[0.1, 0.46, 0.86, 1.76]]}]}))
    assert from_gds.d == by_hand.d
    assert from_gds.at.worst.distance == pytest.approx(by_hand.at.worst.distance, abs=1e-6)


def test_gds_island(tmp_path):
    # An NWell island (not reaching the top edge) with P+ Activ is judged against its own tie alone.
    island = [("prBoundary.boundary", (0, 0, 3.84, 5.04)), ("NWell", (1.0, 0.3, 2.8, 2.0)),
              ("Activ", (1.3, 0.6, 1.6, 1.7)), ("pSD", (1.2, 0.5, 1.7, 1.8)),      # P+ in the island
              ("Activ", (2.3, 0.6, 2.5, 1.7))]                                      # its tie
    gds = tmp_path / "island.gds"
    _write(gds, {"isl": island})
    drawn = tp.read_gds(gds, "isl")
    assert not drawn.pdiff and not drawn.ndiff
    assert drawn.islands == (tp.Island((tp.Box(1.3, 0.6, 1.6, 1.7),), (tp.Box(2.3, 0.6, 2.5, 1.7),)),)
    lib = tp.library_from_drawn([tp.read_gds(_tap(tmp_path), "tap"), drawn,
                                 tp.read_gds(_inv(tmp_path), "inv")], tap="tap")
    points = [q for q in tp.reach(lib, 10 * SITE).points if q.scene == "island"]
    # farthest island P+ point: its left corners, (1.3, 0.6) to the tie's corner (2.3, 0.6): 1.000 um
    assert len(points) == 1 and points[0].distance == pytest.approx(1.0, abs=1e-3)
    untied = tp.library_from_dict({
        "tap": {"name": "tap", "width": 0.48, "ntap": [[0.14, 4.0, 0.34, 4.5]], "ptap": [[0.14, 0.1, 0.34, 0.6]]},
        "cells": [{"name": "isl", "width": 3.84, "pdiff": [[0.1, 2.83, 0.86, 4.77]],
                   "islands": [{"pdiff": [[1.3, 0.6, 1.6, 1.7]], "ties": []}]}]})
    with pytest.raises(VolgaError, match="no NWell tie in the island"):
        tp.reach(untied, 10 * SITE)


def _tap(tmp_path):
    path = tmp_path / "tap.gds"
    _write(path, {"tap": TAP_SHAPES})
    return path


def _inv(tmp_path):
    path = tmp_path / "inv.gds"
    _write(path, {"inv": INV_SHAPES})
    return path


# missing and garbled input

def test_missing_case(tmp_path):
    with pytest.raises(VolgaError, match="missing"):
        tp.load_case(tmp_path / "nothing.json")


@pytest.mark.parametrize("text, reason", [
    ("{not json", "unreadable"),
    ("[1, 2]", "not a JSON object"),
    ('{"cells": []}', "missing or malformed"),
    ('{"tap": {"name": "t", "width": 0.48, "ntap": [[0, 4, 0.4, 4.5]], "ptap": [[0, 0, 0.4]]}, "cells": []}',
     "not a box"),
    ('{"tap": {"name": "t", "width": 0.48, "ntap": [[0.4, 4, 0, 4.5]], "ptap": [[0, 0, 0.4, 0.5]]}, "cells": []}',
     "out of order"),
    ('{"tap": {"name": "t", "width": 0.48, "ntap": [[0, 4, 0.4, 4.5]], "ptap": [[0, 0, "a", 0.5]]}, "cells": []}',
     "not four finite numbers"),
    ('{"tap": {"name": "t", "width": 0.48, "ntap": [[0, 4, 0.4, 4.5]], "ptap": []},'
     ' "cells": [{"name": "c", "width": 0.48, "pdiff": [[0, 3, 0.4, 4]]}]}', "both an NWell tie and a substrate tie"),
    ('{"tap": {"name": "t", "width": 0.48, "ntap": [[0, 4, 0.4, 4.5]], "ptap": [[0, 0, 0.4, 0.5]]},'
     ' "cells": [{"name": "c", "width": 0.48}]}', "nothing to judge"),
    ('{"tap": {"name": "t", "width": "wide", "ntap": [[0, 4, 0.4, 4.5]], "ptap": [[0, 0, 0.4, 0.5]]}, "cells": []}',
     "not a number"),
])
def test_garbled_case(tmp_path, text, reason):
    path = tmp_path / "case.json"
    path.write_text(text)
    with pytest.raises(VolgaError, match=reason):
        tp.load_case(path)


@pytest.mark.parametrize("d", [0, -0.48, float("nan"), 0.2])
def test_bad_distance(simple, d):
    with pytest.raises(VolgaError):
        tp.reach(simple, d)


def test_bad_gds(tmp_path):
    with pytest.raises(VolgaError, match="GDS missing"):
        tp.read_gds(tmp_path / "none.gds", "inv")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a stream file")
    with pytest.raises(VolgaError, match="unreadable"):
        tp.read_gds(garbled, "inv")
    with pytest.raises(VolgaError, match="no cell other"):
        tp.read_gds(_inv(tmp_path), "other")
    bare = tmp_path / "bare.gds"
    _write(bare, {"inv": [s for s in INV_SHAPES if s[0] != "prBoundary.boundary"]})
    with pytest.raises(VolgaError, match="no prBoundary"):
        tp.read_gds(bare, "inv")
    untapped = tmp_path / "untapped.gds"
    _write(untapped, {"tap": [s for s in TAP_SHAPES if s[0] != "pSD"]})
    with pytest.raises(VolgaError, match="no substrate tie"):
        tp.library_from_drawn([tp.read_gds(untapped, "tap"), tp.read_gds(_inv(tmp_path), "inv")], tap="tap")
    with pytest.raises(VolgaError, match="tap cell vo_tap is not among"):
        tp.library_from_drawn([tp.read_gds(_inv(tmp_path), "inv")])


def test_report_fails_on_a_cell_not_built(tmp_path, monkeypatch):
    monkeypatch.setenv("VOLGA_ROOT", str(tmp_path))
    (tmp_path / "cells" / "vo_inv_2").mkdir(parents=True)
    with pytest.raises(VolgaError, match="missing: run `volga build"):
        tp.pitch_report()
