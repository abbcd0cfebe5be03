from __future__ import annotations

from pathlib import Path

from ..config import Corner
from ..errors import VolgaError
from ..spice import header
from .cell import Cell
from .settings import Settings
from .stimulus import Instance, node


def pwl(cell: Cell, inst: Instance, pin: str, vdd: float, settings: Settings) -> str:
    level = inst.start[pin]
    points = [(0.0, level)]
    for event in (e for e in inst.events if e.pin == pin):
        ramp = settings.ramp(event.slew)
        if event.level == level:
            raise VolgaError(f"{cell.name}: instance {inst.tag} moves {pin} to the level it holds")
        begin, finish = event.time - ramp / 2, event.time + ramp / 2
        if begin <= points[-1][0]:
            raise VolgaError(f"{cell.name}: instance {inst.tag} moves {pin} again before its last edge ended")
        points += [(begin, level), (finish, event.level)]
        level = event.level
    return " ".join(f"{t:.9e} {v * vdd:g}" for t, v in points)


def circuit(cell: Cell, corner: Corner, instances: list[Instance], settings: Settings, static: bool = False) -> list[str]:
    """Each instance on sources of its own: a PWL source on every input (a DC one where static), one on each
    supply that is not left open, and its load on every output."""
    lines = []
    for inst in instances:
        lines.append(f"x{inst.tag} {' '.join(node(inst.tag, port) for port in cell.ports)} {cell.name}")
        for port in cell.supplies:
            volts = cell.volts(port, corner.vdd)
            if volts is not None:
                lines.append(f"v{node(inst.tag, port)} {node(inst.tag, port)} 0 {volts:g}")
        for pin in cell.inputs:
            name = node(inst.tag, pin)
            if static:
                lines.append(f"v{name} {name} 0 {inst.start[pin] * corner.vdd:g}")
            else:
                lines.append(f"v{name} {name} 0 pwl({pwl(cell, inst, pin, corner.vdd, settings)})")
        for pin in cell.outputs:
            lines.append(f"c{node(inst.tag, pin)} {node(inst.tag, pin)} 0 {inst.load:g}p")
    return lines


def deck(title: str, cell: Cell, corner: Corner, netlist: Path, body: list[str], settings: Settings) -> str:
    return "\n".join([title, header(corner).rstrip(), f".include {netlist}", f".option {settings.options}", *body,
                      ".end", ""])
