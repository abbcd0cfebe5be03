from __future__ import annotations

import os
import re
from pathlib import Path

from .errors import VolgaError

CELL_NAME = re.compile(r"vo_[a-z0-9_]+")


def root() -> Path:
    return Path(os.environ.get("VOLGA_ROOT", os.getcwd()))


def cell_dir(cell: str) -> Path:
    """cells/CELL/, or for vo_fsw_N built with --fingers, build/cells/vo_fsw_N/."""
    if not CELL_NAME.fullmatch(cell):
        raise VolgaError(f"not a Volga cell name: {cell!r} (cells are named vo_*)")
    own = root() / "cells" / cell
    if own.is_dir():
        return own
    built = root() / "build" / "cells" / cell
    if built.is_dir():
        return built
    raise VolgaError(f"no cell {cell}: cells/{cell}/ does not exist")


def schematic(cell: str) -> Path:
    path = cell_dir(cell) / f"{cell}.sch"
    if not path.is_file():
        raise VolgaError(f"{cell}: schematic missing: {path.relative_to(root())}")
    return path


def symbol(cell: str) -> Path:
    path = cell_dir(cell) / f"{cell}.sym"
    if not path.is_file():
        raise VolgaError(f"{cell}: symbol missing: {path.relative_to(root())}")
    return path


def layout_script(cell: str) -> Path:
    own = root() / "cells" / cell / "layout.py"
    if own.is_file():
        return own
    fsw = re.fullmatch(r"vo_fsw_(\d+)", cell)
    if fsw:  # every vo_fsw_N is drawn by vo_fsw_8's script from its own netlist
        shared = root() / "cells" / "vo_fsw_8" / "layout.py"
        if shared.is_file():
            return shared
    raise VolgaError(f"{cell}: layout script missing: cells/{cell}/layout.py")


def netlist(cell: str) -> Path:
    return root() / "build" / "netlist" / f"{cell}.spice"


def gds(cell: str) -> Path:
    return root() / "build" / "gds" / f"{cell}.gds"


def lef(cell: str) -> Path:
    return root() / "build" / "lef" / f"{cell}.lef"


def write_atomic(path: Path, data: str | bytes) -> None:
    """Write to a temporary name beside the target, then rename: no half-written file is left."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    if isinstance(data, bytes):
        tmp.write_bytes(data)
    else:
        tmp.write_text(data)
    tmp.replace(path)
