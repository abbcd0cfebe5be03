from __future__ import annotations

import json
import os
import shutil
import subprocess
import time
from pathlib import Path

from .. import config as configuration
from .. import paths
from ..errors import VolgaError
from ..spice import Pool
from ..views import liberty
from ..views.lef import assemble_lef
from ..views.verilog import write_verilog
from .cell import Cell, lef_area, make, pininfo, subckt
from .function import Flop
from .picks import least, worst
from .run import Job, cached, characterise
from .settings import SETTINGS, Settings

# each library cell's outputs with their functions, and its register where it has one
FUNCTIONS: dict[str, tuple[dict[str, str], Flop | None]] = {
    "vo_inv_2": ({"Y": "!A"}, None),
    "vo_dff_1": ({"Q": "IQ"}, Flop("IQ", "CLK", "D")),
    "vo_dfftm_1": ({"Q": "IQ"}, Flop("IQ", "CLK", "D")),
    "vo_fsw_8": ({}, None),
    "vo_tap": ({}, None),
    "vo_fill_1": ({}, None),
    "vo_dand4_1": ({"Y": "CLK & A & B & C & D"}, None),
    "vo_iso_1": ({"X": "A & SLEEP"}, None),
}


def views_dir() -> Path:
    return paths.root() / "build" / "views"


def extracted(cell: str) -> Path:
    return paths.root() / "build" / "extracted" / f"{cell}.spice"


