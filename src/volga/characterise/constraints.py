from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import Corner
from ..errors import VolgaError
from ..spice import values
from .cell import Cell
from .deck import circuit, deck
from .function import evaluate, parse
from .settings import Settings
from .stimulus import Event, Instance, node

GUARD = 0.1e-9
FLAGS = {1: "left its window", 2: "found the first state not loaded", 3: "did not close in {steps} steps"}
NAMES = ["lo_r", "hi_r", "lo_f", "hi_f", "steps", "flag"]


@dataclass(frozen=True)
class Search:
    """One search of a grid point: the data edge's direction, the output that shows the capture, its
    direction, and the early-data clock-to-Q (s) that bounds its push-out."""
    edge: int
    output: str
    rises: bool
    reference: float


@dataclass(frozen=True)
class Timeline:
    """Times (s) of one instance; the test value moves the capture edge (setup) or the data edge (hold),
    within least and most."""
    clock_ramp: float
    data_ramp: float
    init: float
    fall: float
    data: float
    capture: float
    least: float
    most: float


def timeline(kind: str, clock_ramp: float, data_ramp: float) -> Timeline:
    """A first clock pulse loads the old state; then the race. allowance is the room for a constraint below
    zero; in hold, the old data also leads the capture by the same margin again, so that it is early."""
    init = GUARD + clock_ramp / 2
    fall = init + clock_ramp + 0.3e-9
    allowance = 0.3e-9 + (clock_ramp + data_ramp) / 2
    most = 1e-9 + 2 * (clock_ramp + data_ramp)
    if kind == "setup":
        data = fall + clock_ramp / 2 + GUARD + allowance + data_ramp / 2
        least = fall + clock_ramp + GUARD - data
        return Timeline(clock_ramp, data_ramp, init, fall, data, 0.0, least, most)
    data = init + clock_ramp / 2 + GUARD + data_ramp / 2
    capture = fall + clock_ramp + (0.3e-9 + clock_ramp + data_ramp) + allowance
    least = data + data_ramp + GUARD - capture
    return Timeline(clock_ramp, data_ramp, init, fall, data, capture, least, most)


def searches(cell: Cell, kind: str, pin: str, side: dict[str, int], references: dict[tuple[str, bool], float]) -> list[Search]:
    """The two searches of a grid point: data rising, then falling."""
    found = []
    for edge in (1, 0):
        inputs = {**cell.held, **side, pin: 1 - edge if kind == "hold" else edge}
        state = evaluate(parse(cell.flop.next_state), inputs)
        shown = [(o, new) for o, f in cell.outputs.items()
                 if (new := evaluate(parse(f), {**inputs, cell.flop.state: state}))
                 != evaluate(parse(f), {**inputs, cell.flop.state: 1 - state})]
        if not shown:
            raise VolgaError(f"{cell.name}: no output shows the state that {pin} loads")
        output, level = shown[0]
        found.append(Search(edge, output, bool(level), references[(output, bool(level))]))
    return found


def _instance(cell: Cell, kind: str, pin: str, side: dict[str, int], search: Search, tag: str, line: Timeline,
              clock_slew: float, data_slew: float, load: float) -> Instance:
    """The instance at a test value of 0: it stands in the deck until the loop alters its sources."""
    clock = cell.flop.clocked_on
    first = {p: cell.held.get(p, 0) for p in cell.inputs}
    first.update(side)
    first[clock] = 0
    if kind == "setup":
        first[pin] = 1 - search.edge
        events = [Event(clock, 1, line.init, clock_slew), Event(clock, 0, line.fall, clock_slew),
                  Event(pin, search.edge, line.data, data_slew), Event(clock, 1, line.data, clock_slew)]
    else:
        first[pin] = search.edge
        events = [Event(clock, 1, line.init, clock_slew), Event(pin, 1 - search.edge, line.data, data_slew),
                  Event(clock, 0, line.fall, clock_slew), Event(clock, 1, line.capture, clock_slew),
                  Event(pin, search.edge, line.capture + line.data_ramp + line.clock_ramp, data_slew)]
    return Instance(tag, first, events, load, 0.0)


