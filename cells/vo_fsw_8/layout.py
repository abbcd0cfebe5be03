from __future__ import annotations

import math
import sys
from pathlib import Path

from volga.errors import VolgaError
from volga.layout import template as T
from volga.layout.canvas import Canvas
from volga.layout.devices import column_metal, place_mos, poly_contact, tie
from volga.layout.route import mos_extent, track_x, via1
from volga.layout.rules import rule, snap, snap_up
from volga.spicenet import Subckt


def draw(net: Subckt) -> Canvas:
    mf, mp = net.mos("MF"), net.mos("MP")
    ng = mf.count("ng")
    if mp.count("ng") != 1:
        raise VolgaError(f"{net.name}: the Parker MP is drawn as one finger, not ng={mp.count('ng')}")
    cnt, c1, m1b = rule("Cnt.a"), rule("M1.c1"), rule("M1.b")

    # place columns
    # island with MP and its ntap, then NW.d1, then the footer
    p_len, p_w = mos_extent(mp.model, mp.um("w"), mp.um("l"), 1)
    f_len, f_w = mos_extent(mf.model, mf.um("w"), mf.um("l"), ng)
    isl_x1 = T.ISLAND_X_MARGIN
    px = snap(isl_x1 + rule("NW.c1"))
    tx1 = snap_up(px + p_len + max(rule("Act.b"), rule("pSD.c") + rule("pSD.d1")))
    tx2 = snap(tx1 + cnt + 2 * rule("Cnt.c"))
    isl_x2 = snap(tx2 + rule("NW.e1"))
    fx = snap(isl_x2 + rule("NW.d1"))
    f_right = snap(fx + f_len)
    need = max(f_right + rule("TGO.a") + T.TGO_EDGE,          # ThickGateOx past the Activ
               f_right + rule("NW.d1") + T.NWELL_SIDE,      # right neighbour's VDD NWell
               isl_x2 + T.ISLAND_X_MARGIN)
    c = Canvas(net.name, math.ceil(need / T.SITE_W - 1e-6))

    py = snap(T.ISLAND_TOP - rule("NW.c1") - p_w)              # island top at ISLAND_TOP
    isl_y1 = snap(py - rule("NW.c1"))
    if isl_y1 < T.ISLAND_BOTTOM:
        raise VolgaError(f"{net.name}: Parker w={p_w} um does not fit the island "
                         f"(bottom {isl_y1} < {T.ISLAND_BOTTOM})")
    fy = snap_up(T.TGO_EDGE + rule("Gat.c") + rule("TGO.c"))  # PCell's ThickGateOx below its Activ
    f = place_mos(c, mf.model, mf.um("w"), mf.um("l"), ng, fx, fy)
    n_top = snap(T.TOP_NWELL - rule("NW.d1"))                # NW.d1 below the top strip
    if f.top > n_top or f.top + rule("Gat.c") + rule("TGO.c") > c.height - T.TGO_EDGE:
        raise VolgaError(f"{net.name}: footer finger w={f_w} um is too wide for one row")
    p = place_mos(c, mp.model, mp.um("w"), mp.um("l"), 1, px, py)
    ntap = tie(c, "ntap", tx1, py, tx2, snap(py + max(p_w, snap_up(rule("Act.d") / (tx2 - tx1)))))

    # place wells, pSD and ThickGateOx
    c.box("NWell", isl_x1, isl_y1, isl_x2, T.ISLAND_TOP)
    # draw NWell and pSD strips along the top edge in place of a VDD band, so that the wells and pSD bands
    # of the cells around join through this one in every flip
    c.box("NWell", -T.NWELL_SIDE, T.TOP_NWELL, c.width + T.NWELL_SIDE, T.NWELL_TOP)
    c.box("pSD", 0, T.TOP_PSD, c.width, T.HEIGHT)
    c.box("ThickGateOx", T.TGO_EDGE, T.TGO_EDGE, c.width - T.TGO_EDGE, c.height - T.TGO_EDGE)

    # route SLEEP gates
    sleep_y = T.m1_track(math.ceil((f.top + rule("Cnt.e") + cnt / 2) / T.M1_PITCH - 1e-6))
    col_hi = snap(sleep_y - cnt / 2 - m1b)
    sleep_x = []
    for gx1, gx2 in f.gates:
        c.box("GatPoly", gx1, f.poly_hi, gx2, sleep_y)
        sleep_x.append(poly_contact(c, snap((gx1 + gx2) / 2), sleep_y))

    # route footer sources to VSS, drains to VGND
    for i in range(ng + 1):
        if i % 2 == 0:
            column_metal(c, f, i, hi=col_hi, net_to=0.0)
        else:
            x1, _, x2, _ = column_metal(c, f, i, hi=col_hi, net_to=T.VGND_Y)
            via1(c, snap((x1 + x2) / 2), T.VGND_Y)

    # route Parker and island tie
    gy = snap_up(p.top + rule("Cnt.e") + cnt / 2)
    park_y = T.m1_track(math.ceil(gy / T.M1_PITCH - 1e-6))
    park_hi = snap(park_y - cnt / 2 - m1b)
    column_metal(c, p, 0, hi=park_hi, net_to=0.0)
    x1, _, x2, _ = column_metal(c, p, 1, hi=park_hi, net_to=T.VGND_Y)
    via1(c, snap((x1 + x2) / 2), T.VGND_Y)
    tx = (min(b[0] for b in ntap), max(b[2] for b in ntap))
    c.box("Metal1", tx[0], T.VGND_Y, tx[1], snap(max(b[3] for b in ntap) + c1))
    via1(c, snap((tx[0] + tx[1]) / 2), T.VGND_Y)
    gx1, gx2 = p.gates[0]
    c.box("GatPoly", gx1, p.poly_hi, gx2, gy)
    pc = poly_contact(c, snap((gx1 + gx2) / 2), gy)

    # pins
    # the bars are as tall as a Via1's Metal1 pad (V1.c above and below the cut), so that a Via1 fits in
    # them on each Metal2 track they cross
    bar = snap(rule("V1.a") + 2 * rule("V1.c"))
    pad = snap(rule("V1.a") / 2 + rule("V1.c1"))
    # SLEEP bar over the gate contacts, on to a Metal2 track
    s_x1, s_x2 = snap(sleep_x[0][0] - c1), snap(sleep_x[-1][2] + c1)
    k = math.ceil((s_x1 + pad) / T.M2_PITCH - 1e-6)
    s_x2 = max(s_x2, snap(track_x(k) + pad), snap_up(s_x1 + rule("M1.d") / bar))
    s_y = snap(sleep_y - cnt / 2)
    c.pin("SLEEP", "Metal1", s_x1, s_y, s_x2, snap(s_y + bar))
    # PARK bar from Metal2 track 1, in the empty left margin, to the gate contact, which rises to meet it
    p_y = snap(park_y - cnt / 2)
    c.pin("PARK", "Metal1", snap(track_x(1) - pad), p_y, pc[2], snap(p_y + bar))
    c.pin("PARK", "Metal1", pc[0], snap(pc[1] - c1), pc[2], snap(p_y + bar))
    c.pin("VGND", "Metal2", 0, T.VGND_LO, c.width, T.VGND_HI, use="GROUND", direction="INOUT", abutment=True)
    c.rails()

    # boundary
    c.boundary()
    return c


if __name__ == "__main__":
    sys.exit(__import__("volga.cli", fromlist=["main"]).main(["build", Path(__file__).parent.name]))
