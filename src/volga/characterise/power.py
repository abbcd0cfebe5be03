from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from ..config import Corner
from ..errors import VolgaError
from ..spice import values
from .cell import Cell
from .deck import circuit, deck
from .function import evaluate, parse
from .settings import Settings
from .stimulus import Instance, levels, node, schedule, walk

NODES = "nodes.txt"
ICLINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.I)


@dataclass(frozen=True)
class State:
    """A leakage state: every input's level, the stored state where there is one, and its Liberty when."""
    inputs: dict[str, int]
    stored: int | None
    when: str


def states(cell: Cell) -> list[State]:
    found = []
    stored = (0, 1) if cell.flop else (None,)
    for combo, q in itertools.product(itertools.product((0, 1), repeat=len(cell.free)), stored):
        inputs = {pin: cell.held.get(pin, 0) for pin in cell.inputs} | dict(zip(cell.free, combo))
        shown = levels(cell, inputs, q)
        terms = [pin if shown[pin] else f"!{pin}" for pin in [*cell.inputs, *cell.outputs]]
        found.append(State(inputs, q, "&".join(terms)))
    return found


def reach(cell: Cell, settings: Settings, state: State, tag: str) -> Instance:
    """An instance that stores the state's value by a clock edge, then sets the inputs to the state's levels."""
    flop = cell.flop
    clock = flop.clocked_on
    data = {pin: level for pin, level in state.inputs.items() if pin != clock}
    loading = None
    for pin in (p for p in cell.free if p != clock):
        for level in (0, 1):
            trial = {**data, pin: level, clock: 0}
            if evaluate(parse(flop.next_state), trial) == state.stored:
                loading = trial
                break
        if loading:
            break
    if loading is None:
        loading = {**data, clock: 0}
        if evaluate(parse(flop.next_state), loading) != state.stored:
            raise VolgaError(f"{cell.name}: no input level loads {flop.state} = {state.stored}")
    moves = [(clock, 1)] + [(pin, level) for pin, level in data.items() if loading[pin] != level]
    if state.inputs[clock] == 0:
        moves.append((clock, 0))
    events, stop = schedule(cell, settings, 0.2e-9, moves, settings.slews[0], settings.loads[0], loading)
    inst = Instance(tag, loading, events, settings.loads[0], stop + 1e-9)
    after = walk(cell, loading, events)[-1][1]
    if any(after[pin] != level for pin, level in levels(cell, state.inputs, state.stored).items()):
        raise VolgaError(f"{cell.name}: the moves to state {state.when} end elsewhere")
    return inst


def leakage_tran(cell: Cell, corner: Corner, netlist: Path, settings: Settings) -> str:
    """The flip-flop's states reached by clock edges, whose nodes then seed each operating point: a state
    reached by edges alone settles over microseconds, which would read as leakage."""
    parts = [reach(cell, settings, state, f"l{k}") for k, state in enumerate(states(cell))]
    stop = max(inst.stop for inst in parts)
    body = circuit(cell, corner, parts, settings)
    step = settings.max_step_ps * 1e-12
    body += [".control", f"tran {step / 10:.3e} {stop:.6e} 0 {step:.3e}", f"wrnodev {NODES}", "quit", ".endc"]
    title = f"* {cell.name} at {corner.name}: leakage states loaded by the clock, maximum time step {settings.max_step_ps:g} ps"
    return deck(title, cell, corner, netlist, body, settings)


def nodesets(folder: Path, where: str) -> dict[str, float]:
    path = folder / NODES
    if not path.is_file():
        raise VolgaError(f"{where}: ngspice wrote no {NODES}")
    found = {}
    for line in path.read_text().splitlines():
        m = ICLINE.match(line.strip())
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise VolgaError(f"{where}: unreadable line in {NODES}: {line.strip()!r}") from None
    if not found:
        raise VolgaError(f"{where}: {NODES} holds no node")
    return found


def leakage_op(cell: Cell, corner: Corner, netlist: Path, settings: Settings, seeds: dict[str, float] | None) -> tuple[str, list[str]]:
    """Each state on static sources, one operating point; printed for each: the power that all sources give
    (supplies, and inputs at vdd) and each output's voltage."""
    found = states(cell)
    parts = [Instance(f"l{k}", state.inputs, [], settings.loads[0], 0.0) for k, state in enumerate(found)]
    body = circuit(cell, corner, parts, settings, static=True)
    if seeds is not None:
        body += [f".nodeset v({name})={volts:.9g}" for name, volts in seeds.items()
                 if re.match(r"xl\d+\.", name) or any(name == node(inst.tag, pin) for inst in parts for pin in cell.outputs)]
    names = []
    control = [".control", "op"]
    for k, (inst, state) in enumerate(zip(parts, found)):
        sources = [(port, cell.volts(port, corner.vdd)) for port in cell.supplies]
        sources += [(pin, state.inputs[pin] * corner.vdd) for pin in cell.inputs]
        terms = " ".join(f"- {volts:g} * i(v{node(inst.tag, port)})" for port, volts in sources if volts)
        control += [f"let p{k} = 0 {terms}", f"print p{k}"]
        names.append(f"p{k}")
        for m, pin in enumerate(cell.outputs):
            control += [f"let o{k}x{m} = v({node(inst.tag, pin)})", f"print o{k}x{m}"]
            names.append(f"o{k}x{m}")
    control += ["quit", ".endc"]
    title = f"* {cell.name} at {corner.name}: leakage of each state, one operating point"
    return deck(title, cell, corner, netlist, body + control, settings), names


def leakage(cell: Cell, corner: Corner, names: list[str], log: str, where: str) -> list[tuple[str, float]]:
    """(when, pW) of each state, each output checked at the level that the state gives."""
    got = values(log, names, where)
    found = []
    for k, state in enumerate(states(cell)):
        shown = levels(cell, state.inputs, state.stored)
        for m, pin in enumerate(cell.outputs):
            volts = got[f"o{k}x{m}"]
            if abs(volts - shown[pin] * corner.vdd) > 0.1 * corner.vdd:
                raise VolgaError(f"{where}: in state {state.when}, {pin} sits at {volts:.3g} V: the operating point lost the state")
        watts = got[f"p{k}"]
        if watts <= 0:
            raise VolgaError(f"{where}: state {state.when} draws {watts:.3g} W, not a positive leakage")
        found.append((state.when, watts * 1e12))
    return found