def bracket(tag: str, centre: float, width: float, least: float) -> list[str]:
    """.control lines that open one search's bracket around centre, no lower than least."""
    lines = [f"let lo_{tag} = {max(centre - width, least):.6e}", f"let hi_{tag} = {max(centre + width, least):.6e}",
             f"let w_{tag} = {2 * width:.6e}", f"let lk_{tag} = 0", f"let hk_{tag} = 0", f"let dn_{tag} = 0",
             f"let t_{tag} = 0"]
    return lines + [f"let {name}_{tag} = 0" for name in ("tc", "td", "ti", "ta", "tz", "ts", "tu")]


def test_value(tag: str, least: float, most: float) -> list[str]:
    """The step's test value: the bracket's top, then its bottom, then bisection."""
    return [f"  if hk_{tag} eq 0", f"    let t_{tag} = hi_{tag}", "  else", f"    if lk_{tag} eq 0",
            f"      let t_{tag} = lo_{tag}", "    else", f"      let t_{tag} = (lo_{tag} + hi_{tag}) / 2", "    end",
            "  end", f"  if dn_{tag}", f"    let t_{tag} = hi_{tag}", "  end",
            f"  if (t_{tag} lt {least:.6e}) or (t_{tag} gt {most:.6e})", "    let flag = 1", "  end"]


def update(tag: str) -> list[str]:
    """A failing top moves the bracket up, a passing bottom moves it down, each time twice as far; then
    bisection on ok_TAG."""
    return [f"  if hk_{tag} eq 0", f"    if ok_{tag}", f"      let hk_{tag} = 1", "    else",
            f"      let lo_{tag} = hi_{tag}", f"      let lk_{tag} = 1", f"      let hi_{tag} = hi_{tag} + w_{tag}",
            f"      let w_{tag} = 2 * w_{tag}", "    end", "  else", f"    if lk_{tag} eq 0", f"      if ok_{tag}",
            f"        let hi_{tag} = lo_{tag}", f"        let lo_{tag} = lo_{tag} - w_{tag}",
            f"        let w_{tag} = 2 * w_{tag}", "      else", f"        let lk_{tag} = 1", "      end", "    else",
            f"      if ok_{tag}", f"        let hi_{tag} = t_{tag}", "      else", f"        let lo_{tag} = t_{tag}",
            "      end", "    end", "  end",
            f"  let dn_{tag} = hk_{tag} and lk_{tag} and ((hi_{tag} - lo_{tag}) le res)"]


def finish(tags: tuple[str, ...]) -> list[str]:
    done = " and ".join(f"dn_{tag}" for tag in tags)
    open_ = " or ".join(f"(dn_{tag} eq 0)" for tag in tags)
    printed = " ".join(f"lo_{tag} hi_{tag}" for tag in tags)
    return ["  let steps = steps + 1", "  destroy all", f"  if {done}", "    break", "  end", "end",
            f"if (flag eq 0) and ({open_})", "  let flag = 3", "end",
            f"print {printed} steps flag", "quit", ".endc"]


