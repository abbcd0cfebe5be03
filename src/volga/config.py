from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import paths
from .errors import VolgaError

CONFIG = "signoff/volga.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def __str__(self) -> str:
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C"


@dataclass(frozen=True)
class CellEntry:
    """What signoff's configuration says of one cell beyond its name."""
    name: str
    legal: str | None = None
    bias: dict[str, str] = field(default_factory=dict)
    bench: str | None = None
    precharge: str | None = None


@dataclass(frozen=True)
class Config:
    path: Path
    corners: dict[str, Corner]
    cells: tuple[str, ...]
    entries: dict[str, CellEntry]

    def corner(self, name: str) -> Corner:
        if name not in self.corners:
            raise VolgaError(f"no corner {name} in {self.path.name} (corners: {', '.join(self.corners)})")
        return self.corners[name]

    def entry(self, cell: str) -> CellEntry:
        if cell not in self.entries:
            raise VolgaError(f"{cell} is not a cell of {self.path.name} (cells: {', '.join(self.cells)})")
        return self.entries[cell]


def _load(path: Path) -> dict:
    if not path.is_file():
        raise VolgaError(f"sign-off configuration missing: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise VolgaError(f"{path}: not TOML: {err}") from None


def _corner(entry: dict, where: str) -> Corner:
    try:
        corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
    except (KeyError, TypeError, ValueError):
        raise VolgaError(f"{where}: a [[corner]] needs name, process, vdd and temp") from None
    if corner.process not in PROCESSES:
        raise VolgaError(f"{where}: corner {corner.name} has process {corner.process!r}, not one of {', '.join(PROCESSES)}")
    return corner


def read(config: str | Path = CONFIG) -> Config:
    """signoff/volga.toml with its included limits: corners, the library's cells and their [[cell]] keys."""
    path = Path(config)
    if not path.is_absolute():
        path = paths.root() / path
    top = _load(path)
    corners: dict[str, Corner] = {}
    sources = [top]
    if "include" in top:
        sources.insert(0, _load(paths.root() / top["include"]))
    for source in sources:
        for entry in source.get("corner", []):
            if "process" in entry:
                corner = _corner(entry, path.name)
                if corner.name in corners:
                    raise VolgaError(f"{path.name}: corner {corner.name} is stated twice")
                corners[corner.name] = corner
            elif entry.get("name") not in corners:
                raise VolgaError(f"{path.name}: [[corner]] {entry.get('name')!r} adds to no corner of the included file")
    library = top.get("library", {})
    cells = tuple(library.get("cells", []))
    if not cells:
        raise VolgaError(f"{path.name}: [library] lists no cells")
    own = {entry.get("name", ""): entry for entry in top.get("cell", [])}
    entries = {}
    for name in dict.fromkeys([*cells, *own]):
        entry = {**library, **own.get(name, {})}
        bias = {str(port): str(volts) for port, volts in {**library.get("bias", {}), **own.get(name, {}).get("bias", {})}.items()}
        entries[name] = CellEntry(name, entry.get("legal") or None, bias, entry.get("bench") or None,
                                  entry.get("precharge") or None)
    if not corners:
        raise VolgaError(f"{path.name}: no [[corner]]")
    return Config(path, corners, cells, entries)
