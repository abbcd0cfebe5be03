from __future__ import annotations

import sys
from pathlib import Path

from volga.errors import VolgaError
from volga.layout import template as T
from volga.layout.canvas import Canvas
from volga.layout.devices import chain, node_metal, poly_contact
from volga.layout.route import track_x
from volga.layout.rules import rule, snap, snap_up
from volga.spicenet import Subckt

SITES = 5
FIRST_NODE = 0.39      # Activ at the side margins, as in vo_dff_1
# devices of the strip in order, as (PMOS, NMOS) pairs of the schematic
PAIRS = [("MPA", "MNA"), ("MPS", "MNS"), ("MPX", "MNX")]
PIN_LINE = 5                             # Metal1 track line of the A, SLEEP and X landings
TRACKS = {"A": 1, "SLEEP": 3, "X": 4}    # and their Metal2 tracks
VIA_SIDE = snap(rule("V1.a") / 2 + rule("V1.c"))
VIA_PAD = snap(rule("V1.a") / 2 + rule("V1.c1"))


def _length(net: Subckt) -> float:
    devices = [net.mos(name) for pair in PAIRS for name in pair]
    lengths = {d.um("l") for d in devices}
    models = [(net.mos(p).model, net.mos(n).model) for p, n in PAIRS]
    if len(lengths) != 1 or set(models) != {("sg13_lv_pmos", "sg13_lv_nmos")} or any(d.count("ng") != 1 for d in devices):
        raise VolgaError(f"{net.name}: the strip is drawn for one finger each of sg13_lv devices of one length")
    return lengths.pop()


def draw(net: Subckt) -> Canvas:
    c = Canvas("vo_iso_1", SITES)
    length = _length(net)
    cnt, half, cap, m1b = rule("Cnt.a"), rule("Cnt.a") / 2, rule("M1.c1"), rule("M1.b")
    enclosure, poly_space = rule("Cnt.d"), rule("Gat.b")
    pitch = snap(length + 2 * rule("Cnt.f") + cnt)
    x = [snap(FIRST_NODE + k * pitch) for k in range(len(PAIRS) + 1)]
    gate = [snap((x[k] + x[k + 1]) / 2) for k in range(len(PAIRS))]
    n_edge = snap(T.RAIL_CLEAR + cap - rule("Cnt.c"))
    rail_lo, rail_hi = T.RAIL_CLEAR, snap(T.HEIGHT - T.RAIL_CLEAR)
    pin_y = T.m1_track(PIN_LINE)

    # place columns
    p = chain(c, "sg13_lv_pmos", x, [net.mos(d).um("w") for d, _ in PAIRS], length, T.HEIGHT - n_edge, top=True)
    n = chain(c, "sg13_lv_nmos", x, [net.mos(d).um("w") for _, d in PAIRS], length, n_edge, top=False)
    assert x[0] - half - rule("Cnt.c") >= max(T.N_EDGE, T.P_EDGE) and n.span(2)[1] <= T.N_TOP_LV
    assert x[-1] + half + rule("Cnt.c") + max(T.N_EDGE, T.P_EDGE) <= c.width
    c.vdd_well()
    for k, xg in enumerate(gate):
        c.box("GatPoly", xg - length / 2, n.span(k)[1], xg + length / 2, p.span(k)[0])

    # route sources to rails
    node_metal(c, p, 0, net_to=T.HEIGHT)
    node_metal(c, p, 2, net_to=T.HEIGHT)
    node_metal(c, n, 2, net_to=0.0)

    # route nand to the output gate
    # the NMOS drain (node 0) and the PMOS drains (node 1) sit in different columns, so one Metal1 line
    # below the A and SLEEP contacts joins them; the output gate's contact sits on a poly jog left of the
    # X column, Cnt.e above the output NMOS
    nand_y = snap_up(n.span(2)[1] + rule("Cnt.e") + half)
    nand_x = snap_up(gate[1] + length / 2 + poly_space + enclosure + half)
    if nand_x + half + m1b > x[3] - half + 1e-9:
        raise VolgaError(f"{c.name}: the output gate's contact at x = {nand_x} breaks M1.b to the X column")
    nd = node_metal(c, n, 0, lo=rail_lo)
    pd = node_metal(c, p, 1, hi=rail_hi)
    c.box("Metal1", nd[0], nd[1], nd[2], nand_y + half)
    c.box("Metal1", pd[0], nand_y - half, pd[2], pd[3])
    c.box("Metal1", nd[0], nand_y - half, nand_x + half, nand_y + half)
    poly_contact(c, nand_x, nand_y)
    c.box("Metal1", nand_x - half, nand_y - half - cap, nand_x + half, nand_y + half + cap)
    c.box("GatPoly", nand_x - half - enclosure, nand_y - half - enclosure, gate[2] + length / 2,
          nand_y + half + enclosure)

    # route X
    xn = node_metal(c, n, 3, lo=rail_lo)
    xp = node_metal(c, p, 3, hi=rail_hi)

    # route A and SLEEP gates to contacts beside the nand column
    a_x = track_x(TRACKS["A"])
    s_x = snap_up(pd[2] + m1b + half)
    if a_x + VIA_SIDE + m1b > pd[0] + 1e-9 or s_x + half + enclosure + poly_space > gate[2] - length / 2 + 1e-9:
        raise VolgaError(f"{c.name}: no room for the A and SLEEP contacts beside the nand column")
    poly_contact(c, a_x, pin_y)
    c.box("GatPoly", a_x - half - enclosure, pin_y - half - enclosure, gate[0] + length / 2, pin_y + half + enclosure)
    poly_contact(c, s_x, pin_y)
    c.box("GatPoly", gate[1] - length / 2, pin_y - half - enclosure, s_x + half + enclosure, pin_y + half + enclosure)

    # pins
    # the A pad is a Via1 landing on its track, tall enough for M1.d; the SLEEP pad runs from its contact
    # right over its track; X is the drain column with a landing on the same line
    tall = max(VIA_PAD, snap_up(rule("M1.d") / (4 * VIA_SIDE)))
    c.pin("A", "Metal1", a_x - VIA_SIDE, pin_y - tall, a_x + VIA_SIDE, pin_y + tall)
    c.pin("SLEEP", "Metal1", s_x - half, pin_y - VIA_PAD, track_x(TRACKS["SLEEP"]) + VIA_SIDE, pin_y + VIA_PAD)
    c.pin("X", "Metal1", xn[0], xn[1], xn[2], xp[3], direction="OUTPUT")
    xt = track_x(TRACKS["X"])
    c.pin("X", "Metal1", min(xn[0], xt - VIA_SIDE), pin_y - VIA_PAD, max(xn[2], xt + VIA_SIDE), pin_y + VIA_PAD,
          direction="OUTPUT")
    c.rails()

    # boundary
    c.boundary()
    return c


if __name__ == "__main__":
    sys.exit(__import__("volga.cli", fromlist=["main"]).main(["build", Path(__file__).parent.name]))
