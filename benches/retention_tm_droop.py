from __future__ import annotations

import sys

from benchlib import BenchError, report, same_vdd, supply
from retention_tm import READS, load, read_back

RAW = "retention_tm_droop.txt"
DROOP = 0.80            # vdd in the sleep leg, as a fraction of the corner's
NAMES = ("vdd_v", "vdd_sleep_v", *READS)


def figures(levels: dict[str, float], vdd: float) -> dict[str, float]:
    """kept = 1 only where both stored values read back. The deck must have drooped vdd in sleep."""
    same_vdd(levels["vdd_v"], vdd)
    if abs(levels["vdd_sleep_v"] - DROOP * vdd) > 1e-6 * vdd:
        raise BenchError(f"vdd in the sleep leg is {levels['vdd_sleep_v']:g} V, not {DROOP:g} of {vdd:g} V")
    kept0, kept1 = read_back(levels, vdd)
    return {"kept": kept0 * kept1}


def compute() -> dict[str, float]:
    return figures(load(RAW, NAMES), supply())


if __name__ == "__main__":
    sys.exit(report("retention_tm_droop.py", compute))
