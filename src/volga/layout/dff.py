from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..errors import VolgaError
from ..spicenet import Subckt
from . import template as T
from .canvas import Canvas
from .devices import Chain, chain, node_metal, poly_contact
from .route import track_x, via1
from .rules import DBU_UM, rule, snap, snap_up

Box = tuple[float, float, float, float]

FIRST_NODE = 0.39      # at the side margin, with the CLK and D landings between the clock chain's Metal2 bars
NODES = 15

# devices of each strip in order, as (PMOS, NMOS) pairs of the schematic
CLOCK = [("MP1", "MN1"), ("MP0", "MN0")]
MASTER_SLAVE = [("MP2", "MN2"), ("MP3", "MN3"), ("MP4", "MN4"), ("MP5", "MN5"), ("MP6", "MN6"),
                ("MP7", "MN7"), ("MP8", "MN8"), ("MP9", "MN9"), ("MP10", "MN10")]
OUTPUT = [("MP11", "MN11")]
STRIPS = (CLOCK, MASTER_SLAVE, OUTPUT)
SOURCES = (1, 3, 7, 11, 13)        # supply nodes: VDD above, VSS or VGND below
GROUNDS = ("VSS", "VGND")
LANDING_LINE = 5                   # Metal1 track line of the CLK, D and Q landings
TRACKS = {"CLK": 2, "D": 4, "Q": 16}    # and their Metal2 tracks
VIA_PAD = snap(rule("V1.a") / 2 + rule("V1.c1"))     # half a Via1 pad along its ends
VIA_SIDE = snap(rule("V1.a") / 2 + rule("V1.c"))
M2_SIDE = snap(rule("V1.a") / 2 + rule("M2.c"))


