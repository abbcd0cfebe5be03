from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import Corner
from ..errors import VolgaError
from ..spice import values
from .cell import Cell
from .deck import circuit, deck
from .settings import Settings
from .stimulus import Instance, combinational, dynamic, node, sequential, toggles, walk, windows

SETTLED = 0.02


@dataclass
class Edge:
    """What one input edge of one instance did."""
    pin: str
    level: int
    before: dict
    after: dict
    delay: dict[str, float]
    slew: dict[str, float]
    supplied: float
    returned: float
    charge: float
    load: float

    @property
    def energy(self) -> float:
        """The mean of what the supplies deliver and what ground takes back, at vdd: each edge then
        carries half the load's CV2, whichever way the output goes."""
        return (self.supplied + self.returned) / 2


def instances(cell: Cell, settings: Settings, i: int, j: int) -> list[Instance]:
    slew, load = settings.slews[i], settings.cell_loads(cell.drive)[j]
    found: list[Instance] = []
    if cell.timed:
        if cell.flop:
            found += sequential(cell, settings, slew, load)
        elif cell.dynamic:
            found += dynamic(cell, settings, slew, load)
        else:
            found += combinational(cell, settings, slew, load, j == 0)
    if i == 0 and j == 0:
        found += toggles(cell, settings, tuple(pin for pin in cell.inputs if pin in cell.held or not cell.timed))
    for k, inst in enumerate(found):
        inst.tag = f"{inst.tag[0]}{k}"
    return found


@dataclass
class Plan:
    instances: list[Instance]
    names: list[str]


def delay_deck(cell: Cell, corner: Corner, netlist: Path, settings: Settings, i: int, j: int) -> tuple[str, Plan]:
    """The deck of one grid point (slew i, load j): every instance of the cell's arcs, each edge measured
    by .meas lines: delay and slew of each output that switches, charge through each supply source and from
    the moving input over the edge's window, each output's level at the window's end."""
    found = instances(cell, settings, i, j)
    if not found:
        raise VolgaError(f"{cell.name}: nothing to simulate at slew {settings.slews[i]} ns")
    vdd = corner.vdd
    body = circuit(cell, corner, found, settings)
    names: list[str] = []
    meas: list[str] = []
    sourced = [port for port in cell.supplies if cell.volts(port, vdd) is not None]
    for inst in found:
        steps = walk(cell, inst.start, inst.events)
        for k, (event, (before, after), (a, b)) in enumerate(zip(inst.events, steps, windows(inst, settings))):
            p = f"{inst.tag}k{k}"
            span = f"from={a:.9e} to={b:.9e}"
            for n, port in enumerate(sourced):
                meas += [f".meas tran {p}e{n} integ i(v{node(inst.tag, port)}) {span}",
                         f".meas tran {p}s{n} find i(v{node(inst.tag, port)}) at={b:.9e}"]
                names += [f"{p}e{n}", f"{p}s{n}"]
            meas += [f".meas tran {p}q integ i(v{node(inst.tag, event.pin)}) {span}",
                     f".meas tran {p}r find i(v{node(inst.tag, event.pin)}) at={b:.9e}"]
            names += [f"{p}q", f"{p}r"]
            for m, pin in enumerate(cell.outputs):
                out = f"v({node(inst.tag, pin)})"
                if inst.settled:
                    meas.append(f".meas tran {p}v{m} find {out} at={b:.9e}")
                    names.append(f"{p}v{m}")
                if before[pin] is None or after[pin] is None or before[pin] == after[pin] or not inst.settled:
                    continue
                way = "rise" if after[pin] else "fall"
                for key, share in (("d", settings.delay_threshold), ("l", settings.slew_lower), ("h", settings.slew_upper)):
                    meas.append(f".meas tran {p}{key}{m} when {out}={share * vdd:g} {way}=1 td={a:.9e}")
                    names.append(f"{p}{key}{m}")
    stop = max(inst.stop for inst in found)
    limit = settings.max_step_ps * 1e-12
    title = (f"* {cell.name} at {corner.name}: slew {settings.slews[i]:g} ns, load "
             f"{settings.cell_loads(cell.drive)[j]:g} pF, maximum time step {limit * 1e12:g} ps")
    body += [f".tran {limit / 10:.3e} {stop:.9e} 0 {limit:.3e}", *meas]
    return deck(title, cell, corner, netlist, body, settings), Plan(found, names)


def edges(cell: Cell, corner: Corner, settings: Settings, plan: Plan, log: str, where: str) -> list[Edge]:
    got = values(log, plan.names, where)
    vdd = corner.vdd
    sourced = [(port, volts) for port in cell.supplies if (volts := cell.volts(port, vdd)) is not None]
    found = []
    for inst in plan.instances:
        steps = walk(cell, inst.start, inst.events)
        for k, (event, (before, after), (a, b)) in enumerate(zip(inst.events, steps, windows(inst, settings))):
            p = f"{inst.tag}k{k}"
            span = b - a
            charges = [(volts, -(got[f"{p}e{n}"] - got[f"{p}s{n}"] * span)) for n, (_, volts) in enumerate(sourced)]
            supplied = sum(volts * charge for volts, charge in charges if volts > 0)
            returned = -vdd * sum(charge for volts, charge in charges if volts == 0)
            charge = -(got[f"{p}q"] - got[f"{p}r"] * span)
            delay, slew = {}, {}
            for m, pin in enumerate(cell.outputs):
                if not inst.settled:
                    continue
                level = got[f"{p}v{m}"] / vdd
                if after[pin] is not None and abs(level - after[pin]) > SETTLED:
                    raise VolgaError(f"{where}: {pin} of instance {inst.tag} is at {level * vdd:.3g} V after its "
                                     f"{event.pin} edge {k}, not at its rail: the edge's window is too short")
                if f"{p}d{m}" in got:
                    delay[pin] = got[f"{p}d{m}"] - event.time
                    slew[pin] = abs(got[f"{p}h{m}"] - got[f"{p}l{m}"]) / settings.slew_derate
            found.append(Edge(event.pin, event.level, before, after, delay, slew, supplied, returned, charge, inst.load))
    return found
