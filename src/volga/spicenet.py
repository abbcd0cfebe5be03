from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import VolgaError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def number(text: str) -> float:
    """A SPICE number with an optional scale suffix ('1.48u', '130.00n', '2')."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip())
    if not m:
        raise VolgaError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str] = field(default_factory=dict)

    def um(self, key: str) -> float:
        if key not in self.params:
            raise VolgaError(f"device {self.name} has no {key}")
        return round(number(self.params[key]) * 1e6, 6)

    def count(self, key: str, default: int = 1) -> int:
        value = self.params.get(key, str(default))
        n = number(value)
        if n != int(n) or n < 1:
            raise VolgaError(f"device {self.name}: {key}={value} is not a whole count")
        return int(n)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: dict[str, Device]

    def mos(self, name: str) -> Device:
        """A MOS by its schematic name; the kit's lvs_format exports MP0 as MMP0, so both are found."""
        if name not in self.devices and f"M{name}" in self.devices:
            name = f"M{name}"
        if name not in self.devices:
            raise VolgaError(f"{self.name}: the schematic has no device {name} (has {', '.join(self.devices) or 'none'})")
        dev = self.devices[name]
        if dev.model not in MOS_MODELS:
            raise VolgaError(f"{self.name}: device {name} is {dev.model}, not a MOS")
        return dev


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not out:
                raise VolgaError("netlist starts with a continuation line")
            out[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def parse(text: str, cell: str) -> Subckt:
    lines = _lines(text)
    sub: Subckt | None = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise VolgaError("a .subckt line without a name")
            if words[1] == cell:
                sub = Subckt(cell, [w for w in words[2:] if "=" not in w], {})
            continue
        if head == ".ends":
            if sub is not None:
                return sub
            continue
        if sub is None or head.startswith("."):
            continue
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        rest = [w for w in words[1:] if "=" not in w]
        if not rest:
            raise VolgaError(f"{cell}: unparsed netlist line: {line}")
        dev = Device(words[0], rest[:-1], rest[-1], params)
        if dev.name in sub.devices:
            raise VolgaError(f"{cell}: device {dev.name} appears twice")
        sub.devices[dev.name] = dev
    if sub is None:
        raise VolgaError(f"no .subckt {cell} in the netlist")
    raise VolgaError(f"{cell}: the .subckt has no .ends")


def read(path: Path, cell: str) -> Subckt:
    if not path.is_file():
        raise VolgaError(f"netlist missing: {path} (run `volga netlist {cell}` first)")
    return parse(path.read_text(), cell)
