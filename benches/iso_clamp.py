from __future__ import annotations

import sys
from pathlib import Path

from benchlib import BenchError, env, read_levels, report, same_vdd, supply

RAW = "iso_clamp.txt"
NAMES = ("idd_a0_a", "idd_a60_a", "a_a60_v", "x_a60_v", "vdd_v")
LEVEL = 0.60            # A in the second case, as a fraction of vdd


def read_raw(text: str) -> dict[str, float]:
    """The deck's currents (A) and levels (V), by name. Every name of NAMES must be there, once, as a number."""
    return read_levels(text, NAMES)


def figures(raw: dict[str, float], vdd: float) -> dict[str, float]:
    """The ratio of the two VDD currents, the currents in pA and X in sleep in % of vdd."""
    same_vdd(raw["vdd_v"], vdd)
    if abs(raw["a_a60_v"] - LEVEL * vdd) > 1e-6 * vdd:
        raise BenchError(f"A was {raw['a_a60_v']:g} V in the second case, not {LEVEL:g} of vdd")
    for name in ("idd_a0_a", "idd_a60_a"):
        if raw[name] <= 0:
            raise BenchError(f"{name} is {raw[name]:g}: the cell drew no current from VDD")
    return {
        "leak_ratio": raw["idd_a60_a"] / raw["idd_a0_a"],
        "idd_a0_pa": raw["idd_a0_a"] * 1e12,
        "idd_a60_pa": raw["idd_a60_a"] * 1e12,
        "x_a60_pct": 100.0 * raw["x_a60_v"] / vdd,
    }


def compute() -> dict[str, float]:
    path = Path(env("SIGNOFF_DIR")) / RAW
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck wrote no levels")
    return figures(read_raw(path.read_text()), supply())


if __name__ == "__main__":
    sys.exit(report("iso_clamp.py", compute))
