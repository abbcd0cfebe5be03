from __future__ import annotations

import sys
from pathlib import Path

from benchlib import BenchError, env, number, report, supply

RAW = "pushout.txt"
PUSHOUT = 0.10          # the push-out bound of "Volga architecture", section 7
QUIET = 0.10            # Q counts as stored 0 below this fraction of vdd before the edge


def read_runs(text: str) -> list[list[tuple[float, float, float, float]]]:
    """Rows of (time, clk, d, q), split into runs where time starts again."""
    runs: list[list[tuple[float, float, float, float]]] = []
    last = None
    for i, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 4:
            raise BenchError(f"line {i} of {RAW} has {len(words)} columns, not 4")
        row = tuple(number(w, f"{RAW} line {i}") for w in words)
        if last is None or row[0] < last:
            runs.append([])
        runs[-1].append(row)
        last = row[0]
    if not runs:
        raise BenchError(f"{RAW} holds no run")
    return runs


def rising(rows, column: int, level: float, nth: int = 1, after: float = 0.0) -> float | None:
    """Time of the nth rising crossing of level in one column after a time, linearly interpolated."""
    seen = 0
    for a, b in zip(rows, rows[1:]):
        if a[0] >= after and a[column] < level <= b[column]:
            seen += 1
            if seen == nth:
                return a[0] + (level - a[column]) * (b[0] - a[0]) / (b[column] - a[column])
    return None


def one_run(rows, vdd: float) -> tuple[float, float | None]:
    """(setup, clkq) of a run in seconds; clkq is None where Q did not rise."""
    half = vdd / 2
    edge = rising(rows, 1, half, nth=2)
    d = rising(rows, 2, half)
    if edge is None or d is None:
        raise BenchError("a run has no second CLK edge or no D edge")
    before = [r[3] for r in rows if r[0] <= edge]
    if not before or before[-1] > QUIET * vdd:
        raise BenchError("Q does not hold the stored 0 at the second CLK edge")
    q = rising(rows, 3, half, after=edge)
    return edge - d, None if q is None else q - edge


def figures(runs, vdd: float) -> dict[str, float]:
    points = sorted((one_run(rows, vdd) for rows in runs), key=lambda p: -p[0])
    early_setup, early = points[0]
    if early is None:
        raise BenchError(f"Q did not rise with the earliest data (setup {early_setup * 1e12:.1f} ps)")
    captured = [p for p in points if p[1] is not None]
    if points[:len(captured)] != captured:
        raise BenchError("capture is not monotonic in setup: a later D was captured after an earlier one failed")
    if len(captured) == len(points):
        raise BenchError("every setup captured: the sweep does not reach failure")
    within = [p for p in captured if p[1] <= (1 + PUSHOUT) * early]
    capture_setup, capture_clkq = captured[-1]
    return {
        "clkq_early_ps": early * 1e12,
        "setup_capture_ps": capture_setup * 1e12,
        "clkq_at_capture_ps": capture_clkq * 1e12,
        "pushout_at_capture_pct": 100 * (capture_clkq / early - 1),
        "setup_pushout_ps": within[-1][0] * 1e12,
        "setup_margin_ps": (within[-1][0] - capture_setup) * 1e12,
    }


def compute() -> dict[str, float]:
    path = Path(env("SIGNOFF_DIR")) / RAW
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck wrote no waveforms")
    return figures(read_runs(path.read_text()), supply())


if __name__ == "__main__":
    sys.exit(report("dff_pushout.py", compute))