def constraint_deck(cell: Cell, corner: Corner, netlist: Path, settings: Settings, kind: str, pin: str,
                    side: dict[str, int], i: int, j: int, found: list[Search],
                    seeds: list[tuple[float, float]] | None) -> tuple[str, list[str]]:
    """One grid point (data slew i, clock slew j of the constraint grid): two instances, one for each
    data edge, searched together by bisection in one ngspice run. A test value passes where the output
    reaches the captured level's half swing within the early-data clock-to-Q and the push-out allowance,
    and is at its rail a while later. seeds are the neighbouring point's (centre, half-width) a search."""
    vdd = corner.vdd
    clock = cell.flop.clocked_on
    data_slew, clock_slew = settings.constraint_slews[i], settings.constraint_slews[j]
    line = timeline(kind, settings.ramp(clock_slew), settings.ramp(data_slew))
    load = settings.cell_loads(cell.drive)[0]
    tags = ("r", "f")
    parts = [_instance(cell, kind, pin, side, search, tag, line, clock_slew, data_slew, load) for search, tag in zip(found, tags)]
    body = circuit(cell, corner, parts, settings)
    rc, rd = line.clock_ramp, line.data_ramp
    step = settings.max_step_ps * 1e-12
    control = [".control", "let steps = 0", "let flag = 0", "let tend = 0", f"let res = {settings.resolution_ps * 1e-12:g}"]
    for tag in tags:
        if seeds:
            centre, width = seeds[tags.index(tag)]
        else:
            centre, width = 0.0, 0.1e-9 + (rc + rd) / 4
        control += bracket(tag, centre, width, line.least)
    control += [f"while steps lt {settings.search_steps}"]
    for tag, search, inst in zip(tags, found, parts):
        control += test_value(tag, line.least, line.most)
        start = inst.start[pin] * vdd
        # move the capture edge (setup) or the data edge (hold)
        if kind == "setup":
            control += [f"  let tc_{tag} = {line.data:.9e} + t_{tag}"]
            points = (f"0 0 {line.init - rc / 2:.9e} 0 {line.init + rc / 2:.9e} {vdd:g} {line.fall - rc / 2:.9e} {vdd:g} "
                      f"{line.fall + rc / 2:.9e} 0 $&ts_{tag} 0 $&tu_{tag} {vdd:g}")
            control += [f"  let ts_{tag} = tc_{tag} - {rc / 2:.9e}", f"  let tu_{tag} = tc_{tag} + {rc / 2:.9e}",
                        f"  alter @v{node(tag, clock)}[pwl] = [ {points} ]", f"  let td_{tag} = tc_{tag}"]
        else:
            control += [f"  let tc_{tag} = {line.capture:.9e}", f"  let td_{tag} = tc_{tag} + t_{tag}"]
            points = (f"0 {start:g} {line.data - rd / 2:.9e} {start:g} {line.data + rd / 2:.9e} {vdd - start:g} "
                      f"$&ts_{tag} {vdd - start:g} $&tu_{tag} {start:g}")
            control += [f"  let ts_{tag} = td_{tag} - {rd / 2:.9e}", f"  let tu_{tag} = td_{tag} + {rd / 2:.9e}",
                        f"  alter @v{node(tag, pin)}[pwl] = [ {points} ]"]
        # the output's level at capture, by the push-out deadline, and at the end
        deadline = (1 + settings.pushout) * search.reference
        control += [f"  let ti_{tag} = tc_{tag} - {rc / 2:.9e}", f"  let ta_{tag} = tc_{tag} + {deadline:.9e}",
                    f"  let tz_{tag} = ta_{tag} + {max(0.2e-9, search.reference):.9e}",
                    f"  if tz_{tag} lt td_{tag} + {rd / 2 + max(0.2e-9, search.reference):.9e}",
                    f"    let tz_{tag} = td_{tag} + {rd / 2 + max(0.2e-9, search.reference):.9e}", "  end"]
    control += ["  if flag", "    break", "  end", "  let tend = tz_r", "  if tz_f gt tz_r", "    let tend = tz_f", "  end",
                "  let tend = tend + 20e-12", f"  tran {step / 10:.3e} $&tend 0 {step:.3e}"]
    for tag, search in zip(tags, found):
        out = f"v({node(tag, search.output)})"
        control += [f"  meas tran qi_{tag} find {out} at=$&ti_{tag}", f"  meas tran qa_{tag} find {out} at=$&ta_{tag}",
                    f"  meas tran qz_{tag} find {out} at=$&tz_{tag}"]
        if search.rises:
            control += [f"  let ok_{tag} = (qa_{tag} gt {0.5 * vdd:g}) and (qz_{tag} gt {0.9 * vdd:g})",
                        f"  let bad_{tag} = qi_{tag} gt {0.1 * vdd:g}"]
        else:
            control += [f"  let ok_{tag} = (qa_{tag} lt {0.5 * vdd:g}) and (qz_{tag} lt {0.1 * vdd:g})",
                        f"  let bad_{tag} = qi_{tag} lt {0.9 * vdd:g}"]
    control += ["  echo step $&steps $&t_r $&ok_r $&t_f $&ok_f", "  if bad_r or bad_f", "    let flag = 2", "    break", "  end"]
    for tag in tags:
        control += update(tag)
    control += finish(tags)
    title = (f"* {cell.name} at {corner.name}: {kind} of {pin} to {clock} rising, data slew {data_slew:g} ns, clock slew "
             f"{clock_slew:g} ns, load {load:g} pF; bisection to {settings.resolution_ps:g} ps, maximum time step "
             f"{settings.max_step_ps:g} ps")
    return deck(title, cell, corner, netlist, body + control, settings), NAMES


def result(log: str, names: list[str], where: str) -> dict[str, float]:
    got = values(log, names, where)
    flag = int(got["flag"])
    if flag:
        raise VolgaError(f"{where}: the search {FLAGS.get(flag, 'failed').format(steps=int(got['steps']))}")
    return {"rise": got["hi_r"], "fall": got["hi_f"], "steps": got["steps"]}
