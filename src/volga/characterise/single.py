from __future__ import annotations

import json
import re
from pathlib import Path

from .. import config as configuration
from .. import paths
from ..errors import VolgaError
from ..spice import Pool
from ..views import liberty
from .cell import GROUND, POWER, lef_area, make, subckt
from .function import Flop
from .library import comment, job, views_dir
from .run import characterise


def _pairs(items: list[str], what: str) -> dict[str, str]:
    found = {}
    for item in items:
        name, sep, value = item.partition("=")
        if not sep or not name.strip() or not value.strip():
            raise VolgaError(f"{what} {item!r}: write NAME=VALUE")
        if name.strip() in found:
            raise VolgaError(f"{what} names {name.strip()} twice")
        found[name.strip()] = value.strip()
    return found


def any_cell(netlist: str, name: str, ports: str | None, functions: list[str], clock: str | None,
             next_state: str | None, outputs: list[str], legal: str | None, bias: list[str], drive: int | None,
             lef: str | None, corner_name: str, output: str, record_path: str | None, workers: int,
             config_path: str = configuration.CONFIG, precharge: str | None = None) -> list[str]:
    """volga characterise: one cell from its netlist and stated function at one corner, to a one-cell Liberty
    file (and its JSON record)."""
    source = Path(netlist)
    if not source.is_file():
        raise VolgaError(f"netlist missing: {netlist}")
    block, found = subckt(source.read_text(errors="replace"), name, netlist)
    if ports is not None and tuple(ports.split()) != found:
        raise VolgaError(f"the .subckt {name} has ports {' '.join(found)}, not {ports}")
    stated = _pairs(functions, "--function")
    flop = None
    if clock or next_state or outputs:
        if not (clock and next_state and outputs):
            raise VolgaError("a flip-flop needs --clock, --next-state and --output together")
        flop = Flop("IQ", clock, next_state)
        for pin in outputs:
            if pin in stated:
                raise VolgaError(f"{pin} is given by --function and by --output")
            stated[pin] = "IQ"
    if not stated:
        raise VolgaError("no output: give --function OUT=EXPR, or --clock, --next-state and --output")
    biased = _pairs(bias, "--bias")
    supplies = {port for port in found if POWER.fullmatch(port) or GROUND.fullmatch(port) or port in biased}
    inputs = [port for port in found if port not in stated and port not in supplies]
    area = None
    if lef:
        if not Path(lef).is_file():
            raise VolgaError(f"LEF missing: {lef}")
        area = lef_area(Path(lef).read_text(errors="replace"), name, lef)
    cell = make(name, block, found, inputs, stated, flop, legal, biased, drive, area, source=str(source),
                precharge=precharge)
    config = configuration.read(config_path)
    corner = config.corner(corner_name)
    pool = Pool(views_dir() / "runs", workers)
    record = characterise([job(cell, corner)], pool, views_dir() / "cache")[f"{name}/{corner.name}"]
    target = Path(output)
    what = f"{name} at {corner.name}, characterised from {source}"
    text = liberty.library(re.sub(r"\W", "_", f"{name}_{corner.name}"), vars(corner), [record], comment(what))
    paths.write_atomic(target, text)
    lines = [f"wrote {target}"]
    if record_path:
        paths.write_atomic(Path(record_path), json.dumps(record, indent=1) + "\n")
        lines.append(f"wrote {record_path}")
    return lines
