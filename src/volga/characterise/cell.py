from __future__ import annotations

import re
from dataclasses import dataclass, field

from ..errors import VolgaError
from .function import Flop, literals, names, parse

POWER = re.compile(r"(VDD|VCC|VPWR)\w*", re.I)
GROUND = re.compile(r"(VSS|GND|VGND|VNB)\w*", re.I)
PRIMARY_GROUND = re.compile(r"(VSS|GND)", re.I)
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


@dataclass(frozen=True)
class Cell:
    """A cell as the characteriser sees it. inputs are the signal inputs in port order, held those that
    legal ties to a level; outputs map each output to its Liberty function; supplies map every port that
    is no signal to its pg_type, and bias gives a supply port its volts ("open": no source at all)."""
    name: str
    subckt: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: dict[str, str]
    flop: Flop | None
    supplies: dict[str, str]
    bias: dict[str, str] = field(default_factory=dict)
    legal: str | None = None
    drive: int = 1
    area: float | None = None
    logic: bool = True
    source: str = ""
    precharge: str | None = None

    @property
    def held(self) -> dict[str, int]:
        return literals(self.legal) if self.legal else {}

    @property
    def free(self) -> tuple[str, ...]:
        """The inputs that move."""
        return tuple(pin for pin in self.inputs if pin not in self.held)

    @property
    def dynamic(self) -> tuple[str, int] | None:
        """The clock of dynamic logic and its level in evaluate, from the precharge condition ('!CLK')."""
        if not self.precharge:
            return None
        (clock, level), = literals(self.precharge).items()
        return clock, 1 - level

    @property
    def timed(self) -> bool:
        return self.logic and bool(self.outputs)

    def volts(self, port: str, vdd: float) -> float | None:
        """A supply port's voltage at a corner; None where it is left open."""
        given = self.bias.get(port)
        if given is None:
            return vdd if self.supplies[port].endswith("power") else 0.0
        if given == "open":
            return None
        text = given.replace(" ", "").lower()
        m = re.fullmatch(r"(?:([-+]?[\d.]+(?:e[-+]?\d+)?)\*)?vdd", text)
        if m:
            return vdd * float(m.group(1) or 1)
        try:
            return float(text)
        except ValueError:
            raise VolgaError(f"{self.name}: bias {port} = {given!r} is no voltage (a number, vdd or open)") from None


def subckt(text: str, name: str, where: str) -> tuple[str, tuple[str, ...]]:
    """The .subckt NAME ... .ends block of a SPICE file, and its ports."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] and line.split()[0].lower() == ".subckt"
              and len(line.split()) > 1 and line.split()[1] == name]
    if not starts:
        raise VolgaError(f"{where} has no .subckt {name}")
    if len(starts) > 1:
        raise VolgaError(f"{where} holds .subckt {name} twice")
    start = starts[0]
    ports = lines[start].split()[2:]
    k = start + 1
    while k < len(lines) and lines[k].startswith("+"):
        ports += lines[k][1:].split()
        k += 1
    for end in range(start + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            return "\n".join(lines[start:end + 1]) + "\n", tuple(word for word in ports if "=" not in word)
        if words and words[0].lower() == ".subckt":
            break
    raise VolgaError(f"{where}: .subckt {name} has no .ends")


def pininfo(text: str, name: str, where: str) -> dict[str, str]:
    """Port directions from the *.PININFO line that xschem writes under the .subckt."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?\n\*\.PININFO\s+(.*)$", text, re.M | re.I)
    if not found:
        raise VolgaError(f"{where} has no *.PININFO line for {name}")
    out = {}
    for word in found.group(1).split():
        port, _, kind = word.rpartition(":")
        if kind not in DIRECTIONS or not port:
            raise VolgaError(f"{where}: unreadable PININFO entry {word!r}")
        out[port] = DIRECTIONS[kind]
    return out


def lef_area(text: str, name: str, where: str) -> float:
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not macro:
        raise VolgaError(f"{where} has no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise VolgaError(f"{where}: MACRO {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def drive_of(name: str) -> int:
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


def make(name: str, block: str, ports: tuple[str, ...], inputs: list[str], outputs: dict[str, str],
         flop: Flop | None, legal: str | None, bias: dict[str, str], drive: int | None, area: float | None,
         logic: bool = True, source: str = "", precharge: str | None = None) -> Cell:
    """A Cell from its netlist block, its signal pins and functions, with every name checked."""
    signals = set(inputs) | set(outputs)
    for pin in signals:
        if pin not in ports:
            raise VolgaError(f"{name}: {pin} is no port of its .subckt ({' '.join(ports)})")
    both = set(inputs) & set(outputs)
    if both:
        raise VolgaError(f"{name}: {sorted(both)[0]} is both an input and an output")
    supplies = {}
    for port in ports:
        if port in signals:
            continue
        if POWER.fullmatch(port):
            supplies[port] = "primary_power"
        elif PRIMARY_GROUND.fullmatch(port):
            supplies[port] = "primary_ground"
        elif GROUND.fullmatch(port) or bias.get(port) == "open":
            supplies[port] = "internal_ground"
        else:
            raise VolgaError(f"{name}: port {port} is no input, output or supply")
    for port in bias:
        if port not in supplies:
            raise VolgaError(f"{name}: bias names {port}, which is no supply port of the cell")
    state = {flop.state} if flop else set()
    if flop:
        if flop.clocked_on not in inputs:
            raise VolgaError(f"{name}: the clock {flop.clocked_on} is no input")
        for pin in names(parse(flop.next_state)):
            if pin not in inputs:
                raise VolgaError(f"{name}: the next state names {pin}, which is no input")
    for pin, text in outputs.items():
        for used in names(parse(text)):
            if used not in set(inputs) | state:
                raise VolgaError(f"{name}: the function of {pin} names {used}, which is no input"
                                 + (" or state" if flop else ""))
    cell = Cell(name, block, ports, tuple(pin for pin in ports if pin in inputs), dict(outputs), flop, supplies,
                dict(bias), legal, drive if drive is not None else drive_of(name), area, logic, source, precharge)
    for pin in cell.held:
        if pin not in inputs:
            raise VolgaError(f"{name}: legal names {pin}, which is no input")
    if flop and flop.clocked_on in cell.held:
        raise VolgaError(f"{name}: legal holds the clock {flop.clocked_on}")
    if precharge:
        if flop:
            raise VolgaError(f"{name}: a register cannot also be dynamic logic (precharge = {precharge!r})")
        held = literals(precharge)
        if len(held) != 1:
            raise VolgaError(f"{name}: precharge = {precharge!r} must name one clock pin, as '!CLK' or 'CLK'")
        clock = next(iter(held))
        if clock not in inputs or clock in cell.held:
            raise VolgaError(f"{name}: precharge names {clock}, which is no free input")
    if not any(level is not None for port in supplies if (level := cell.volts(port, 1.0)) is not None and level > 0):
        raise VolgaError(f"{name}: no port supplies vdd (ports {' '.join(ports)})")
    return cell
