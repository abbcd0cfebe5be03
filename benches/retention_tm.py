from __future__ import annotations

import sys
from pathlib import Path

from benchlib import BenchError, env, read_levels, report, same_vdd, supply

RAW = "retention_tm.txt"
KEPT = 0.10             # Q reads a stored value within this fraction of vdd
PARK_MAXIMA = ("vgnd0_park1_max_v", "vgnd0_park2_max_v", "vgnd1_park1_max_v", "vgnd1_park2_max_v")
SLEEP_ENDS = ("vgnd0_sleep_v", "vgnd1_sleep_v")
READS = ("q0_written_v", "q1_written_v", "q0_v", "q1_v")
NAMES = ("vdd_v", *READS, *SLEEP_ENDS, *PARK_MAXIMA)


def load(raw: str, names: tuple[str, ...]) -> dict[str, float]:
    path = Path(env("SIGNOFF_DIR")) / raw
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck wrote no levels")
    return read_levels(path.read_text(), names)


def kept(q: float, stored: int, vdd: float) -> int:
    """1 where Q reads the stored value within KEPT of vdd, else 0."""
    return int(abs(q - stored * vdd) <= KEPT * vdd)


def read_back(levels: dict[str, float], vdd: float) -> tuple[int, int]:
    """kept for the stored 0 and the stored 1. A value that Q did not hold before park was never
    written, and its loss would say nothing of retention."""
    for stored in (0, 1):
        q = levels[f"q{stored}_written_v"]
        if not kept(q, stored, vdd):
            raise BenchError(f"q{stored} is {q:g} V before park: the stored {stored} was never written")
    return kept(levels["q0_v"], 0, vdd), kept(levels["q1_v"], 1, vdd)


def figures(levels: dict[str, float], vdd: float) -> dict[str, float]:
    """Both stored values kept or not, and the worse instance's VGND in park and at the end of sleep, in % of vdd."""
    same_vdd(levels["vdd_v"], vdd)
    kept0, kept1 = read_back(levels, vdd)
    return {
        "kept0": kept0,
        "kept1": kept1,
        "vgnd_park_pct": 100.0 * max(levels[name] for name in PARK_MAXIMA) / vdd,
        "vgnd_sleep_pct": 100.0 * max(levels[name] for name in SLEEP_ENDS) / vdd,
    }


def compute() -> dict[str, float]:
    return figures(load(RAW, NAMES), supply())


if __name__ == "__main__":
    sys.exit(report("retention_tm.py", compute))
