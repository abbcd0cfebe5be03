from __future__ import annotations

import json
import xml.etree.ElementTree as ET
from functools import lru_cache

from ..errors import VolgaError
from ..kit import KIT, kit_file

GRID_UM = 0.005  # "SG13G2 Layout Rules", section 3.1 (grid): all geometry on the 5 nm grid
DBU_UM = 0.001

# Rules are named as in "SG13G2 Layout Rules" (Rev. 0.4) and read from `techParams` of the kit's
# sg13g2_tech.json; the section of each rule family (the kit's DRC deck files carry the same numbers):
SECTIONS = {
    "NW": "5.1 NWell", "Act": "5.5 Activ", "TGO": "5.7 ThickGateOx", "Gat": "5.8 GatPoly",
    "pSD": "5.10 pSD", "Cnt": "5.14 Cont", "M1": "5.16 Metal1", "M2": "5.17 Metaln",
    "Mn": "5.17 Metaln", "V1": "5.19 Via1", "LU": "7.2 Latch-up",
}

# Rules that the table names differently: Metal2 to Metal5 share its Mn_* entries (section 5.17).
ALIASES = {"M2.a": "Mn_a", "M2.b": "Mn_b", "M2.c": "Mn_c", "M2.c1": "Mn_c1", "M2.d": "Mn_d"}


@lru_cache(maxsize=None)
def _table(kit: str = KIT) -> dict:
    path = kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json", kit=kit)
    try:
        params = json.loads(path.read_text())["techParams"]
    except (ValueError, KeyError) as err:
        raise VolgaError(f"kit rule table unreadable: {path}: {err}") from None
    return params


def rule(name: str, kit: str = KIT) -> float:
    """A rule value in um (or um2 for area rules), by its name in "SG13G2 Layout Rules", e.g. 'NW.b1'."""
    key = ALIASES.get(name, name.replace(".", "_"))
    params = _table(kit)
    if key not in params:
        raise VolgaError(f"rule {name} is not in the kit's rule table (key {key})")
    try:
        return float(params[key])
    except (TypeError, ValueError):
        raise VolgaError(f"rule {name} has no number in the kit's rule table: {params[key]!r}") from None


def section(name: str) -> str:
    family = name.split(".")[0]
    if family not in SECTIONS:
        raise VolgaError(f"rule {name}: no section known for family {family}")
    return f'"SG13G2 Layout Rules", section {SECTIONS[family]}'


@lru_cache(maxsize=None)
def layers(kit: str = KIT) -> dict[str, tuple[int, int]]:
    """'Metal1.drawing' -> (8, 0), from the kit's layer properties; 'Metal1' alone means drawing."""
    path = kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp", kit=kit)
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as err:
        raise VolgaError(f"kit layer table unreadable: {path}: {err}") from None
    out: dict[str, tuple[int, int]] = {}
    for prop in root.iter("properties"):
        name, source = prop.findtext("name"), prop.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        out[name.strip()] = (int(layer), int(datatype))
    if "Metal1.drawing" not in out:
        raise VolgaError(f"kit layer table has no Metal1.drawing: {path}")
    return out


def layer(name: str, kit: str = KIT) -> tuple[int, int]:
    table = layers(kit)
    key = name if "." in name else f"{name}.drawing"
    if key not in table:
        raise VolgaError(f"layer {name} is not in the kit's layer table")
    return table[key]


def snap_up(value_um: float) -> float:
    """Round up to the 5 nm grid (a value that is already on it stays)."""
    import math
    return round(math.ceil(value_um / GRID_UM - 1e-6) * GRID_UM, 6)


def snap(value_um: float) -> float:
    """Round to the 5 nm grid."""
    return round(round(value_um / GRID_UM) * GRID_UM, 6)
