from __future__ import annotations

import sys
from pathlib import Path

from volga.layout import template as T
from volga.layout.canvas import Canvas
from volga.layout.devices import tie
from volga.layout.rules import rule, snap, snap_up
from volga.spicenet import Subckt

# two sites, because the side margins of the ties (pSD.d, and NW.e inside the NWell) leave no room for a
# contacted tie in one
SITES = 2
TIE_H = 0.54          # two contact rows do not fit, one row with room for M1.c1


def draw(net: Subckt) -> Canvas:
    c = Canvas("vo_tap", SITES)
    w = c.width

    # place ties
    x1 = snap(max(T.N_EDGE, rule("pSD.d"), -T.NWELL_SIDE + rule("NW.e")))
    x2 = snap(w - x1)
    strip = T.TOP_PSD
    n_top = snap(strip - rule("pSD.d"))
    ncont = tie(c, "ntap", x1, snap(n_top - TIE_H), x2, n_top)
    # keep the ptap's pSD half of pSD.b above VSS, so that it does not meet a flipped tap's corner to corner
    psd_bot = snap_up(rule("pSD.b") / 2)
    p_bot = snap(psd_bot + rule("pSD.c1"))
    pcont = tie(c, "ptap", x1, p_bot, x2, snap(p_bot + TIE_H))

    # place wells and pSD
    c.box("NWell", -T.NWELL_SIDE, T.NWELL_Y, w + T.NWELL_SIDE, T.NWELL_TOP)
    e = rule("pSD.c1")
    c.box("pSD", 0, psd_bot, w, snap(p_bot + TIE_H + e))
    # run a pSD strip of pSD.a along the top edge, so that the neighbours' bands join the flipped row's
    # with no corner contact and no notch under pSD.b
    c.box("pSD", 0, strip, w, T.HEIGHT)

    # route ties to rails
    end = rule("M1.c1")
    c.box("Metal1", x1, snap(min(b[1] for b in ncont) - end), x2, T.HEIGHT)
    c.box("Metal1", x1, 0, x2, snap(max(b[3] for b in pcont) + end))

    # pins
    c.rails()

    # boundary
    c.boundary()
    return c


if __name__ == "__main__":
    sys.exit(__import__("volga.cli", fromlist=["main"]).main(["build", Path(__file__).parent.name]))
