import os
from pathlib import Path

from .errors import VolgaError

KIT = "ihp-sg13g2"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise VolgaError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise VolgaError(f"PDK_ROOT {root} is not a folder")
    return path


def kit_dir(kit: str = KIT) -> Path:
    """The kit's folder; a kit other than ihp-sg13g2 is refused before any path is tried."""
    if kit != KIT:
        raise VolgaError(f"unknown kit {kit!r}: Volga builds for {KIT} only")
    path = pdk_root() / kit
    if not path.is_dir():
        raise VolgaError(f"kit {kit} not found under PDK_ROOT ({path})")
    return path


def kit_file(*parts: str, kit: str = KIT) -> Path:
    path = kit_dir(kit).joinpath(*parts)
    if not path.exists():
        raise VolgaError(f"kit file missing: {path}")
    return path


def klayout_python(kit: str = KIT) -> Path:
    return kit_file("libs.tech", "klayout", "python", kit=kit)
