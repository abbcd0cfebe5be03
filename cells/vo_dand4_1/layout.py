from __future__ import annotations

import sys
from pathlib import Path

from volga.errors import VolgaError
from volga.layout import template as T
from volga.layout.canvas import Canvas
from volga.layout.devices import node_metal, poly_contact, strip
from volga.layout.route import track_x, via1
from volga.layout.rules import rule, snap, snap_up
from volga.spicenet import Subckt

SITES = 8
STACK = ("MNA", "MNB", "MNC", "MND", "MNF")      # in series from X to VGND, left to right
PULL_UP = ("MPO", "MK", "MPC")                   # the P strip's gates between Y, VDD, X and VDD
MK, MPC = PULL_UP.index("MK"), PULL_UP.index("MPC")
# each device as drawn: model, its two diffusion nets and its gate
DEVICES = {"MPC": ("sg13_lv_pmos", {"X", "VDD"}, "CLK"), "MK": ("sg13_lv_pmos", {"X", "VDD"}, "Y"),
           "MPO": ("sg13_lv_pmos", {"Y", "VDD"}, "X"), "MNO": ("sg13_lv_nmos", {"Y", "VSS"}, "X")}
# Metal2 tracks of the landings and of the bar that joins the X node
TRACKS = {"Y": 1, "D": 2, "A": 4, "B": 5, "C": 6, "CLK": 7}
X_TRACK = 3
VIA_PAD = snap(rule("V1.a") / 2 + rule("V1.c1"))
VIA_SIDE = snap(rule("V1.a") / 2 + rule("V1.c"))
M2_SIDE = snap(rule("V1.a") / 2 + rule("M2.c"))


def _check(net: Subckt) -> list[str]:
    """The stack's gate nets from X down; refuses a schematic that is not the drawn circuit."""
    drawn = set(STACK) | set(DEVICES)
    extra = sorted(name for name in net.devices if name not in drawn and name[1:] not in drawn)
    if extra:
        raise VolgaError(f"{net.name}: the layout draws {' '.join(sorted(drawn))}; the schematic also has "
                         f"{' '.join(extra)}")
    for name, (model, ends, gate) in DEVICES.items():
        d = net.mos(name)
        if d.model != model or {d.nodes[0], d.nodes[2]} != ends or d.nodes[1] != gate or d.count("ng") != 1:
            raise VolgaError(f"{net.name}: {name} is drawn as one finger of {model} from "
                             f"{' to '.join(sorted(ends))} with gate {gate}")
    gates, node = [], "X"
    for name in STACK:
        d = net.mos(name)
        if d.model != "sg13_lv_nmos" or node not in (d.nodes[0], d.nodes[2]) or d.count("ng") != 1:
            raise VolgaError(f"{net.name}: {name} is drawn as one finger of sg13_lv_nmos in series from {node}")
        node = d.nodes[2] if d.nodes[0] == node else d.nodes[0]
        gates.append(d.nodes[1])
    if node != "VGND" or gates[-1] != "CLK":
        raise VolgaError(f"{net.name}: the stack is drawn from X to VGND with the foot on CLK, not to {node} "
                         f"with the foot on {gates[-1]}")
    inner = {net.mos(name).nodes[2] for name in STACK[:-1]} | {net.mos(name).nodes[0] for name in STACK[1:]}
    used = {t for name in DEVICES for t in net.mos(name).nodes}
    if inner & used:
        raise VolgaError(f"{net.name}: the stack's inner nodes are drawn without contacts, but "
                         f"{' '.join(sorted(inner & used))} reach other devices")
    return gates


def _contact(c: Canvas, xc: float, yc: float) -> tuple[float, float, float, float]:
    """A poly contact with Metal1 over it, its M1.c1 caps along x; returns the Metal1."""
    cnt, cap = rule("Cnt.a"), rule("M1.c1")
    poly_contact(c, xc, yc)
    pad = (snap(xc - cnt / 2 - cap), snap(yc - cnt / 2), snap(xc + cnt / 2 + cap), snap(yc + cnt / 2))
    c.box("Metal1", *pad)
    return pad


