from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import Corner
from ..errors import VolgaError
from ..spice import values
from .cell import Cell
from .constraints import GUARD, bracket, finish, test_value, update
from .deck import circuit, deck
from .settings import Settings
from .stimulus import Event, Instance, node

# Setup of a data input to the clock's evaluating edge and hold to its precharging edge. A test value t
# is the time from the data edge to the clock edge (setup) or from the clock edge to the data edge
# (hold). A rising input that arrives by the setup keeps clock-to-output within the push-out of its
# early-data value; a falling input that leaves by the setup, and a rising input that arrives no
# earlier than the hold, keep the output below a tenth of vdd.
TAGS = {"setup": ("r", "f"), "hold": ("r",)}
QUIET = 0.1


@dataclass(frozen=True)
class Timeline:
    clock_ramp: float
    data_ramp: float
    evaluate: float
    precharge: float
    least: float
    most: float


def timeline(kind: str, clock_ramp: float, data_ramp: float) -> Timeline:
    most = 1e-9 + 2 * (clock_ramp + data_ramp)
    if kind == "setup":
        evaluate = GUARD + most + data_ramp + clock_ramp / 2
        return Timeline(clock_ramp, data_ramp, evaluate, 0.0, -most, most)
    evaluate = GUARD + clock_ramp / 2
    precharge = evaluate + clock_ramp + most + data_ramp
    least = evaluate + clock_ramp / 2 + data_ramp / 2 + GUARD - precharge
    return Timeline(clock_ramp, data_ramp, evaluate, precharge, least, most)


def names(kind: str) -> list[str]:
    return [f"{bound}_{tag}" for tag in TAGS[kind] for bound in ("lo", "hi")] + ["steps", "flag"]


def constraint_deck(cell: Cell, corner: Corner, netlist: Path, settings: Settings, kind: str, pin: str,
                    side: dict[str, int], i: int, j: int, reference: float,
                    seeds: list[tuple[float, float]] | None) -> tuple[str, list[str]]:
    """One grid point (data slew i, clock slew j) of a dynamic cell's setup or hold of pin: one instance
    for each data edge searched, all by bisection in one ngspice run. reference is the early-data
    clock-to-output (s) of the output rising."""
    vdd = corner.vdd
    clock, evaluate_level = cell.dynamic
    output = next(iter(cell.outputs))
    data_slew, clock_slew = settings.constraint_slews[i], settings.constraint_slews[j]
    line = timeline(kind, settings.ramp(clock_slew), settings.ramp(data_slew))
    rc, rd = line.clock_ramp, line.data_ramp
    load = settings.cell_loads(cell.drive)[0]
    tags = TAGS[kind]
    parts = []
    for tag in tags:
        edge = 1 if tag == "r" else 0
        first = {p: cell.held.get(p, 0) for p in cell.inputs} | side | {clock: 1 - evaluate_level, pin: 1 - edge}
        events = [Event(clock, evaluate_level, line.evaluate, clock_slew)]
        if kind == "setup":
            events.insert(0, Event(pin, edge, line.evaluate, data_slew))
        else:
            events += [Event(clock, 1 - evaluate_level, line.precharge, clock_slew),
                       Event(pin, edge, line.precharge, data_slew)]
        parts.append(Instance(tag, first, events, load, 0.0))
    body = circuit(cell, corner, parts, settings)
    step = settings.max_step_ps * 1e-12
    control = [".control", "let steps = 0", "let flag = 0", "let tend = 0", f"let res = {settings.resolution_ps * 1e-12:g}"]
    for tag in tags:
        centre, width = seeds[tags.index(tag)] if seeds else (0.0, 0.1e-9 + (rc + rd) / 4)
        control += bracket(tag, centre, width, line.least)
    control += [f"while steps lt {settings.search_steps}"]
    settle = max(0.2e-9, reference)
    for tag in tags:
        control += test_value(tag, line.least, line.most)
        start, end = (0, vdd) if tag == "r" else (vdd, 0)

        # move the data edge
        if kind == "setup":
            control += [f"  let tc_{tag} = {line.evaluate:.9e}", f"  let td_{tag} = tc_{tag} - t_{tag}"]
        else:
            control += [f"  let tc_{tag} = {line.precharge:.9e}", f"  let td_{tag} = tc_{tag} + t_{tag}"]
        control += [f"  let ts_{tag} = td_{tag} - {rd / 2:.9e}", f"  let tu_{tag} = td_{tag} + {rd / 2:.9e}",
                    f"  alter @v{node(tag, pin)}[pwl] = [ 0 {start:g} $&ts_{tag} {start:g} $&tu_{tag} {end:g} ]"]

        # where the output is judged
        control += [f"  let ti_{tag} = {line.evaluate - rc / 2:.9e}",
                    f"  let ta_{tag} = {line.evaluate:.9e} + {(1 + settings.pushout) * reference:.9e}",
                    f"  let tz_{tag} = ta_{tag} + {settle:.9e}",
                    f"  if tz_{tag} lt tu_{tag} + {settle:.9e}", f"    let tz_{tag} = tu_{tag} + {settle:.9e}", "  end"]
    control += ["  let tend = tz_" + tags[0]] + [line for tag in tags[1:] for line in
                                                 (f"  if tz_{tag} gt tend", f"    let tend = tz_{tag}", "  end")]
    control += ["  let tend = tend + 20e-12", f"  tran {step / 10:.3e} $&tend 0 {step:.3e}"]
    for tag in tags:
        out = f"v({node(tag, output)})"
        if kind == "setup" and tag == "r":
            control += [f"  meas tran qa_{tag} find {out} at=$&ta_{tag}", f"  meas tran qz_{tag} find {out} at=$&tz_{tag}",
                        f"  let ok_{tag} = (qa_{tag} gt {0.5 * vdd:g}) and (qz_{tag} gt {0.9 * vdd:g})"]
        else:
            control += [f"  meas tran qm_{tag} max {out} from=$&ti_{tag} to=$&tz_{tag}",
                        f"  let ok_{tag} = qm_{tag} lt {QUIET * vdd:g}"]
    control.append("  echo step $&steps " + " ".join(f"$&t_{tag} $&ok_{tag}" for tag in tags))
    for tag in tags:
        control += update(tag)
    control += finish(tags)
    edge_name = "evaluating" if kind == "setup" else "precharging"
    title = (f"* {cell.name} at {corner.name}: {kind} of {pin} to {clock} {edge_name}, data slew {data_slew:g} ns, "
             f"clock slew {clock_slew:g} ns, load {load:g} pF; bisection to {settings.resolution_ps:g} ps, "
             f"maximum time step {settings.max_step_ps:g} ps")
    return deck(title, cell, corner, netlist, body + control, settings), names(kind)


def result(log: str, kind: str, where: str) -> dict[str, float]:
    got = values(log, names(kind), where)
    flag = int(got["flag"])
    if flag:
        reasons = {1: "left its window", 3: f"did not close in {int(got['steps'])} steps"}
        raise VolgaError(f"{where}: the search {reasons.get(flag, 'failed')}")
    edges = {"r": "rise", "f": "fall"}
    return {edges[tag]: got[f"hi_{tag}"] for tag in TAGS[kind]} | {"steps": got["steps"]}