def extract(cells: list[str], config: configuration.Config) -> list[str]:
    """signoff's extraction of each cell whose build/extracted netlist is missing or older than its GDS;
    the cells extracted."""
    stale = []
    for cell in cells:
        gds = paths.gds(cell)
        if not gds.is_file():
            raise VolgaError(f"{cell}: {gds.relative_to(paths.root())} missing (run `volga build {cell}` first)")
        netlist = extracted(cell)
        if not netlist.is_file() or netlist.stat().st_mtime < gds.stat().st_mtime:
            stale.append(cell)
    if not stale:
        return []
    exe = shutil.which("signoff")
    if exe is None:
        raise VolgaError("signoff not found on PATH (its extraction gives the netlists that are characterised)")
    done = subprocess.run([exe, "extract", str(config.path), *stale], cwd=paths.root(), stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    if done.returncode != 0:
        last = (done.stdout.strip().splitlines() or ["no output"])[-1]
        raise VolgaError(f"signoff extract failed for {' '.join(stale)}: {last}")
    for cell in stale:
        if not extracted(cell).is_file():
            raise VolgaError(f"signoff extract wrote no {extracted(cell).relative_to(paths.root())}")
    return stale


def library_cell(name: str, config: configuration.Config) -> Cell:
    if name not in FUNCTIONS:
        raise VolgaError(f"{name}: no function is stated for it in volga.characterise.library")
    outputs, flop = FUNCTIONS[name]
    netlist = extracted(name)
    block, ports = subckt(netlist.read_text(errors="replace"), name, str(netlist.relative_to(paths.root())))
    schematic = paths.netlist(name)
    if not schematic.is_file():
        raise VolgaError(f"{name}: {schematic.relative_to(paths.root())} missing (run `volga netlist {name}` first)")
    directions = pininfo(schematic.read_text(errors="replace"), name, str(schematic.relative_to(paths.root())))
    if set(directions) != set(ports):
        raise VolgaError(f"{name}: the extracted ports ({' '.join(ports)}) are not the schematic's ({' '.join(directions)})")
    drawn = sorted(port for port, way in directions.items() if way == "output")
    if drawn != sorted(outputs):
        raise VolgaError(f"{name}: its outputs are {', '.join(drawn) or 'none'}, and its stated functions are of "
                         f"{', '.join(sorted(outputs)) or 'none'}")
    entry = config.entry(name)
    lef = paths.lef(name)
    if not lef.is_file():
        raise VolgaError(f"{name}: {lef.relative_to(paths.root())} missing (run `volga build {name}` first)")
    area = lef_area(lef.read_text(errors="replace"), name, str(lef.relative_to(paths.root())))
    inputs = [port for port in ports if directions[port] == "input"]
    return make(name, block, ports, inputs, outputs, flop, entry.legal, entry.bias, None, area,
                logic=entry.bench is None, source=str(netlist.relative_to(paths.root())), precharge=entry.precharge)


def job(cell: Cell, corner: configuration.Corner, settings: Settings = SETTINGS) -> Job:
    """The cell's .subckt block, copied where every run includes it from."""
    folder = views_dir() / "netlists"
    path = folder / f"{cell.name}.spice"
    text = f"* {cell.name}, copied from {cell.source}\n{cell.subckt}"
    if not path.is_file() or path.read_text() != text:
        paths.write_atomic(path, text)
    return Job(cell, corner, path.resolve(), settings)


def comment(what: str) -> str:
    return f"{what}: written by volga views ({SETTINGS.version}) from ngspice runs on the netlists of signoff extract"


def _json(record: dict) -> str:
    return json.dumps(record, indent=1) + "\n"


def _summary(records: dict[str, dict]) -> list[str]:
    """A line for each timed cell and corner: its least and worst delay over arcs and grid points."""
    lines = []
    for name, record in records.items():
        delays = {(f"{arc['related_pin']}->{arc['pin']} {table}", arc["index_1"][i], arc["index_2"][j]): value
                  for arc in record["arcs"] if arc["timing_type"] in ("combinational", "rising_edge", "falling_edge")
                  for table in ("cell_rise", "cell_fall") if table in arc
                  for i, row in enumerate(arc[table]) for j, value in enumerate(row)}
        if not delays:
            continue
        (low_arc, low), (high_arc, high) = least(delays), worst(delays)
        lines.append(f"{name}: delay {low * 1e3:.1f} ps ({low_arc[0]} at {low_arc[1]:g} ns, {low_arc[2]:g} pF) to "
                     f"{high * 1e3:.1f} ps ({high_arc[0]} at {high_arc[1]:g} ns, {high_arc[2]:g} pF)")
    return lines


def views(names: list[str], workers: int, config_path: str = configuration.CONFIG) -> list[str]:
    """volga views: characterise the cells (all of the library with none named) at every corner, then
    write each one's JSON record and Liberty fragment, assemble each corner's library, and write the
    library's Verilog (from the first corner) and LEF. Lines to print."""
    started = time.monotonic()
    config = configuration.read(config_path)
    for name in names:
        if name not in config.cells:
            raise VolgaError(f"{name} is not a cell of {config.path.name} (cells: {', '.join(config.cells)})")
    chosen = list(dict.fromkeys(names)) or list(config.cells)
    done = extract(list(config.cells), config)
    out = [f"extracted {' '.join(done)} (netlist missing or older than its GDS)"] if done else []
    cells = {name: library_cell(name, config) for name in config.cells}
    folder = views_dir()
    pool = Pool(folder / "runs", workers)
    jobs = [job(cells[name], corner) for name in chosen for corner in config.corners.values()]
    records = characterise(jobs, pool, folder / "cache")
    if pool.seconds:
        paths.write_atomic(folder / "runs" / "seconds.txt",
                           "".join(f"{key} {seconds:.2f}\n" for key, seconds in sorted(pool.seconds.items())))
    others = [job(cells[name], corner) for name in config.cells if name not in chosen for corner in config.corners.values()]
    missing = []
    for other in others:
        if (found := cached(other, folder / "cache")) is not None:
            records[other.name] = found
        else:
            missing.append(other.name)
    for name, record in records.items():
        cell, corner = name.split("/")
        paths.write_atomic(folder / "json" / f"{cell}.{corner}.json", _json(record))
        fragment = f"/* {comment(f'{cell} at {corner}')} */\n" + liberty.cell(record)
        paths.write_atomic(folder / "fragments" / f"{cell}.{corner}.lib", fragment)
    out += _summary({name: records[name] for name in (f"{j.cell.name}/{j.corner.name}" for j in jobs)})
    if missing:
        raise VolgaError(f"libraries not assembled: {missing[0]} has no characterisation of its current netlist "
                         f"({len(missing)} in all); run `volga views` with no cell")
    for corner in config.corners.values():
        lib = folder / "lib" / f"volga_{corner.name}.lib"
        chosen_records = [records[f"{name}/{corner.name}"] for name in config.cells]
        text = liberty.library(f"volga_{corner.name}", vars(corner), chosen_records, comment(f"Volga cells at {corner.name} ({corner})"))
        paths.write_atomic(lib, text)
        out.append(f"wrote {lib.relative_to(paths.root())}")
    typical = next(iter(config.corners.values()))
    verilog = write_verilog([records[f"{name}/{typical.name}"] for name in config.cells], folder / "verilog" / "volga.v")
    lef = assemble_lef(list(config.cells), folder / "lef" / "volga.lef")
    out += [f"wrote {verilog.relative_to(paths.root())} (from {typical.name})", f"wrote {lef.relative_to(paths.root())}"]
    out.append(f"views: {len(jobs)} cell corners characterised or taken from the cache in {time.monotonic() - started:.1f} s")
    return out


def workers(given: int | None) -> int:
    """-j N, or as many as the cores this process may run on (what nproc prints)."""
    return given if given is not None else len(os.sched_getaffinity(0))
