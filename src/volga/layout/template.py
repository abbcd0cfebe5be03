from __future__ import annotations

import re
from functools import lru_cache

from ..errors import VolgaError
from ..kit import KIT, kit_file
from .rules import rule, snap, snap_up

TRACKS = 12


@lru_cache(maxsize=None)
def lef_pitch(layer_name: str, kit: str = KIT) -> float:
    """PITCH of a routing layer in the kit's technology LEF (sg13g2_tech.lef)."""
    path = kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef", kit=kit)
    text = path.read_text()
    match = re.search(rf"LAYER\s+{layer_name}\s*\n(.*?)END\s+{layer_name}", text, re.S)
    if not match:
        raise VolgaError(f"technology LEF has no layer {layer_name}: {path}")
    pitch = re.search(r"PITCH\s+([0-9.]+)", match.group(1))
    if not pitch:
        raise VolgaError(f"technology LEF layer {layer_name} has no PITCH: {path}")
    return float(pitch.group(1))


M1_PITCH = lef_pitch("Metal1")             # 0.42, horizontal
M2_PITCH = lef_pitch("Metal2")             # 0.48, vertical
HEIGHT = snap(TRACKS * M1_PITCH)           # 5.04
SITE_W = M2_PITCH                          # 0.48
SITE = "vo_site"

RAIL_W = SITE_W                            # Metal1 rails, 0.48 wide, centred on y = 0 and y = HEIGHT
NWELL_Y = snap(HEIGHT / 2)                 # 2.52: NWell and pSD band edge
NWELL_TOP = snap(HEIGHT + rule("NW.e"))    # past the top edge by NW.e (0.24), so a tie under the rail fits
# Past each side edge by half of what NW.a lacks on one site, so that a lone one-site cell meets NW.a.
NWELL_SIDE = snap_up(max(0.0, (rule("NW.a") - SITE_W) / 2))   # 0.07

# VGND track: Metal2 strip on the second Metal1 track line above VSS (architecture section 3; review R3).
VGND_Y = snap(2 * M1_PITCH)                # 0.84
VGND_W = 0.30
VGND_LO = snap(VGND_Y - VGND_W / 2)        # 0.69
VGND_HI = snap(VGND_Y + VGND_W / 2)        # 0.99

# Device bands. N+ Activ keeps NW.d (lv) or NW.d1 (hv) from the NWell edge; P+ Activ keeps NW.c inside.
N_TOP_LV = snap(NWELL_Y - rule("NW.d"))    # 2.21
N_TOP_HV = snap(NWELL_Y - rule("NW.d1"))   # 1.90
P_BOT_LV = snap(NWELL_Y + rule("NW.c"))    # 2.83
RAIL_CLEAR = snap(RAIL_W / 2 + rule("M1.b"))   # 0.42: signal Metal1 keeps M1.b from the rails

# side margins that let any two cells abut in every flip
# vo_tap's substrate-tie pSD band reaches both side edges, so N+ Activ keeps pSD.d from them. P+ Activ
# keeps half of Act.b from them, and NW.c inside the VDD NWell, which ends NWELL_SIDE past the edge
# beside a vo_fsw_N (it has no VDD band below its top strip).
N_EDGE = snap(rule("pSD.d"))               # 0.18
P_EDGE = snap_up(max(rule("Act.b") / 2, rule("NW.c") - NWELL_SIDE))   # 0.24


# Cells with no VDD band (vo_fsw_N, vo_tap) carry strips along the top edge, so that the row's VDD NWell
# and pSD run on through them without a neck or a corner contact: NW.a and pSD.a wide.
TOP_NWELL = snap(NWELL_TOP - rule("NW.a"))   # 4.66: lower edge of the VDD NWell strip
TOP_PSD = snap(HEIGHT - rule("pSD.a"))       # 4.73: lower edge of the pSD strip

# A VGND NWell island (a Parker's body) keeps NW.b1 from every NWell on VDD: the neighbours' wells reach
# NWELL_SIDE into the cell, the cell's own top strip comes down to TOP_NWELL, and a flipped copy of the
# cell below mirrors the island about y = 0.
ISLAND_X_MARGIN = snap(rule("NW.b1") + NWELL_SIDE)   # 1.87 from each side edge
ISLAND_TOP = snap(TOP_NWELL - rule("NW.b1"))         # 2.86
ISLAND_BOTTOM = snap_up(rule("NW.b1") / 2)           # 0.90

# Thick oxide (sg13_hv_*) stays half of TGO.e inside every cell edge, so two abutting cells keep TGO.e.
TGO_EDGE = snap_up(rule("TGO.e") / 2)                # 0.43


def m1_track(k: int) -> float:
    return snap(k * M1_PITCH)


def width(sites: int) -> float:
    if sites < 1:
        raise VolgaError(f"a cell is at least one site wide, not {sites}")
    return snap(sites * SITE_W)
