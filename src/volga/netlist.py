from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import paths
from .errors import VolgaError
from .kit import KIT, kit_file
from .spicenet import MOS_MODELS, parse

TIMEOUT_S = 120
DEVICE_LINE = re.compile(r"^[MmXx]")


def _check(text: str, cell: str, sym_ports: list[str]) -> None:
    for line in text.splitlines():
        if "IS MISSING" in line:
            raise VolgaError(f"{cell}: unknown device in the schematic: {line.strip('* ').strip()}")
    sub = parse(text, cell)
    if sub.ports != sym_ports:
        raise VolgaError(f"{cell}: exported ports {' '.join(sub.ports)} differ from the symbol's {' '.join(sym_ports)}")
    if not sub.ports:
        raise VolgaError(f"{cell}: the schematic has no ports (garbled or empty schematic?)")
    uses: dict[str, int] = {}
    for dev in sub.devices.values():
        if dev.model not in MOS_MODELS:
            raise VolgaError(f"{cell}: device {dev.name} has model {dev.model}, not a kit MOS")
        for node in dev.nodes:
            uses[node] = uses.get(node, 0) + 1
    for node, n in uses.items():
        if re.fullmatch(r"net\d+", node) and n < 2:
            raise VolgaError(f"{cell}: unconnected pin on net {node}")


def symbol_ports(sym: Path) -> list[str]:
    """Port names of an xschem symbol, in the order of its pin boxes (B 5 ... {name=P dir=...})."""
    ports = []
    for line in sym.read_text().splitlines():
        if line.startswith("B 5 "):
            m = re.search(r"\bname=([^\s}]+)", line)
            if not m:
                raise VolgaError(f"{sym.name}: pin box without a name: {line}")
            ports.append(m.group(1))
    if not ports:
        raise VolgaError(f"{sym.name}: the symbol has no pins")
    return ports


def export(cell: str) -> Path:
    sch = paths.schematic(cell)
    sym = paths.symbol(cell)
    head = sch.read_text(errors="replace")[:64]
    if not head.startswith("v {xschem"):
        raise VolgaError(f"{cell}: garbled schematic: {sch.name} does not start with an xschem header")
    exe = shutil.which("xschem")
    if exe is None:
        raise VolgaError("xschem not found on PATH")
    rc = kit_file("libs.tech", "xschem", "xschemrc")
    ports = symbol_ports(sym)
    # xschem stops without HOME/.xschem, and its undo files on disk clash between parallel runs
    home = Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK=KIT)
    out = paths.netlist(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"xschem_{cell}_") as tmp:
        cmd = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc),
               "--tcl", "set undo_type memory; set top_subckt 1; set lvs_netlist 1",
               "-o", tmp, "-N", f"{cell}.spice", str(sch)]
        try:
            run = subprocess.run(cmd, cwd=tmp, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise VolgaError(f"{cell}: xschem ran past {TIMEOUT_S} s") from None
        made = Path(tmp) / f"{cell}.spice"
        if run.returncode != 0:
            why = " ".join((run.stderr or run.stdout).split())[:200]
            if run.returncode == 10:
                why = f"a netlisting warning such as an unconnected pin ({why or 'no message'})"
            raise VolgaError(f"{cell}: xschem failed (exit {run.returncode}): {why}")
        if not made.is_file():
            raise VolgaError(f"{cell}: xschem wrote no netlist")
        text = made.read_text()
    _check(text, cell, ports)
    paths.write_atomic(out, text)
    return out
