from __future__ import annotations

import sys
from pathlib import Path

from volga.errors import VolgaError
from volga.layout import template as T
from volga.layout.canvas import Canvas
from volga.layout.devices import chain, node_metal, poly_contact
from volga.layout.route import via1
from volga.layout.rules import rule, snap, snap_up
from volga.spicenet import Subckt

SITES = 17
FIRST_NODE = 0.63      # CLK and D landings between the Metal2 bars of the clock chain

# devices of each strip in order, as (PMOS, NMOS) pairs of the schematic
CLOCK = [("MP1", "MN1"), ("MP0", "MN0")]
MASTER_SLAVE = [("MP2", "MN2"), ("MP3", "MN3"), ("MP4", "MN4"), ("MP5", "MN5"), ("MP6", "MN6"),
                ("MP7", "MN7"), ("MP8", "MN8"), ("MP9", "MN9"), ("MP10", "MN10")]
OUTPUT = [("MP11", "MN11")]


def draw(net: Subckt) -> Canvas:
    c = Canvas("vo_dff_1", SITES)
    devices = [net.mos(name) for pairs in (CLOCK, MASTER_SLAVE, OUTPUT) for pair in pairs for name in pair]
    lengths = {d.um("l") for d in devices}
    models = {d.model for d in devices}
    if len(lengths) != 1 or models != {"sg13_lv_pmos", "sg13_lv_nmos"}:
        raise VolgaError(f"{net.name}: the strips are drawn for one length of sg13_lv devices, not "
                         f"{sorted(lengths)} um of {sorted(models)}")
    length = lengths.pop()
    cnt, cap, m1b = rule("Cnt.a"), rule("M1.c1"), rule("M1.b")
    pitch = snap(length + 2 * rule("Cnt.f") + cnt)
    via_pad = snap(rule("V1.a") / 2 + rule("V1.c1"))        # half a Via1 pad along its ends
    via_side = snap(rule("V1.a") / 2 + rule("V1.c"))
    m2_side = snap(rule("V1.a") / 2 + rule("M2.c"))
    poly_pad = snap(cnt + 2 * rule("Cnt.d"))

    # channel levels, from the VGND strip up: the N-side vias keep M2.b from it in vo_dfftm_1
    n_via = snap(T.VGND_HI + rule("M2.b") + via_pad)
    level_b = snap(n_via + via_pad + m1b + via_side)
    level_a = snap(level_b + 2 * via_side + m1b)
    t3 = snap(level_a + 2 * via_side + m1b)
    t2 = snap(t3 + poly_pad + rule("Gat.b"))
    t1 = snap(t2 + poly_pad + rule("Gat.b"))
    n_edge = snap(T.RAIL_CLEAR + cap - rule("Cnt.c"))
    p_edge = snap(T.HEIGHT - n_edge)

    # place columns
    x = [snap(FIRST_NODE + k * pitch) for k in range(15)]
    strips = [(CLOCK, x[0:3]), (MASTER_SLAVE, x[3:13]), (OUTPUT, x[13:15])]
    p_rows, n_rows = [], []
    for pairs, nodes in strips:
        ps = [net.mos(p) for p, _ in pairs]
        ns = [net.mos(n) for _, n in pairs]
        p_rows.append(chain(c, "sg13_lv_pmos", nodes, [d.um("w") for d in ps], length, p_edge, top=True))
        n_rows.append(chain(c, "sg13_lv_nmos", nodes, [d.um("w") for d in ns], length, n_edge, top=False))
    c.vdd_well()
    half = snap(cnt / 2 + rule("Cnt.c"))
    assert x[0] - half >= max(T.N_EDGE, T.P_EDGE) and x[-1] + half + max(T.N_EDGE, T.P_EDGE) <= c.width

    def node(k: int):
        for i, (_, nodes) in enumerate(strips):
            if x[k] in nodes:
                return p_rows[i], n_rows[i], nodes.index(x[k])
        raise AssertionError(f"node {k} is in no strip")

    # route rails: sources of every strip
    for k in (1, 3, 7, 11, 13):
        p, n, j = node(k)
        node_metal(c, p, j, net_to=T.HEIGHT)
        node_metal(c, n, j, net_to=0.0)

    # route crossings: each drain node's P and N columns joined by a Metal2 bar over the channel
    drops = {0: [t2], 2: [t1, t3], 5: [level_a], 8: [level_b], 9: [level_a], 12: [level_b]}
    for k in (0, 2, 4, 5, 8, 9, 12):
        p, n, j = node(k)
        pm = node_metal(c, p, j)
        node_metal(c, n, j, net_to=n_via)
        p_low = min(pm[1], snap(pm[3] - snap_up(rule("M1.d") / (2 * via_side))))
        if x[2] < x[k] < x[8]:                # under level T1, another net
            assert p_low >= t1 + via_side + m1b - 1e-9, f"node {k}: P column at {p_low} meets level T1"
        p_via = snap(p_low + via_pad)
        top_drop = max(drops.get(k, [0.0]))
        if p_via - top_drop < rule("V1.a") + rule("V1.b"):
            # the column reaches down to its own net's line: the drop's via serves both
            p_low, p_via = snap(top_drop - via_pad), top_drop
        else:
            via1(c, x[k], p_via, "y", "y")
        c.box("Metal1", x[k] - via_side, p_low, x[k] + via_side, pm[3])
        via1(c, x[k], n_via, "y", "y")
        c.box("Metal2", x[k] - m2_side, n_via - via_pad, x[k] + m2_side, p_via + via_pad)
    p, n, j = node(14)
    q_p = node_metal(c, p, j)
    q_n = node_metal(c, n, j)

    # route gates: shared gates as one poly bar, split gates as two, each to a contact on its level
    def poly_bar(xg: float, y1: float, y2: float) -> None:
        c.box("GatPoly", xg - length / 2, y1, xg + length / 2, y2)

    def contact(xc: float, yc: float) -> tuple[float, float, float, float]:
        poly_contact(c, xc, yc)
        pad = (snap(xc - cnt / 2 - cap), snap(yc - cnt / 2), snap(xc + cnt / 2 + cap), snap(yc + cnt / 2))
        c.box("Metal1", *pad)
        return pad

    def gate_x(k: int) -> float:
        return snap((x[k] + x[k + 1]) / 2)

    def shared(k: int, level: float, at: float | None = None) -> tuple[float, float, float, float]:
        p, n, j = node(k)
        xg = gate_x(k)
        poly_bar(xg, n.span(j)[1], p.span(j)[0])
        xc = xg if at is None else at
        if at is not None:
            c.box("GatPoly", min(at, xg) - poly_pad / 2, level - poly_pad / 2, max(at, xg) + poly_pad / 2,
                  level + poly_pad / 2)
        return contact(xc, level)

    def split(k: int, p_level: float, n_level: float) -> None:
        p, n, j = node(k)
        xg = gate_x(k)
        assert p.span(j)[0] - (p_level + cnt / 2) >= rule("Cnt.e") - 1e-9
        poly_bar(xg, p_level, p.span(j)[0])
        poly_bar(xg, n.span(j)[1], n_level)
        contact(xg, p_level)
        contact(xg, n_level)

    clk = shared(1, level_a)                  # CLK
    shared(0, t3)                             # clkn into the second clock inverter
    d = shared(3, level_a)                    # D
    split(4, t2, t3)                          # TG1: clkp / clkn
    split(5, t1, t2)                          # master feedback clock: clkn / clkp
    shared(6, level_b)                        # mb
    shared(7, level_a)                        # m
    split(8, t1, t2)                          # TG2: clkn / clkp
    split(9, t2, t3)                          # slave feedback clock: clkp / clkn
    shared(10, level_b)                       # sb
    shared(11, level_a)                       # s
    shared(13, level_b, at=x[13])             # sb into the output inverter, contact beside its gate

    # route levels: horizontal Metal1 lines, with Via1 down from the crossings
    def line(level: float, x1: float, x2: float) -> None:
        c.box("Metal1", x1, level - cnt / 2, x2, level + cnt / 2)

    for k, levels in drops.items():
        for level in levels:
            via1(c, x[k], level, "x", "y")
    line(t1, x[2], gate_x(8))
    line(t2, x[0], gate_x(9))
    line(t3, gate_x(0), gate_x(9))
    line(level_a, x[5], gate_x(7))
    line(level_a, x[9], gate_x(11))
    line(level_b, gate_x(6), x[8])
    line(level_b, gate_x(10), x[13])

    # pins: each input's landing holds a Via1 pad on a Metal2 track and a Metal1 track line
    land_y = T.m1_track(5)

    def landing(track: int) -> tuple[float, float, float, float]:
        xt = T.m2_track(track)
        return (snap(xt - via_pad), snap(land_y - via_side), snap(xt + via_pad), snap(land_y + via_side))

    lc = landing(2)
    c.pin("CLK", "Metal1", lc[0], lc[1], clk[2], max(lc[3], clk[3]))
    ld = landing(4)
    c.pin("D", "Metal1", ld[0], ld[1], d[2], max(ld[3], d[3]))
    c.pin("Q", "Metal1", q_n[0], q_n[1], q_n[2], q_p[3], direction="OUTPUT")
    lq = landing(16)
    c.pin("Q", "Metal1", q_n[0], lq[1], lq[2], lq[3], direction="OUTPUT")
    c.rails()

    # boundary
    c.boundary()
    return c


if __name__ == "__main__":
    sys.exit(__import__("volga.cli", fromlist=["main"]).main(["build", Path(__file__).parent.name]))
