from __future__ import annotations

import sys
from pathlib import Path

from benchlib import BenchError, env, read_levels, report, same_vdd, supply

RAW = "fsw_vgnd.txt"
NAMES = ("vgnd_active_v", "vgnd_sleep_v", "vdd_v")


def read_raw(text: str) -> dict[str, float]:
    """The deck's levels, in volts, by name. Every name of NAMES must be there, once, as a number."""
    return read_levels(text, NAMES)


def figures(raw: dict[str, float], vdd: float) -> dict[str, float]:
    """VGND of each mode in % of vdd. The deck's own vdd must be the corner's."""
    same_vdd(raw["vdd_v"], vdd)
    return {
        "vgnd_active_pct": 100.0 * raw["vgnd_active_v"] / vdd,
        "vgnd_sleep_pct": 100.0 * raw["vgnd_sleep_v"] / vdd,
    }


def compute() -> dict[str, float]:
    path = Path(env("SIGNOFF_DIR")) / RAW
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck wrote no levels")
    return figures(read_raw(path.read_text()), supply())


def main() -> int:
    return report("fsw.py", compute)


if __name__ == "__main__":
    sys.exit(main())