@dataclass
class Core:
    """The drawn flip-flop core: its canvas, node x centres and channel levels, and the helpers that
    draw more columns in the same manner."""
    canvas: Canvas
    x: list[float]
    pitch: float
    length: float
    p_edge: float
    n_edge: float
    n_via: float
    level_b: float
    level_a: float
    t3: float
    t2: float
    t1: float
    pads: dict[str, Box] = field(default_factory=dict)    # Metal1 that the CLK, D and Q pins start from

    def crossing(self, p: Chain, n: Chain, j: int, n_via: float, n_to: float | None,
                 drop: float = 0.0, above: float | None = None) -> None:
        """Join node j of a P and an N chain by a Metal2 bar over the channel, from a Via1 at n_via on
        the N column to one at the foot of the P column. A drop is the highest level line that the bar
        feeds; above is a line that the P column keeps M1.b clear of."""
        c, xk = self.canvas, p.nodes[j]
        pm = node_metal(c, p, j)
        node_metal(c, n, j, net_to=n_to)
        p_low = min(pm[1], snap(pm[3] - snap_up(rule("M1.d") / (2 * VIA_SIDE))))
        if above is not None and p_low < above + VIA_SIDE + rule("M1.b") - 1e-9:
            raise VolgaError(f"{c.name}: the P column at x = {xk} comes down to {p_low}, within M1.b of "
                             f"the line at {above}")
        p_via = snap(p_low + VIA_PAD)
        if p_via - drop < rule("V1.a") + rule("V1.b"):
            # the column reaches down to its own net's line: the drop's via serves both
            p_low, p_via = snap(drop - VIA_PAD), drop
        else:
            via1(c, xk, p_via, "y", "y")
        c.box("Metal1", xk - VIA_SIDE, p_low, xk + VIA_SIDE, pm[3])
        via1(c, xk, n_via, "y", "y")
        c.box("Metal2", xk - M2_SIDE, n_via - VIA_PAD, xk + M2_SIDE, p_via + VIA_PAD)

    def column_x(self, ch: Chain, j: int) -> float:
        return snap((ch.nodes[j] + ch.nodes[j + 1]) / 2)

    def poly_bar(self, xg: float, y1: float, y2: float) -> None:
        self.canvas.box("GatPoly", xg - self.length / 2, y1, xg + self.length / 2, y2)

    def contact(self, xc: float, yc: float) -> Box:
        cnt, cap = rule("Cnt.a"), rule("M1.c1")
        poly_contact(self.canvas, xc, yc)
        pad = (snap(xc - cnt / 2 - cap), snap(yc - cnt / 2), snap(xc + cnt / 2 + cap), snap(yc + cnt / 2))
        self.canvas.box("Metal1", *pad)
        return pad

    def split(self, p: Chain, n: Chain, j: int, p_level: float, n_level: float) -> tuple[Box, Box]:
        """A P gate and an N gate in one column as two poly bars, each to a contact on its level."""
        cnt, space = rule("Cnt.a"), rule("Cnt.e")
        xg = self.column_x(p, j)
        if p.span(j)[0] - (p_level + cnt / 2) < space - 1e-9 or (n_level - cnt / 2) - n.span(j)[1] < space - 1e-9:
            raise VolgaError(f"{self.canvas.name}: gate contacts at {p_level} and {n_level} break Cnt.e from "
                             f"the Activ of the column at x = {xg}")
        self.poly_bar(xg, p_level, p.span(j)[0])
        self.poly_bar(xg, n.span(j)[1], n_level)
        return self.contact(xg, p_level), self.contact(xg, n_level)

    def line(self, level: float, x1: float, x2: float) -> None:
        cnt = rule("Cnt.a")
        self.canvas.box("Metal1", x1, level - cnt / 2, x2, level + cnt / 2)

    def landing(self, track: int, line: int) -> Box:
        """Metal1 that holds a Via1 pad where Metal2 track `track` meets Metal1 track line `line`; the
        Via1's Metal2 pad, along the track, keeps M2.b from the Metal2 drawn so far."""
        xt, yt = track_x(track), T.m1_track(line)
        half_x, half_y = M2_SIDE + rule("M2.b"), rule("V1.a") / 2 + rule("M2.c1") + rule("M2.b")
        room = db.Box(*(round(v / DBU_UM) for v in (xt - half_x, yt - half_y, xt + half_x, yt + half_y)))
        if not (self.canvas.metal_shapes("Metal2") & db.Region(room)).is_empty():
            raise VolgaError(f"{self.canvas.name}: no room for a Via1 where Metal2 track {track} meets "
                             f"Metal1 track line {line}")
        return (snap(xt - VIA_PAD), snap(yt - VIA_SIDE), snap(xt + VIA_PAD), snap(yt + VIA_SIDE))

    def pins(self) -> None:
        """CLK, D and Q, each reaching its landing."""
        c = self.canvas
        clk, d, q_p, q_n = (self.pads[name] for name in ("CLK", "D", "Q_P", "Q_N"))
        lc = self.landing(TRACKS["CLK"], LANDING_LINE)
        c.pin("CLK", "Metal1", lc[0], lc[1], clk[2], max(lc[3], clk[3]))
        ld = self.landing(TRACKS["D"], LANDING_LINE)
        c.pin("D", "Metal1", ld[0], ld[1], d[2], max(ld[3], d[3]))
        c.pin("Q", "Metal1", q_n[0], q_n[1], q_n[2], q_p[3], direction="OUTPUT")
        lq = self.landing(TRACKS["Q"], LANDING_LINE)
        c.pin("Q", "Metal1", q_n[0], lq[1], lq[2], lq[3], direction="OUTPUT")


def _check(net: Subckt, ground: str) -> float:
    devices = [net.mos(name) for pairs in STRIPS for pair in pairs for name in pair]
    lengths = {d.um("l") for d in devices}
    models = {d.model for d in devices}
    if len(lengths) != 1 or models != {"sg13_lv_pmos", "sg13_lv_nmos"}:
        raise VolgaError(f"{net.name}: the strips are drawn for one length of sg13_lv devices, not "
                         f"{sorted(lengths)} um of {sorted(models)}")
    for d in devices:
        if d.model == "sg13_lv_nmos":
            wrong = [t for t in (d.nodes[0], d.nodes[2]) if t in GROUNDS and t != ground]
            if wrong:
                raise VolgaError(f"{net.name}: {d.name} has its source on {wrong[0]}; the core's NMOS "
                                 f"sources are drawn on {ground}")
    return lengths.pop()


