from __future__ import annotations

import sys
from pathlib import Path

from volga.errors import VolgaError
from volga.layout import dff
from volga.layout import template as T
from volga.layout.canvas import Canvas
from volga.layout.devices import chain
from volga.layout.route import track_x
from volga.layout.rules import rule, snap, snap_up
from volga.spicenet import Subckt

SITES = 21
# Metal2 tracks of the SLEEP and PARK landings, right of the switch column: the switch column's Metal2
# bars close the tracks over it, so the cell takes one more site to give each pin a track of its own
LANDINGS = {"SLEEP": 19, "PARK": 20}

# footer and Parker as drawn, drain, gate, source and body: VGND on the left node, VSS on the right
SWITCH = {"MF": ("sg13_lv_nmos", ["VGND", "SLEEP", "VSS", "VSS"]),
          "MPK": ("sg13_lv_pmos", ["VSS", "PARK", "VGND", "VDD"])}


def draw(net: Subckt) -> Canvas:
    for name, (model, nodes) in SWITCH.items():
        d = net.mos(name)
        if d.model != model or d.nodes != nodes or d.count("ng") != 1:
            raise VolgaError(f"{net.name}: {d.name} is drawn as one finger of {model} on "
                             f"{' '.join(nodes)}, not {d.count('ng')} of {d.model} on {' '.join(d.nodes)}")
    mf, mpk = net.mos("MF"), net.mos("MPK")

    # place columns and route the core, NMOS sources on VGND
    core = dff.core(net, SITES, ground="VGND")
    c = core.canvas
    if {mf.um("l"), mpk.um("l")} != {core.length}:
        raise VolgaError(f"{net.name}: the switch column is drawn at the core's length {core.length} um")

    # place switch columns
    # the VGND node's bar and column keep M2.b and M1.b from the Via1 pads of the Q landing
    q_track = track_x(dff.TRACKS["Q"])
    q_land = core.landing(dff.TRACKS["Q"], dff.LANDING_LINE)
    vgnd_x = snap_up(max(core.x[-1] + core.pitch,
                         q_track + 2 * dff.M2_SIDE + rule("M2.b"),
                         q_land[2] + rule("M1.b") + rule("Cnt.a") / 2))
    nodes = [vgnd_x, snap(vgnd_x + core.pitch)]
    n_top = snap(core.n_edge + mf.um("w"))
    if n_top > T.N_TOP_LV:
        raise VolgaError(f"{net.name}: footer MF W {mf.um('w')} um reaches {n_top} above the N+ band's "
                         f"top {T.N_TOP_LV}; the widest that fits is {snap(T.N_TOP_LV - core.n_edge)} um")
    p = chain(c, "sg13_lv_pmos", nodes, [mpk.um("w")], core.length, core.p_edge, top=True)
    n = chain(c, "sg13_lv_nmos", nodes, [mf.um("w")], core.length, core.n_edge, top=False)
    edge = max(T.N_EDGE, T.P_EDGE) + rule("Cnt.a") / 2 + rule("Cnt.c")
    if nodes[-1] + edge > c.width:
        raise VolgaError(f"{net.name}: the switch column reaches {nodes[-1] + edge}, past {c.width}")

    # route VGND node: footer drain by a Via1, Parker source by a Metal2 bar, onto the strip
    core.crossing(p, n, 0, T.VGND_Y, n_to=T.VGND_Y)
    # route VSS node: footer source to the rail, Parker drain by a Metal2 bar over the channel
    core.crossing(p, n, 1, core.n_via, n_to=0.0)

    # route gates: PARK on T1, SLEEP on T3, the lowest level that keeps Cnt.e from the footer
    park, sleep = core.split(p, n, 0, core.t1, core.t3)

    # pins
    core.pins()
    for name, pad in (("SLEEP", sleep), ("PARK", park)):
        land = core.landing(LANDINGS[name], round((pad[1] + pad[3]) / 2 / T.M1_PITCH))
        if land[2] + rule("M1.b") / 2 > c.width:
            raise VolgaError(f"{net.name}: the {name} landing at {land[2]} comes within M1.b / 2 of the edge")
        c.pin(name, "Metal1", pad[0], min(pad[1], land[1]), land[2], max(pad[3], land[3]))
    c.pin("VGND", "Metal2", 0, T.VGND_LO, c.width, T.VGND_HI, use="GROUND", direction="INOUT", abutment=True)
    c.rails()

    # boundary
    c.boundary()
    return c


if __name__ == "__main__":
    sys.exit(__import__("volga.cli", fromlist=["main"]).main(["build", Path(__file__).parent.name]))
