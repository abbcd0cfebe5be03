from __future__ import annotations

import klayout.db as db
import pytest

from volga.errors import VolgaError
from volga.layout import template as T
from volga.layout.canvas import Canvas
from volga.layout.devices import chain, node_metal
from volga.layout.rules import rule, snap

NODES = [1.0, 1.51, 2.02]


def activ(c: Canvas) -> db.Region:
    return db.Region(c.cell.begin_shapes_rec(c.li("Activ"))).merged()


def step_x(c: Canvas, y: float) -> tuple[float, float]:
    """x extent of the Activ along a horizontal line at y (um)."""
    probe = db.Region(db.Box(0, round(y * 1000) - 1, 10_000, round(y * 1000) + 1))
    box = (activ(c) & probe).bbox()
    return box.left / 1000, box.right / 1000


@pytest.mark.parametrize("widths, step", [((0.42, 0.84), NODES[1] - 0.08), ((0.84, 0.42), NODES[1] + 0.08)])
def test_activ_steps_at_the_contact_edge_of_the_narrower_side(widths, step):
    c = Canvas("probe", 8)
    ch = chain(c, "sg13_lv_nmos", NODES, list(widths), 0.13, 0.4, top=False)
    x1, x2 = step_x(c, 0.4 + 0.6)                           # above the narrower device only
    assert (x1, x2) == pytest.approx((step, NODES[2] + 0.15) if widths[0] < widths[1] else (NODES[0] - 0.15, step))
    g_narrow = ch.gate(0 if widths[0] < widths[1] else 1)
    g_wide = ch.gate(1 if widths[0] < widths[1] else 0)
    near_narrow = min(abs(step - g_narrow[0]), abs(step - g_narrow[1]))
    near_wide = min(abs(step - g_wide[0]), abs(step - g_wide[1]))
    assert near_narrow >= rule("Gat.d") - 1e-9
    assert near_wide >= rule("Act.c") - 1e-9


def test_equal_widths_make_one_rectangle():
    c = Canvas("probe", 8)
    chain(c, "sg13_lv_pmos", NODES, [0.64, 0.64], 0.13, T.HEIGHT - 0.4, top=True)
    region = activ(c)
    assert region.count() == 1 and region[0].is_box()
    assert region.bbox().top == round((T.HEIGHT - 0.4) * 1000)


def test_contacts_stay_in_the_narrower_device():
    c = Canvas("probe", 8)
    ch = chain(c, "sg13_lv_nmos", NODES, [0.42, 0.84], 0.13, 0.4, top=False)
    m1 = node_metal(c, ch, 1)
    assert m1[3] <= snap(0.4 + 0.42 - rule("Cnt.c") + rule("M1.c1")) + 1e-9


def test_nodes_closer_than_the_contacted_pitch_are_refused():
    c = Canvas("probe", 8)
    with pytest.raises(VolgaError, match="closer than the contacted pitch"):
        chain(c, "sg13_lv_nmos", [1.0, 1.50], [0.42], 0.13, 0.4, top=False)


def test_thick_oxide_is_refused():
    c = Canvas("probe", 8)
    with pytest.raises(VolgaError, match="thin-oxide devices only"):
        chain(c, "sg13_hv_nmos", NODES, [0.42, 0.42], 0.45, 0.4, top=False)