def core(net: Subckt, sites: int, ground: str) -> Core:
    """Draw the flip-flop's three strips, with the NMOS sources on the VSS rail or, for ground VGND,
    stopped short of it with a Via1 onto the VGND strip."""
    if ground not in GROUNDS:
        raise VolgaError(f"{net.name}: the core's NMOS sources go to VSS or VGND, not {ground}")
    length = _check(net, ground)
    c = Canvas(net.name, sites)
    cnt, cap, m1b = rule("Cnt.a"), rule("M1.c1"), rule("M1.b")
    pitch = snap(length + 2 * rule("Cnt.f") + cnt)
    poly_pad = snap(cnt + 2 * rule("Cnt.d"))

    # channel levels, from the VGND strip up: the N-side vias keep M2.b from it
    n_via = snap(T.VGND_HI + rule("M2.b") + VIA_PAD)
    level_b = snap(n_via + VIA_PAD + m1b + VIA_SIDE)
    level_a = snap(level_b + 2 * VIA_SIDE + m1b)
    t3 = snap(level_a + 2 * VIA_SIDE + m1b)
    t2 = snap(t3 + poly_pad + rule("Gat.b"))
    t1 = snap(t2 + poly_pad + rule("Gat.b"))
    n_edge = snap(T.RAIL_CLEAR + cap - rule("Cnt.c"))
    p_edge = snap(T.HEIGHT - n_edge)
    x = [snap(FIRST_NODE + k * pitch) for k in range(NODES)]
    out = Core(c, x, pitch, length, p_edge, n_edge, n_via, level_b, level_a, t3, t2, t1)

    # place columns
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

    def node(k: int) -> tuple[Chain, Chain, int]:
        for i, (_, nodes) in enumerate(strips):
            if x[k] in nodes:
                return p_rows[i], n_rows[i], nodes.index(x[k])
        raise AssertionError(f"node {k} is in no strip")

    def gate_x(k: int) -> float:
        return snap((x[k] + x[k + 1]) / 2)

    # route supplies: sources of every strip
    for k in SOURCES:
        p, n, j = node(k)
        node_metal(c, p, j, net_to=T.HEIGHT)
        if ground == "VSS":
            node_metal(c, n, j, net_to=0.0)
        else:
            node_metal(c, n, j, net_to=T.VGND_Y)
            via1(c, x[k], T.VGND_Y)

    # route crossings: each drain node's P and N columns joined by a Metal2 bar over the channel
    drops = {0: [t2], 2: [t1, t3], 5: [level_a], 8: [level_b], 9: [level_a], 12: [level_b]}
    for k in (0, 2, 4, 5, 8, 9, 12):
        p, n, j = node(k)
        under_t1 = x[2] < x[k] < x[8]
        out.crossing(p, n, j, n_via, n_to=n_via, drop=max(drops.get(k, [0.0])), above=t1 if under_t1 else None)
    p, n, j = node(14)
    out.pads["Q_P"] = node_metal(c, p, j)
    out.pads["Q_N"] = node_metal(c, n, j)

    # route gates: shared gates as one poly bar, split gates as two, each to a contact on its level
    def shared(k: int, level: float, at: float | None = None) -> Box:
        p, n, j = node(k)
        xg = gate_x(k)
        out.poly_bar(xg, n.span(j)[1], p.span(j)[0])
        xc = xg if at is None else at
        if at is not None:
            c.box("GatPoly", min(at, xg) - poly_pad / 2, level - poly_pad / 2, max(at, xg) + poly_pad / 2,
                  level + poly_pad / 2)
        return out.contact(xc, level)

    def split(k: int, p_level: float, n_level: float) -> None:
        out.split(*node(k), p_level, n_level)

    out.pads["CLK"] = shared(1, level_a)     # CLK
    shared(0, t3)                             # clkn into the second clock inverter
    out.pads["D"] = shared(3, level_a)       # D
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
    for k, levels in drops.items():
        for level in levels:
            via1(c, x[k], level, "x", "y")
    out.line(t1, x[2], gate_x(8))
    out.line(t2, x[0], gate_x(9))
    out.line(t3, gate_x(0), gate_x(9))
    out.line(level_a, x[5], gate_x(7))
    out.line(level_a, x[9], gate_x(11))
    out.line(level_b, gate_x(6), x[8])
    out.line(level_b, gate_x(10), x[13])
    return out
