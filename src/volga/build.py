from __future__ import annotations

import importlib.util
import re
import tempfile
from pathlib import Path

from . import netlist, paths, spicenet
from .errors import VolgaError
from .layout import lef as lefw
from .layout import template as T

FSW = re.compile(r"vo_fsw_(\d+)")
FOOTER = "MF"


def _fsw_fingers(text: str, cell: str) -> int:
    block = _device_block(text, FOOTER, cell)
    m = re.search(r"^ng=(\S+)$", block, re.M)
    if not m:
        raise VolgaError(f"{cell}: footer {FOOTER} has no ng in the schematic")
    return int(spicenet.number(m.group(1)))


def _device_block(text: str, name: str, cell: str) -> str:
    m = re.search(r"^C \{[^}]*\} [^{]*\{name=" + name + r"\n(.*?)\n\}", text, re.M | re.S)
    if not m:
        raise VolgaError(f"{cell}: the schematic has no device {name}")
    return m.group(1)


def fsw_copy(fingers: int) -> str:
    """Write build/cells/vo_fsw_N/ from cells/vo_fsw_8 with N fingers; returns the cell name."""
    if fingers < 1:
        raise VolgaError(f"--fingers must be at least 1, not {fingers}")
    base = "vo_fsw_8"
    cell = f"vo_fsw_{fingers}"
    src_sch = paths.root() / "cells" / base / f"{base}.sch"
    src_sym = paths.root() / "cells" / base / f"{base}.sym"
    for p in (src_sch, src_sym):
        if not p.is_file():
            raise VolgaError(f"{base}: source missing: {p.relative_to(paths.root())}")
    text = src_sch.read_text()
    block = _device_block(text, FOOTER, base)
    ng_old = _fsw_fingers(text, base)
    w_m = re.search(r"^w=(\S+)$", block, re.M)
    if not w_m:
        raise VolgaError(f"{base}: footer {FOOTER} has no w in the schematic")
    finger_w = spicenet.number(w_m.group(1)) * 1e6 / ng_old
    new_block = re.sub(r"^ng=\S+$", f"ng={fingers}", block, flags=re.M)
    new_block = re.sub(r"^w=\S+$", f"w={finger_w * fingers:.3f}u", new_block, flags=re.M)
    text = text.replace(block, new_block, 1)
    text = text.replace(base, cell)
    out = paths.root() / "build" / "cells" / cell
    paths.write_atomic(out / f"{cell}.sch", text)
    paths.write_atomic(out / f"{cell}.sym", src_sym.read_text().replace(base, cell))
    return cell


def _load(script: Path):
    spec = importlib.util.spec_from_file_location(f"volga_cell_{script.parent.name}", script)
    if spec is None or spec.loader is None:
        raise VolgaError(f"cannot load {script}")
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except VolgaError:
        raise
    except Exception as err:
        raise VolgaError(f"{script.parent.name}/layout.py failed to load: {type(err).__name__}: {err}") from None
    if not hasattr(module, "draw"):
        raise VolgaError(f"{script} defines no draw(net)")
    return module


def build(cell: str, fingers: int | None = None) -> tuple[Path, Path]:
    fsw = FSW.fullmatch(cell)
    if fingers is not None:
        if not fsw:
            raise VolgaError(f"--fingers applies to vo_fsw_N only, not {cell}")
        if int(fsw.group(1)) != fingers:
            raise VolgaError(f"--fingers {fingers} disagrees with the name {cell}")
    else:
        paths.cell_dir(cell)
    if fingers is not None:
        if cell != "vo_fsw_8" or not (paths.root() / "cells" / cell).is_dir():
            fsw_copy(fingers)
            netlist.export(cell)
    if fsw:
        n = _fsw_fingers(paths.schematic(cell).read_text(), cell)
        if n != int(fsw.group(1)):
            raise VolgaError(f"{cell}: the schematic's footer has {n} fingers, not {fsw.group(1)} as the name says")
    script = paths.layout_script(cell)
    net = spicenet.read(paths.netlist(cell), cell)
    module = _load(script)
    try:
        canvas = module.draw(net)
    except VolgaError:
        raise
    except Exception as err:
        raise VolgaError(f"{cell}: layout.py draw() failed: {type(err).__name__}: {err}") from None
    if canvas.name != cell:
        raise VolgaError(f"{cell}: layout.py drew a cell named {canvas.name}")
    pinned = {p.name for p in canvas.pins}
    missing = [p for p in net.ports if p not in pinned]
    extra = sorted(pinned - set(net.ports))
    if missing:
        raise VolgaError(f"{cell}: ports without a pin on metal: {' '.join(missing)}")
    if extra:
        raise VolgaError(f"{cell}: pins that are not ports of the schematic: {' '.join(extra)}")
    gds, lef = paths.gds(cell), paths.lef(cell)
    gds.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile(dir=gds.parent, prefix=f".{cell}.", suffix=".gds", delete=False) as tmp:
        tmp_path = Path(tmp.name)
    canvas.write(str(tmp_path))
    tmp_path.replace(gds)
    macro_class = getattr(module, "MACRO_CLASS", "CORE")
    paths.write_atomic(lef, lefw.cell_lef(canvas, macro_class, order=net.ports))
    paths.write_atomic(lef.parent / f"{T.SITE}.lef", lefw.site_lef())
    return gds, lef
