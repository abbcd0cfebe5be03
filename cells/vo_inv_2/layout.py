from __future__ import annotations

import sys
from pathlib import Path

from volga.layout import template as T
from volga.layout.canvas import Canvas
from volga.layout.devices import column_metal, place_mos, poly_contact
from volga.layout.route import track_x
from volga.layout.rules import rule, snap
from volga.spicenet import Subckt

SITES = 3
ACT_X = 0.315          # Activ left edge, past N_EDGE and P_EDGE with room for the A pin column
NMOS_Y = 0.46          # N+ Activ bottom, so that the drain contacts keep M1.b from the VSS rail
IN_X, IN_Y = 0.24, 2.34    # poly contact centre, left of the gate and between the device bands
A_TRACK, Y_TRACK = 1, 2     # Metal2 tracks of the A and Y landings


def draw(net: Subckt) -> Canvas:
    c = Canvas("vo_inv_2", SITES)
    mp, mn = net.mos("MP0"), net.mos("MN0")

    # place columns
    n = place_mos(c, mn.model, mn.um("w"), mn.um("l"), mn.count("ng"), ACT_X, NMOS_Y)
    p = place_mos(c, mp.model, mp.um("w"), mp.um("l"), mp.count("ng"), ACT_X, T.P_BOT_LV)
    assert ACT_X >= T.N_EDGE and ACT_X >= T.P_EDGE and n.top <= T.N_TOP_LV
    c.vdd_well()

    # route sources to rails
    column_metal(c, n, 0, net_to=0.0)
    column_metal(c, p, 0, net_to=T.HEIGHT)

    # route drains as Y
    rail_lo = T.RAIL_CLEAR
    rail_hi = snap(T.HEIGHT - T.RAIL_CLEAR)
    nd = column_metal(c, n, 1, lo=rail_lo)
    pd = column_metal(c, p, 1, hi=rail_hi)

    # route gates to the A contact
    gx1, gx2 = n.gates[0]
    c.box("GatPoly", gx1, n.poly_hi, gx2, p.poly_lo)
    cont = poly_contact(c, IN_X, IN_Y)
    enc = rule("Cnt.d")
    c.box("GatPoly", cont[0] - enc, cont[1] - enc, gx2, cont[3] + enc)

    # pins
    # the A pad is the contact with M1.c1 end caps, stretched up over the Metal1 track line y = 2.52 and
    # right over a Via1 on its track; the Y pad widens the drain column for a Via1 on its own
    end, via = rule("M1.c1"), snap(rule("V1.a") / 2 + rule("V1.c"))
    c.pin("A", "Metal1", cont[0] - 0.07, cont[1] - end - 0.05, snap(track_x(A_TRACK) + via), T.m1_track(6) + 0.06)
    c.pin("Y", "Metal1", nd[0], nd[1], nd[2], pd[3], direction="OUTPUT")
    c.pin("Y", "Metal1", min(nd[0], snap(track_x(Y_TRACK) - via)), T.m1_track(5),
          max(nd[2], snap(track_x(Y_TRACK) + via)), T.m1_track(7), direction="OUTPUT")
    c.rails()

    # boundary
    c.boundary()
    return c


if __name__ == "__main__":
    sys.exit(__import__("volga.cli", fromlist=["main"]).main(["build", Path(__file__).parent.name]))
