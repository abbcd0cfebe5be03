from __future__ import annotations

import sys
from bisect import bisect_left
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
from benchlib import BenchError, env, number, read_levels, report, supply  # noqa: E402
from kit_compare import Cell, run_ngspice, subckt  # noqa: E402

CELL = Cell("vo_dfftm_1", ("CLK", "D", "SLEEP", "PARK", "Q", "VGND", "VDD", "VSS"))

# the latch halves come by device name from the schematic netlist, since an extraction renumbers
# devices, and the slave's transmission gate (MP7, MN7), off in sleep, is left out; the operating
# point in sleep runs on $SIGNOFF_NETLIST, this schematic under --schematic and the extracted cell
# once the layout exists
SCHEMATIC = BENCH.parent / "build" / "netlist" / "vo_dfftm_1.spice"
STEP = 1e-3             # sweep step of a half's input, V
HALF_PORTS = ("s", "sb", "VDD", "VGND", "VSS", "clkp", "clkn")
HALVES = {
    "hold_inverter": (("MMP10", "MMN10"), {"s", "sb", "VDD", "VGND", "VSS"}),
    "hold_feedback": (("MMP8", "MMP9", "MMN8", "MMN9"), {"s", "sb", "x2", "y2", "clkp", "clkn", "VDD", "VGND", "VSS"}),
}
STORED = (0, 1)


def halves(text: str) -> str:
    """The two halves of the slave latch as subcircuits, their devices copied from the schematic."""
    lines = {line.split()[0]: line.split() for line in subckt(text, CELL, str(SCHEMATIC)).splitlines() if line.strip()}
    out = []
    for name, (devices, nets) in HALVES.items():
        out.append(f".subckt {name} {' '.join(HALF_PORTS)}")
        for device in devices:
            words = lines.get(device)
            if words is None:
                raise BenchError(f"{SCHEMATIC} has no device {device} in {CELL.name}")
            if not set(words[1:5]) <= nets:
                raise BenchError(f"{device} of {CELL.name} connects {' '.join(words[1:5])}, outside its half ({name})")
            # the kit's MOS models are subcircuits
            out.append(" ".join(["X" + words[0], *words[1:]]))
        out.append(".ends")
    return "\n".join(out) + "\n"


def sleep_deck(header: Path) -> str:
    """Gmin stepping drops the nodesets, and Newton reaches the set state from them without it only
    where VGND starts near its level in sleep, about a quarter of vdd."""
    return f"""hold_snm: operating point of vo_dfftm_1 in retention sleep, SLEEP = PARK = CLK = 0, D at the complement
.include "{header}"
.include "cell.spice"
Vdd vdd 0 {{vdd}}
Vclk clk 0 0
Vsleep sleep 0 0
Vpark park 0 0
Vd0 d0 0 {{vdd}}
Vd1 d1 0 0
x0 clk d0 sleep park q0 vgnd0 vdd 0 vo_dfftm_1
x1 clk d1 sleep park q1 vgnd1 vdd 0 vo_dfftm_1
.nodeset v(vgnd0)={{vdd/4}} v(x0.s)={{vdd/4}} v(x0.sb)={{vdd}}
.nodeset v(vgnd1)={{vdd/4}} v(x1.s)={{vdd}} v(x1.sb)={{vdd/4}}
.control
set num_threads=1
op
let vgnd0_v = v(vgnd0)
let vgnd1_v = v(vgnd1)
let clkp0_v = v(x0.clkp)
let clkp1_v = v(x1.clkp)
let s0_v = v(x0.s)
let s1_v = v(x1.s)
let sb0_v = v(x0.sb)
let sb1_v = v(x1.sb)
print vgnd0_v vgnd1_v clkp0_v clkp1_v s0_v s1_v sb0_v sb1_v > sleep_op.txt
.endc
.end
"""