def draw(net: Subckt) -> Canvas:
    gate_nets = _check(net)
    c = Canvas(net.name, SITES)
    cnt, cap, m1b = rule("Cnt.a"), rule("M1.c1"), rule("M1.b")
    poly_pad = snap(cnt / 2 + rule("Cnt.d"))
    n_edge = snap(T.RAIL_CLEAR + cap - rule("Cnt.c"))
    p_edge = snap(T.HEIGHT - n_edge)
    half = snap(cnt / 2 + rule("Cnt.c"))

    # place columns
    first = snap(max(T.N_EDGE, T.P_EDGE) + half)
    pull = strip(c, "sg13_lv_pmos", first, [net.mos(d).um("w") for d in PULL_UP],
                 [net.mos(d).um("l") for d in PULL_UP], [True] * (len(PULL_UP) + 1), p_edge, top=True)
    inv = strip(c, "sg13_lv_nmos", first, [net.mos("MNO").um("w")], [net.mos("MNO").um("l")], [True, True],
                n_edge, top=False)
    stack = strip(c, "sg13_lv_nmos", snap(inv.nodes[-1] + 2 * half + rule("Act.b")),
                  [net.mos(d).um("w") for d in STACK], [net.mos(d).um("l") for d in STACK],
                  [True] + [False] * (len(STACK) - 1) + [True], n_edge, top=False)
    c.vdd_well()
    if stack.nodes[-1] + half + T.N_EDGE > c.width:
        raise VolgaError(f"{net.name}: the stack reaches {stack.nodes[-1] + half}, past {c.width - T.N_EDGE}")
    if max(stack.span(i)[1] for i in range(len(STACK))) > T.N_TOP_LV or inv.span(0)[1] > T.N_TOP_LV:
        raise VolgaError(f"{net.name}: an NMOS reaches above the N+ band's top {T.N_TOP_LV}")
    if min(pull.span(i)[0] for i in range(len(PULL_UP))) < T.P_BOT_LV:
        raise VolgaError(f"{net.name}: a PMOS reaches below the P+ band's bottom {T.P_BOT_LV}; the widest "
                         f"that fits is {snap(p_edge - T.P_BOT_LV)} um")
    if inv.gate(0) != pull.gate(0):
        raise VolgaError(f"{net.name}: MNO and MPO are drawn as one poly column, at one length")

    # channel levels
    # the stack's gate contacts climb a level for each gate from the foot to A, and MPC's shares A's
    # level. MK's lies one lower, so that the Y strap passes under the contacts of MPO's source.
    bar = snap(rule("V1.a") + 2 * rule("V1.c"))
    shortest = snap_up(rule("M1.d") / bar)
    step = snap(2 * poly_pad + rule("Gat.b"))
    x_bar = track_x(X_TRACK)
    y_low = snap(max(T.VGND_HI + rule("M2.b") + VIA_PAD, inv.span(0)[1] + rule("Cnt.e") + cnt / 2))
    low = snap_up(max(max(stack.span(i)[1] for i in range(len(STACK))) + rule("Cnt.e") + cnt / 2,
                      T.VGND_Y + VIA_PAD + m1b + bar / 2, y_low + VIA_PAD + m1b + bar / 2 - step))
    levels = [snap(low + i * step) for i in range(len(STACK))]
    p_levels = {"MPC": levels[-1], "MK": levels[-2]}
    for name, level in p_levels.items():
        bottom = pull.span(PULL_UP.index(name))[0]
        if level + cnt / 2 + rule("Cnt.e") > bottom + 1e-9:
            raise VolgaError(f"{net.name}: the gate contact of {name} at y = {level} breaks Cnt.e from its "
                             f"Activ at {bottom}; the stack and {name} are too wide for the channel")
    if levels[-1] + poly_pad + rule("Gat.b") > pull.span(MK)[0] - rule("Gat.c") + 1e-9:
        raise VolgaError(f"{net.name}: MK's gate comes within Gat.b of A's contact; the stack and MK are too "
                         f"wide for the channel")
    y_strap = (snap(p_levels["MK"] - bar / 2), snap(p_levels["MK"] + bar / 2))

    # route supplies
    node_metal(c, inv, 1, hi=snap(y_low - cnt / 2 - cap - m1b), net_to=0.0)
    foot = node_metal(c, stack, len(STACK), hi=snap(levels[0] - bar / 2 - m1b), net_to=T.VGND_Y)
    xf = snap((foot[0] + foot[2]) / 2)
    via1(c, xf, T.VGND_Y)
    c.box("Metal1", xf - VIA_SIDE, snap(T.VGND_Y + VIA_PAD - shortest), xf + VIA_SIDE, T.VGND_Y + VIA_PAD)
    node_metal(c, pull, 1, lo=snap(y_strap[1] + m1b), net_to=T.HEIGHT)
    node_metal(c, pull, 3, net_to=T.HEIGHT)

    # route X on a Metal2 bar
    drain = node_metal(c, stack, 0)
    if drain[3] < y_low:
        c.box("Metal1", drain[0], drain[3], drain[2], y_low)
    via1(c, x_bar, y_low, "y", "y")
    y_col = node_metal(c, inv, 0)
    g1, g2 = inv.gate(0)
    c.box("GatPoly", g1, inv.span(0)[1], g2, pull.span(0)[0])
    inv_x = snap(max((g1 + g2) / 2, y_col[2] + m1b + cnt / 2))
    poly_contact(c, inv_x, y_low)
    c.box("Metal1", inv_x - cnt / 2, y_low - cnt / 2 - cap, inv_x + cnt / 2, y_low + cnt / 2 + cap)
    c.box("Metal1", inv_x - cnt / 2, y_low - cnt / 2, x_bar, y_low + cnt / 2)
    p_drain = node_metal(c, pull, 2)
    y_high = snap((p_drain[1] + p_drain[3]) / 2)
    via1(c, x_bar, y_high, "x", "y")
    c.box("Metal1", x_bar, y_high - VIA_SIDE, p_drain[2], y_high + VIA_SIDE)
    c.box("Metal2", x_bar - M2_SIDE, y_low, x_bar + M2_SIDE, y_high)

    # route Y and the keeper gate
    # MK's gate comes down as a thin line at its left edge, clear of A's contact, to its own contact
    y_top = node_metal(c, pull, 0)
    c.box("Metal1", y_col[0], y_col[1], y_col[2], y_top[3])
    k1 = pull.gate(MK)[0]
    neck = snap(k1 + rule("Gat.a"))
    c.box("GatPoly", k1, p_levels["MK"], neck, pull.span(MK)[0])
    keeper = _contact(c, snap(k1 + poly_pad), p_levels["MK"])
    if snap(k1 + 2 * poly_pad) + rule("Gat.b") > stack.gate(0)[0] + 1e-9:
        raise VolgaError(f"{net.name}: MK's gate contact comes within Gat.b of A's gate")

    # route stack gates
    pads, bars = {}, {}
    for i, name in enumerate(gate_nets):
        g1, g2 = stack.gate(i)
        level = levels[len(STACK) - 1 - i]
        if i == 0:
            xc = snap_up(max(g2 - poly_pad, neck + rule("Gat.b") + poly_pad))
        else:
            xc = snap_up(max((g1 + g2) / 2, stack.gate(i - 1)[1] + rule("Gat.b") + poly_pad))
        c.box("GatPoly", g1, stack.span(i)[1], g2, level)
        pads[name] = pad = _contact(c, xc, level)
        xt = track_x(TRACKS[name])
        x1, x2 = min(pad[0], snap(xt - VIA_PAD)), max(pad[2], snap(xt + VIA_PAD))
        bars[name] = (x1, snap(level - bar / 2), max(x2, snap(x1 + shortest)), snap(level + bar / 2))

    # route precharge gate to CLK
    m1, m2 = pull.gate(MPC)
    level = p_levels["MPC"]
    a_poly = snap(pads["A"][2] - cap + rule("Cnt.d"))
    if m1 < a_poly + rule("Gat.b") - 1e-9:
        raise VolgaError(f"{net.name}: MPC's gate at x = {m1} comes within Gat.b of A's contact; MK is too short")
    xc = snap_up(max((m1 + m2) / 2, a_poly + rule("Gat.b") + poly_pad, bars["A"][2] + m1b + cnt / 2 + cap))
    c.box("GatPoly", m1, snap(level - poly_pad), m2, pull.span(MPC)[0])
    c.box("GatPoly", m1, snap(level - poly_pad), xc, snap(level + poly_pad))
    precharge = _contact(c, xc, level)
    clk_x = track_x(TRACKS["CLK"])
    c.box("Metal1", precharge[0], precharge[1], clk_x + VIA_SIDE, precharge[3])
    c.box("Metal1", clk_x - VIA_SIDE, bars["CLK"][1], clk_x + VIA_SIDE, precharge[3])

    # pins
    for name in gate_nets:
        c.pin(name, "Metal1", *bars[name])
    c.pin("Y", "Metal1", y_col[0], y_col[1], y_col[2], y_top[3], direction="OUTPUT")
    y_track = track_x(TRACKS["Y"])
    c.pin("Y", "Metal1", min(y_col[0], snap(y_track - VIA_PAD)), y_strap[0], max(keeper[2], snap(y_track + VIA_PAD)),
          y_strap[1], direction="OUTPUT")
    c.pin("VGND", "Metal2", 0, T.VGND_LO, c.width, T.VGND_HI, use="GROUND", direction="INOUT", abutment=True)
    c.rails()

    # boundary
    c.boundary()
    return c


if __name__ == "__main__":
    sys.exit(__import__("volga.cli", fromlist=["main"]).main(["build", Path(__file__).parent.name]))
