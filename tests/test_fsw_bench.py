from __future__ import annotations

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from benchpost import figures, one_line_failure

REPO = Path(__file__).resolve().parents[1]
POST = REPO / "benches" / "fsw.py"
CASES = REPO / "tests" / "cases" / "fsw"


def run_post(folder: Path, vdd: str | None = "1.2") -> subprocess.CompletedProcess:
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(POST)], cwd=REPO, env=env, capture_output=True, text=True, timeout=60)


def with_case(tmp_path: Path, name: str) -> Path:
    shutil.copy(CASES / name, tmp_path / "fsw_vgnd.txt")
    return tmp_path


def write_levels(tmp_path: Path, active: float, sleep: float, vdd: float) -> Path:
    (tmp_path / "fsw_vgnd.txt").write_text(
        f"vgnd_active_v = {active:.10e}\nvgnd_sleep_v = {sleep:.10e}\nvdd_v = {vdd:.10e}\n")
    return tmp_path


def spec_row(name: str) -> dict:
    rows = tomllib.loads((REPO / "signoff" / "volga.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def test_good_levels_give_the_hand_figures(tmp_path):
    # By hand: 0.06 V at 1.2 V is 5 %; 0.30 V at 1.2 V is 25 %.
    found = figures(run_post(with_case(tmp_path, "good.txt")))
    assert found.keys() == {"vgnd_active_pct", "vgnd_sleep_pct"}
    assert found["vgnd_active_pct"] == pytest.approx(5.0, rel=1e-6)
    assert found["vgnd_sleep_pct"] == pytest.approx(25.0, rel=1e-6)


def test_slow_corner_supply(tmp_path):
    # By hand: 0.054 V at 1.08 V is 5 %; 0.324 V at 1.08 V is 30 %.
    found = figures(run_post(write_levels(tmp_path, 0.054, 0.324, 1.08), vdd="1.08"))
    assert found["vgnd_active_pct"] == pytest.approx(5.0, rel=1e-6)
    assert found["vgnd_sleep_pct"] == pytest.approx(30.0, rel=1e-6)


@pytest.mark.parametrize("row, bound, side", [
    ("fsw_active", "max", "active"),
    ("fsw_sleep", "min", "sleep"),
    ("fsw_sleep", "max", "sleep"),
])
def test_a_level_just_past_each_locked_limit_is_past_it(tmp_path, row, bound, side):
    vdd = 1.2
    limit = spec_row(row)[bound]
    past = limit * (1.001 if bound == "max" else 0.999)          # in % of vdd
    levels = {"active": 0.05 * vdd, "sleep": 0.25 * vdd} | {side: past / 100 * vdd}
    found = figures(run_post(write_levels(tmp_path, levels["active"], levels["sleep"], vdd)))
    figure = found[spec_row(row)["figure"].split(".", 1)[1]]
    assert (figure > limit) if bound == "max" else (figure < limit)


def test_missing_file_fails(tmp_path):
    assert "missing" in one_line_failure(run_post(tmp_path))


def test_missing_value_fails(tmp_path):
    assert "vgnd_sleep_v" in one_line_failure(run_post(with_case(tmp_path, "missing_value.txt")))


@pytest.mark.parametrize("case", ["garbled_value.txt", "garbled_line.txt"])
def test_garbled_value_fails(tmp_path, case):
    one_line_failure(run_post(with_case(tmp_path, case)))


def test_missing_supply_fails(tmp_path):
    assert "SIGNOFF_VDD" in one_line_failure(run_post(with_case(tmp_path, "good.txt"), vdd=None))


def test_garbled_supply_fails(tmp_path):
    assert "SIGNOFF_VDD" in one_line_failure(run_post(with_case(tmp_path, "good.txt"), vdd="1,2"))


def test_deck_at_another_supply_fails(tmp_path):
    assert "vdd_v" in one_line_failure(run_post(with_case(tmp_path, "other_vdd.txt"), vdd="1.2"))
