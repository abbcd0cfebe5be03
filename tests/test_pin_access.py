from __future__ import annotations

from pathlib import Path

import pytest

from volga import pinaccess
from volga.errors import VolgaError

ROOT = Path(__file__).resolve().parents[1]
SIGNALS = {"vo_inv_2": {"A", "Y"}, "vo_dff_1": {"CLK", "D", "Q"}, "vo_dfftm_1": {"CLK", "D", "SLEEP", "PARK", "Q"},
           "vo_fsw_8": {"SLEEP", "PARK"}, "vo_tap": set(), "vo_fill_1": set(),
           "vo_iso_1": {"A", "SLEEP", "X"}, "vo_dand4_1": {"CLK", "A", "B", "C", "D", "Y"}}
BUILT = sorted(set(SIGNALS) | {path.stem for path in (ROOT / "build" / "lef").glob("vo_*.lef")} - {"vo_site"})


def _check(path: Path) -> dict[str, pinaccess.Track]:
    macro = pinaccess.read_macro(path)
    found = pinaccess.check(macro)
    print(*pinaccess.report(macro), sep="\n")
    return found


@pytest.mark.parametrize("cell", BUILT)
def test_every_signal_pin_of_a_built_cell_has_a_track(cell):
    found = _check(ROOT / "build" / "lef" / f"{cell}.lef")
    assert set(found) == SIGNALS.get(cell, set(found))


def _separate(path: Path) -> tuple[pinaccess.Track, pinaccess.Track]:
    sleep, park = pinaccess.separate(pinaccess.read_macro(path), "SLEEP", "PARK")
    print(sleep, park, sep="\n")
    return sleep, park


# SLEEP and PARK each on a Metal2 track of its own: for each, a Via1 inside the pin from which a wire on
# the track keeps M2.b up to the top edge, and one from which a wire keeps it down to M2.b above the VGND
# strip, which closes every track, at least one Metal3 pitch below the Via1
@pytest.mark.parametrize("path", [ROOT / "build" / "lef" / "vo_dfftm_1.lef",
                                  ROOT / "tests" / "cases" / "pin_access" / "vo_dfftm_1.lef"])
def test_sleep_and_park_have_a_track_each(path):
    sleep, park = _separate(path)
    assert (sleep.pin, park.pin) == ("SLEEP", "PARK") and sleep.k != park.k
    assert sleep.up and sleep.below and park.up and park.below


def test_sleep_and_park_of_vo_fsw_8_have_a_track_each():
    sleep, park = _separate(ROOT / "build" / "lef" / "vo_fsw_8.lef")
    assert sleep.k != park.k


def test_the_new_vo_dfftm_1_passes(cases):
    found = _check(cases / "pin_access" / "vo_dfftm_1.lef")
    assert set(found) == SIGNALS["vo_dfftm_1"]


def test_sleep_and_park_on_one_track_fail(cases):
    # vo_dfftm_1 as it was: both pins land between tracks 19 and 20, and track 19 is 0.08 um from the
    # switch column's Metal2 bar
    path = cases / "pin_access" / "vo_dfftm_1_shared_track.lef"
    with pytest.raises(VolgaError, match=r"no on-grid Metal2 track reaches .*SLEEP PARK"):
        pinaccess.check(pinaccess.read_macro(path))
    with pytest.raises(VolgaError, match="no track reaches SLEEP and PARK from above and from below"):
        pinaccess.separate(pinaccess.read_macro(path), "SLEEP", "PARK")


def test_one_track_for_two_pins_fails(cases):
    # the new vo_dfftm_1 with PARK cut back to track 19 alone: both pins are reached, on one track
    macro = pinaccess.read_macro(cases / "pin_access" / "vo_dfftm_1.lef")
    (x1, y1, _, y2), = [r for r in macro.pins["PARK"].shapes["Metal1"]]
    macro.pins["PARK"].shapes["Metal1"] = [(x1, y1, 9265, y2)]
    assert set(pinaccess.check(macro)) == SIGNALS["vo_dfftm_1"]
    with pytest.raises(VolgaError, match="SLEEP and PARK are reached from above and from below only on one track, 19"):
        pinaccess.separate(macro, "SLEEP", "PARK")


# a pin 0.21 um wide on track 1, exactly a Via1 with V1.c on its sides; its Metal2 landing ends 0.10 um
# right of the track, at x = 0.58, and the Metal2 beside it starts at 0.79 (M2.b) or at 0.78
@pytest.mark.parametrize("name, ok", [("obstruction_at_space", True), ("obstruction_past_space", False),
                                      ("pin_at_space", True), ("pin_past_space", False),
                                      ("pin_narrow", False)])
def test_limits(cases, name, ok):
    macro = pinaccess.read_macro(cases / "pin_access" / f"{name}.lef")
    if ok:
        assert pinaccess.check(macro)["A"].k == 1
    else:
        with pytest.raises(VolgaError, match="no on-grid Metal2 track reaches A through a Via1"):
            pinaccess.check(macro)


@pytest.mark.parametrize("name, message", [("garbled", r"garbled\.lef:16: RECT with 3 numbers, not 4"),
                                           ("truncated", r"truncated\.lef: LEF ends early"),
                                           ("missing", r"LEF missing: .*missing\.lef")])
def test_a_broken_lef_is_refused(cases, name, message):
    with pytest.raises(VolgaError, match=message):
        pinaccess.read_macro(cases / "pin_access" / f"{name}.lef")