def sweep_deck(header: Path, levels: dict[str, float], vdd: float) -> str:
    lines = [f"hold_snm: open-loop transfer curves of the slave latch halves of vo_dfftm_1 in sleep, "
             f"input swept from VGND to vdd in {STEP * 1e3:g} mV steps",
             f'.include "{header}"', ".include halves.spice", "Vdd vdd 0 {vdd}"]
    sweeps = []
    for k in STORED:
        lines += [f"Vgnd{k} vgnd{k} 0 {levels[f'vgnd{k}_v']:.9g}",
                  f"Vclkp{k} clkp{k} 0 {levels[f'clkp{k}_v']:.9g}",
                  f"Vin{k} in{k} 0 0",
                  f"xinverter{k} in{k} inverter{k} vdd vgnd{k} 0 clkp{k} vdd hold_inverter",
                  f"xfeedback{k} feedback{k} in{k} vdd vgnd{k} 0 clkp{k} vdd hold_feedback"]
        sweeps += [f"dc Vin{k} {levels[f'vgnd{k}_v']:.9g} {vdd:.9g} {STEP:g}",
                   f"wrdata butterfly{k}.txt v(inverter{k}) v(feedback{k})"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", *sweeps, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_curves(text: str, where: str) -> list[tuple[float, float, float]]:
    """Rows of (input, inverter output, feedback output) in volts, the input rising."""
    rows = []
    for i, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3:
            raise BenchError(f"line {i} of {where} has {len(words)} columns, not 3")
        rows.append(tuple(number(word, f"{where} line {i}") for word in words))
    if len(rows) < 3:
        raise BenchError(f"{where} holds {len(rows)} rows, too few for a sweep")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise BenchError(f"the input of {where} does not rise from row to row")
    return rows


def _falling(points: list[tuple[float, float]], what: str) -> tuple[list[float], list[float]]:
    """A falling curve y(x) on 45-degree axes: c = x - y rises along it, t = x + y."""
    c = [x - y for x, y in points]
    if any(b <= a for a, b in zip(c, c[1:])):
        raise BenchError(f"the {what} transfer curve does not fall")
    return c, [x + y for x, y in points]


def _at(cs: list[float], ts: list[float], c: float) -> float:
    i = min(max(bisect_left(cs, c), 1), len(cs) - 1)
    return ts[i - 1] + (ts[i] - ts[i - 1]) * (c - cs[i - 1]) / (cs[i] - cs[i - 1])


def snm(rows: list[tuple[float, float, float]]) -> float:
    """Side of the largest square in the smaller lobe of the butterfly, in volts.

    The inverter's curve is sb over s, the feedback's is mirrored to s over sb. A square with sides
    on the axes touches the two curves at opposite corners on one 45-degree line, so along c = x - y
    its side is half the gap in t = x + y. The lobes are the runs of one sign of that gap on either
    side of the metastable crossing, the one nearest the diagonal; without a crossing the latch is
    not bistable and the margin is 0.
    """
    inverter = _falling([(u, a) for u, a, _ in rows], "inverter")
    feedback = _falling([(b, u) for u, _, b in reversed(rows)], "feedback")
    low, high = max(inverter[0][0], feedback[0][0]), min(inverter[0][-1], feedback[0][-1])
    grid = sorted({c for c in inverter[0] + feedback[0] if low <= c <= high})
    runs: list[list[tuple[float, float]]] = []
    for c in grid:
        gap = _at(*inverter, c) - _at(*feedback, c)
        if gap == 0:
            continue
        if runs and (runs[-1][-1][1] > 0) == (gap > 0):
            runs[-1].append((c, gap))
        else:
            runs.append([(c, gap)])
    if len(runs) < 2:
        return 0.0

    def crossing(k: int) -> float:
        (c0, g0), (c1, g1) = runs[k][-1], runs[k + 1][0]
        return c0 - g0 * (c1 - c0) / (g1 - g0)

    k = min(range(len(runs) - 1), key=lambda k: abs(crossing(k)))
    return min(max(abs(gap) for _, gap in runs[k]), max(abs(gap) for _, gap in runs[k + 1])) / 2


def compute() -> dict[str, float]:
    folder = Path(env("SIGNOFF_DIR"))
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    vdd = supply()
    for path, what in ((header, "SIGNOFF_HEADER"), (netlist, "SIGNOFF_NETLIST"), (SCHEMATIC, "the schematic netlist")):
        if not path.is_file():
            raise BenchError(f"{what} is missing: {path}")
    (folder / "cell.spice").write_text(subckt(netlist.read_text(errors="replace"), CELL, "SIGNOFF_NETLIST"))
    (folder / "halves.spice").write_text(halves(SCHEMATIC.read_text(errors="replace")))

    deck = folder / "sleep_op.sp"
    deck.write_text(sleep_deck(header))
    run_ngspice(deck)
    levels = read_levels((folder / "sleep_op.txt").read_text(),
                         tuple(f"{name}{k}_v" for name in ("vgnd", "clkp", "s", "sb") for k in STORED))
    for k in STORED:
        if (levels[f"s{k}_v"] > levels[f"sb{k}_v"]) != bool(k):
            raise BenchError(f"the latch storing {k} does not hold it in sleep (s {levels[f's{k}_v']:.4g} V, "
                             f"sb {levels[f'sb{k}_v']:.4g} V)")

    deck = folder / "butterfly.sp"
    deck.write_text(sweep_deck(header, levels, vdd))
    run_ngspice(deck)
    found = []
    for k in STORED:
        name = f"butterfly{k}.txt"
        found.append((snm(read_curves((folder / name).read_text(), name)), levels[f"vgnd{k}_v"]))
    margin, vgnd = min(found)
    return {"snm_mv": margin * 1e3, "vgnd_mv": vgnd * 1e3}


if __name__ == "__main__":
    sys.exit(report("hold_snm.py", compute))
