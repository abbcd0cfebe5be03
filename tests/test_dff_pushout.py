from __future__ import annotations

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from volga import netlist

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
_spec = importlib.util.spec_from_file_location("dff_pushout", REPO / "benches" / "dff_pushout.py")
pushout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pushout)

VDD = 1.2
EDGE = 1.22e-9          # second CLK edge at 50%, as the deck draws it


def ramp(t: float, start: float, rise: float = 40e-12) -> float:
    return VDD * min(1.0, max(0.0, (t - start) / rise))


def run(setup_ps: float, clkq_ps: float | None, q_start: float = 0.0) -> str:
    """One run as the deck writes it: CLK edges at 0.2 and 1.2 ns, D rising setup before the second."""
    rows = []
    for i in range(0, 2001, 5):
        t = i * 1e-12
        clk = ramp(t, 0.2e-9) - ramp(t, 0.7e-9) + ramp(t, 1.2e-9)
        d = ramp(t, EDGE - setup_ps * 1e-12 - 20e-12)
        q = q_start if clkq_ps is None else q_start + (VDD - q_start) * ramp(t, EDGE + clkq_ps * 1e-12 - 20e-12) / VDD
        rows.append(f" {t:.8e} {clk:.8e} {d:.8e} {q:.8e}")
    return "\n".join(rows) + "\n"


GOOD = [(500, 180.0), (100, 185.0), (70, 197.8), (60, 198.2), (50, 250.0), (40, None)]


def runs(points) -> str:
    return "".join(run(s, q) for s, q in points)


@pytest.mark.parametrize("order", [GOOD, GOOD[::-1]])
def test_figures_in_either_order(order):
    got = pushout.figures(pushout.read_runs(runs(order)), VDD)
    assert got["clkq_early_ps"] == pytest.approx(180.0, abs=0.05)
    assert got["setup_capture_ps"] == pytest.approx(50.0, abs=0.05)
    assert got["pushout_at_capture_pct"] == pytest.approx(100 * (250 / 180 - 1), abs=0.05)
    # 197.8 ps is just within 10% of 180 ps, 198.2 ps just past it
    assert got["setup_pushout_ps"] == pytest.approx(70.0, abs=0.05)
    assert got["setup_margin_ps"] == pytest.approx(20.0, abs=0.05)


def test_stored_one_before_the_edge_fails():
    text = runs(GOOD[:-1]) + run(40, None, q_start=VDD)
    with pytest.raises(pushout.BenchError, match="stored 0"):
        pushout.figures(pushout.read_runs(text), VDD)


def test_capture_after_a_failure_fails():
    with pytest.raises(pushout.BenchError, match="not monotonic"):
        pushout.figures(pushout.read_runs(runs(GOOD[:-2] + [(50, None), (40, 260.0), (30, None)])), VDD)


def test_earliest_data_not_captured_fails():
    with pytest.raises(pushout.BenchError, match="earliest data"):
        pushout.figures(pushout.read_runs(runs([(500, None), (40, None)])), VDD)


def test_sweep_that_never_fails_is_refused():
    with pytest.raises(pushout.BenchError, match="does not reach failure"):
        pushout.figures(pushout.read_runs(runs(GOOD[:-1])), VDD)


@pytest.mark.parametrize("line, reason", [(" 1e-9 0 0\n", "3 columns"), (" 1e-9 0 0 x1.2\n", "not a number"),
                                           (" 1e-9 0 nan 0\n", "not a finite number")])
def test_garbled_line_fails(line, reason):
    with pytest.raises(pushout.BenchError, match=reason):
        pushout.read_runs(runs(GOOD) + line)


def test_missing_file_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    proc = subprocess.run([sys.executable, str(REPO / "benches" / "dff_pushout.py")], cwd=REPO, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 1 and proc.stdout == ""
    assert "pushout.txt" in proc.stderr and "missing" in proc.stderr


def test_crossings_match_ngspice_meas(tmp_path):
    # second calculation: the script's setup and CLK->Q against ngspice's own trig/targ on one run
    (tmp_path / "home").mkdir()
    shutil.copytree(REPO / "cells" / "vo_dff_1", tmp_path / "cells" / "vo_dff_1")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("VOLGA_ROOT", str(tmp_path))
        mp.setenv("HOME", str(tmp_path / "home"))
        source = netlist.export("vo_dff_1").read_text()
    (tmp_path / "dff.spice").write_text(re.sub(r"^M", "X", source, flags=re.M))
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi '{kit / 'osdi' / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    deck = (REPO / "benches" / "dff_pushout.sp").read_text()
    deck = re.sub(r"foreach su .*", "foreach su 70p", deck)
    deck = deck.replace(".param vdd=1.2", f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt\n"
                        ".include dff.spice\n.param vdd=1.2")
    deck = deck.replace("  destroy all\n", "  meas tran setup_s trig v(d) val=0.6 rise=1 targ v(clk) val=0.6 rise=2\n"
                        "  meas tran clkq_s trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 rise=1\n")
    (tmp_path / "one.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "one.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:]
    meas = dict(re.findall(r"^(setup_s|clkq_s)\s*=\s*(\S+)", proc.stdout, re.M))
    (setup, clkq), = [pushout.one_run(rows, VDD) for rows in pushout.read_runs((tmp_path / "pushout.txt").read_text())]
    assert setup == pytest.approx(float(meas["setup_s"]), abs=0.2e-12)
    assert clkq == pytest.approx(float(meas["clkq_s"]), abs=0.2e-12)
    assert 100e-12 < clkq < 400e-12
