from __future__ import annotations

import pytest

from volga import kit
from volga.errors import VolgaError
from volga.layout import template as T
from volga.layout.rules import rule


def test_height_is_twelve_metal1_tracks():
    assert T.TRACKS == 12
    assert T.M1_PITCH == pytest.approx(0.42)
    assert T.HEIGHT == pytest.approx(12 * 0.42) == pytest.approx(5.04)


def test_site_is_the_metal2_pitch():
    assert T.SITE_W == T.M2_PITCH == pytest.approx(0.48)


def test_vgnd_strip():
    assert (T.VGND_LO, T.VGND_HI) == (pytest.approx(0.69), pytest.approx(0.99))
    assert T.VGND_Y == pytest.approx(0.84) == pytest.approx((T.VGND_LO + T.VGND_HI) / 2)
    assert T.VGND_HI - T.VGND_LO == pytest.approx(0.30) == pytest.approx(T.VGND_W)
    assert T.VGND_Y == pytest.approx(T.m1_track(2))           # the second Metal1 track line above VSS


def test_rails_and_nwell():
    assert T.RAIL_W == pytest.approx(0.48)
    assert T.NWELL_Y == pytest.approx(2.52) == pytest.approx(T.HEIGHT / 2)


@pytest.mark.parametrize("name, value, where", [
    ("NW.b1", 1.80, "section 5.1"),
    ("LU.a", 20.00, "section 7.2.2"),
    ("M1.b", 0.18, "section 5.16"),
])
def test_rule_values_held_to_the_document(name, value, where):
    # "SG13G2 Layout Rules" (Rev. 0.4), the section named: the value printed there
    assert rule(name) == pytest.approx(value, abs=1e-9)


def test_wrong_kit_is_refused():
    with pytest.raises(VolgaError, match="nokit"):
        kit.kit_dir("nokit")


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(VolgaError, match="PDK_ROOT is not set"):
        kit.kit_dir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(VolgaError, match="not a folder"):
        kit.kit_dir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(VolgaError, match="not found under PDK_ROOT"):
        kit.kit_dir()
