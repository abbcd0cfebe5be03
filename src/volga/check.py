from __future__ import annotations

import shutil
import subprocess

from . import paths
from .errors import VolgaError

CONFIG = "signoff/volga.toml"
CHECKS = "drc,lvs,lef,original"


def check(cell: str, config: str = CONFIG) -> int:
    exe = shutil.which("signoff")
    if exe is None:
        raise VolgaError("signoff not found on PATH")
    if not (paths.root() / config).is_file():
        raise VolgaError(f"sign-off configuration missing: {config}")
    paths.cell_dir(cell)
    for need in (paths.netlist(cell), paths.gds(cell), paths.lef(cell)):
        if not need.is_file():
            raise VolgaError(f"{cell}: {need.relative_to(paths.root())} missing (run `volga netlist {cell}` "
                             f"and `volga build {cell}` first)")
    extract = subprocess.run([exe, "extract", config, cell], cwd=paths.root())
    if extract.returncode != 0:
        return extract.returncode
    return subprocess.run([exe, "run", config, "--only", CHECKS], cwd=paths.root()).returncode
