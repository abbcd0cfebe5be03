from __future__ import annotations

import os
import sys
from dataclasses import dataclass, field
from functools import lru_cache

import klayout.db as db

from ..errors import VolgaError
from ..kit import klayout_python
from . import template as T
from .canvas import Canvas
from .rules import DBU_UM, rule, snap

# only mask layers are kept from a PCell: each cell draws its own Metal1, and drops contacts near a rail
KEEP = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing",
        "ThickGateOx.drawing")
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


@lru_cache(maxsize=None)
def _library() -> db.Library:
    base = klayout_python()
    for extra in (base, base / "pycell4klayout-api" / "source" / "python"):
        if str(extra) not in sys.path:
            sys.path.append(str(extra))
    os.environ.setdefault("KLAYOUT_PATH", str(base.parent))
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    except Exception as err:  # the kit's module: any failure to load is a missing tool
        raise VolgaError(f"the kit's PCell library did not load: {err}") from None
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise VolgaError("the kit's PCell library SG13_dev is not registered")
    return lib


@dataclass
class Mos:
    model: str
    w: float            # total width, um
    l: float
    ng: int
    x: float
    y: float
    columns: list[tuple[float, float]] = field(default_factory=list)   # Metal1 x ranges of contact columns
    gates: list[tuple[float, float]] = field(default_factory=list)     # GatPoly x ranges
    contacts: list[list[db.Box]] = field(default_factory=list)         # per column, in dbu
    poly_lo: float = 0.0
    poly_hi: float = 0.0

    @property
    def finger_w(self) -> float:
        return snap(self.w / self.ng)

    @property
    def top(self) -> float:
        return snap(self.y + self.finger_w)


def place_mos(canvas: Canvas, model: str, w: float, l: float, ng: int, x: float, y: float) -> Mos:
    """Flatten one SG13_dev MOS PCell (w is the total width) with its Activ's lower-left at (x, y)."""
    if model not in PCELLS:
        raise VolgaError(f"{canvas.name}: no PCell for device {model}")
    lib = _library()
    params = {"model": model, "w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng), "m": "1"}
    layout = canvas.layout
    pcell_id = lib.layout().pcell_id(PCELLS[model])
    if pcell_id is None:
        raise VolgaError(f"PCell {PCELLS[model]} missing from SG13_dev")
    var = layout.add_pcell_variant(lib, pcell_id, params)
    sub = layout.cell(var)
    dx, dy = round(x / DBU_UM), round(y / DBU_UM)
    mos = Mos(model, w, l, ng, x, y)
    act = layout.find_layer(1, 0)
    cont = layout.find_layer(*_ln("Cont.drawing"))
    poly = layout.find_layer(*_ln("GatPoly.drawing"))
    shift = db.Trans(dx, dy)
    for name in KEEP:
        src = layout.find_layer(*_ln(name))
        if src is None:
            continue
        region = db.Region(sub.begin_shapes_rec(src)).merged().transformed(shift)
        if name == "Cont.drawing":
            continue
        if name == "pSD.drawing":   # the PCell's implant stays within the cell's pSD band (past no edge)
            region &= db.Region(db.Box(-10**7, 0, 10**7, round(T.NWELL_TOP / DBU_UM)))
        canvas.cell.shapes(canvas.li(name)).insert(region)
    # Contacts, grouped by column; gates from GatPoly.
    conts = sorted((b.transformed(shift) for b in _boxes(sub, cont)), key=lambda b: (b.left, b.bottom))
    cols: dict[int, list[db.Box]] = {}
    for b in conts:
        cols.setdefault(b.left, []).append(b)
    for left in sorted(cols):
        mos.contacts.append(sorted(cols[left], key=lambda b: b.bottom))
        right = cols[left][0].right
        mos.columns.append((snap(left * DBU_UM), snap(right * DBU_UM)))
    polys = db.Region(sub.begin_shapes_rec(poly)).merged().transformed(shift)
    for p in sorted(polys.each(), key=lambda p: p.bbox().left):
        bb = p.bbox()
        mos.gates.append((snap(bb.left * DBU_UM), snap(bb.right * DBU_UM)))
        mos.poly_lo, mos.poly_hi = snap(bb.bottom * DBU_UM), snap(bb.top * DBU_UM)
    if len(mos.columns) != ng + 1 or len(mos.gates) != ng:
        raise VolgaError(f"{canvas.name}: PCell {model} ng={ng} gave {len(mos.columns)} contact columns "
                         f"and {len(mos.gates)} gates")
    if act is None:
        raise VolgaError(f"{canvas.name}: PCell {model} drew no Activ")
    return mos


def _ln(name: str) -> tuple[int, int]:
    from .rules import layer
    return layer(name)


def _boxes(cell: db.Cell, layer_index: int | None) -> list[db.Box]:
    if layer_index is None:
        return []
    return [p.bbox() for p in db.Region(cell.begin_shapes_rec(layer_index)).each()]


def column_metal(canvas: Canvas, mos: Mos, col: int, lo: float | None = None, hi: float | None = None,
                 net_to: float | None = None) -> tuple[float, float, float, float]:
    """Draw the contacts of one column that lie within [lo, hi] (um) and Metal1 over them.

    Metal1 covers the kept contacts with the M1.c1 end cap; with net_to, it runs on to that y (a rail).
    Returns the Metal1 box drawn.
    """
    c1 = rule("M1.c1")
    kept = [b for b in mos.contacts[col]
            if (lo is None or b.bottom * DBU_UM - c1 >= lo - 1e-9) and (hi is None or b.top * DBU_UM + c1 <= hi + 1e-9)]
    if not kept:
        raise VolgaError(f"{canvas.name}: no contact of {mos.model} column {col} fits between {lo} and {hi}")
    for b in kept:
        canvas.cell.shapes(canvas.li("Cont.drawing")).insert(b)
    x1, x2 = mos.columns[col]
    y1 = snap(kept[0].bottom * DBU_UM - c1)
    y2 = snap(kept[-1].top * DBU_UM + c1)
    if net_to is not None:
        y1, y2 = min(y1, net_to), max(y2, net_to)
    canvas.box("Metal1", x1, y1, x2, y2)
    return (x1, y1, x2, y2)


def poly_contact(canvas: Canvas, xc: float, yc: float) -> tuple[float, float, float, float]:
    """A Cont on GatPoly at (xc, yc) with GatPoly around it (Cnt.d); returns the Cont box."""
    a = rule("Cnt.a")
    d = rule("Cnt.d")
    h = a / 2
    canvas.box("Cont.drawing", xc - h, yc - h, xc + h, yc + h)
    canvas.box("GatPoly", xc - h - d, yc - h - d, xc + h + d, yc + h + d)
    return (snap(xc - h), snap(yc - h), snap(xc + h), snap(yc + h))


def tie(canvas: Canvas, kind: str, x1: float, y1: float, x2: float, y2: float) -> list[tuple[float, float, float, float]]:
    """A well tie as Activ with a row of contacts: kind 'ntap' (N+ in NWell) or 'ptap' (P+, with pSD).

    Contacts are Cnt.a squares at Cnt.b spacing, centred, with Cnt.c Activ enclosure. Returns the contacts.
    """
    a, b, c = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
    canvas.box("Activ", x1, y1, x2, y2)
    if kind == "ptap":
        e = rule("pSD.c1")
        canvas.box("pSD", x1 - e, y1 - e, x2 + e, y2 + e)
    elif kind != "ntap":
        raise VolgaError(f"unknown tie kind {kind}")
    conts = []
    nx = int((x2 - x1 - 2 * c + b) // (a + b) + 1e-9)
    ny = int((y2 - y1 - 2 * c + b) // (a + b) + 1e-9)
    if nx < 1 or ny < 1:
        raise VolgaError(f"{canvas.name}: tie {x1} {y1} {x2} {y2} holds no contact")
    x0 = snap(x1 + (x2 - x1 - (nx * a + (nx - 1) * b)) / 2)
    y0 = snap(y1 + (y2 - y1 - (ny * a + (ny - 1) * b)) / 2)
    for i in range(nx):
        for j in range(ny):
            cx, cy = snap(x0 + i * (a + b)), snap(y0 + j * (a + b))
            canvas.box("Cont.drawing", cx, cy, cx + a, cy + a)
            conts.append((cx, cy, snap(cx + a), snap(cy + a)))
    return conts


@dataclass
class Chain:
    """Devices in one diffusion strip, gate k between nodes k and k + 1 (x centres).

    With top set, the Activ of every device hangs from edge (a PMOS row under the VDD rail);
    otherwise it stands on edge. Where two widths meet, the Activ steps at the near edge of the
    node's contacts: the wider gate keeps Act.c of drain or source, the narrower one Gat.d.
    """
    model: str
    nodes: list[float]
    widths: list[float]
    l: float
    edge: float
    top: bool

    def span(self, k: int) -> tuple[float, float]:
        w = self.widths[k]
        return (snap(self.edge - w), self.edge) if self.top else (self.edge, snap(self.edge + w))

    def gate(self, k: int) -> tuple[float, float]:
        mid = (self.nodes[k] + self.nodes[k + 1]) / 2
        return snap(mid - self.l / 2), snap(mid + self.l / 2)

    def node_span(self, k: int) -> tuple[float, float]:
        near = [self.span(i) for i in (k - 1, k) if 0 <= i < len(self.widths)]
        return max(s[0] for s in near), min(s[1] for s in near)


THIN = ("sg13_lv_nmos", "sg13_lv_pmos")


def chain(canvas: Canvas, model: str, nodes: list[float], widths: list[float], l: float, edge: float,
          top: bool) -> Chain:
    """Draw the Activ and the gates (GatPoly over the Activ with Gat.c end caps) of one strip."""
    if model not in THIN:
        raise VolgaError(f"{canvas.name}: a diffusion chain is drawn for thin-oxide devices only, not {model}")
    if len(nodes) != len(widths) + 1:
        raise VolgaError(f"{canvas.name}: {len(widths)} devices need {len(widths) + 1} nodes, not {len(nodes)}")
    c = Chain(model, nodes, widths, l, snap(edge), top)
    half = snap(rule("Cnt.a") / 2 + rule("Cnt.c"))
    pitch = snap(l + 2 * rule("Cnt.f") + rule("Cnt.a"))
    steps = [nodes[0] - half]
    for k in range(1, len(widths)):
        left, right = widths[k - 1], widths[k]
        shift = 0.0 if left == right else rule("Cnt.a") / 2 * (1 if left > right else -1)
        steps.append(snap(nodes[k] + shift))
    steps.append(nodes[-1] + half)
    for k in range(len(widths)):
        if snap(nodes[k + 1] - nodes[k]) < pitch:
            raise VolgaError(f"{canvas.name}: nodes {nodes[k]} and {nodes[k + 1]} are closer than the "
                             f"contacted pitch {pitch}")
        y1, y2 = c.span(k)
        canvas.box("Activ", steps[k], y1, steps[k + 1], y2)
        g1, g2 = c.gate(k)
        canvas.box("GatPoly", g1, y1 - rule("Gat.c"), g2, y2 + rule("Gat.c"))
    return c


def node_metal(canvas: Canvas, ch: Chain, k: int, lo: float | None = None, hi: float | None = None,
               net_to: float | None = None) -> tuple[float, float, float, float]:
    """Contacts of node k, spread evenly over the Activ that both its devices share and within
    [lo, hi] with their M1.c1 end caps, and Metal1 over them (on to net_to, a rail, if given).
    Returns the Metal1 box."""
    a, b, enc, cap = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c"), rule("M1.c1")
    y1, y2 = ch.node_span(k)
    y1, y2 = snap(y1 + enc), snap(y2 - enc)
    if lo is not None:
        y1 = max(y1, snap(lo + cap))
    if hi is not None:
        y2 = min(y2, snap(hi - cap))
    n = int((y2 - y1 + b) / (a + b) + 1e-9)
    if n < 1:
        raise VolgaError(f"{canvas.name}: no contact fits node {k} of the {ch.model} chain between {y1} and {y2}")
    y0 = snap(y1 + (y2 - y1 - (n * a + (n - 1) * b)) / 2)
    x = ch.nodes[k]
    for i in range(n):
        cy = snap(y0 + i * (a + b))
        canvas.box("Cont.drawing", x - a / 2, cy, x + a / 2, cy + a)
    m1 = [snap(x - a / 2), snap(y0 - cap), snap(x + a / 2), snap(y0 + n * a + (n - 1) * b + cap)]
    if net_to is not None:
        m1[1], m1[3] = min(m1[1], net_to), max(m1[3], net_to)
    canvas.box("Metal1", *m1)
    return tuple(m1)


@dataclass
class Strip(Chain):
    """A chain whose devices may differ in length (l is the longest), with contacts only at the
    nodes marked contacted. Two gates with an uncontacted node between them stand Gat.b apart, or,
    where their widths differ, Act.c and Gat.d from the step in the Activ, which is then the node.
    Where the narrower device of a contacted node cannot hold a contact, the node takes its contacts
    in the wider device's band and the Activ widens round them, as in the kit's PCells."""
    lengths: list[float] = field(default_factory=list)
    gates: list[tuple[float, float]] = field(default_factory=list)
    contacted: list[bool] = field(default_factory=list)

    def gate(self, k: int) -> tuple[float, float]:
        return self.gates[k]

    def node_span(self, k: int) -> tuple[float, float]:
        lo, hi = super().node_span(k)
        if hi - lo >= rule("Cnt.a") + 2 * rule("Cnt.c") - 1e-9:
            return lo, hi
        near = [self.span(i) for i in (k - 1, k) if 0 <= i < len(self.widths)]
        return max(near, key=lambda s: s[1] - s[0])


def strip(canvas: Canvas, model: str, first: float, widths: list[float], lengths: list[float],
          contacted: list[bool], edge: float, top: bool) -> Strip:
    """Draw the Activ and the gates of one strip of devices in series, node 0 centred on x = first.
    Nodes are placed from the left at the closest that the rules allow; returns the strip."""
    n = len(widths)
    if model not in THIN:
        raise VolgaError(f"{canvas.name}: a diffusion strip is drawn for thin-oxide devices only, not {model}")
    if len(lengths) != n or len(contacted) != n + 1 or not (contacted[0] and contacted[-1]):
        raise VolgaError(f"{canvas.name}: {n} devices need {n} lengths and {n + 1} nodes with both ends "
                         f"contacted, not {len(lengths)} and {contacted}")
    cnt, enc = rule("Cnt.a"), rule("Cnt.c")
    fits = cnt + 2 * enc
    half = snap(cnt / 2 + enc)

    def clearance(k: int, i: int) -> float:
        # from the centre of contacted node k to the edge of gate i
        near = [widths[j] for j in (k - 1, k) if 0 <= j < n]
        if max(near) < fits - 1e-9:
            raise VolgaError(f"{canvas.name}: node {k} of the {model} strip holds no contact "
                             f"(widths {near} um)")
        out = cnt / 2 + rule("Cnt.f")
        if min(near) < fits - 1e-9 and widths[i] < max(near):
            out = max(out, half + rule("Gat.d"))
        return out

    def inner(left: float, right: float) -> tuple[float, float]:
        # from the gate on the left to an uncontacted node, and from the node to the gate on the right
        if left == right:
            return rule("Gat.b") / 2, rule("Gat.b") / 2
        return (rule("Act.c"), rule("Gat.d")) if left > right else (rule("Gat.d"), rule("Act.c"))

    nodes, gates = [snap(first)], []
    for i in range(n):
        if contacted[i]:
            g1 = snap(nodes[i] + clearance(i, i))
        else:
            g1 = snap(nodes[i] + inner(widths[i - 1], widths[i])[1])
        g2 = snap(g1 + lengths[i])
        gates.append((g1, g2))
        nodes.append(snap(g2 + (clearance(i + 1, i) if contacted[i + 1] else inner(widths[i], widths[i + 1])[0])))
    s = Strip(model, nodes, widths, max(lengths), snap(edge), top, lengths, gates, contacted)

    # each device from node to node, past a contacted inner node by half a contact so that the wider
    # keeps Act.c; each contacted node a contact's width of Activ with Cnt.c round it
    for i in range(n):
        y1, y2 = s.span(i)
        x1 = nodes[i] - (cnt / 2 if 0 < i and contacted[i] else 0.0)
        x2 = nodes[i + 1] + (cnt / 2 if i + 1 < n and contacted[i + 1] else 0.0)
        canvas.box("Activ", x1, y1, x2, y2)
        canvas.box("GatPoly", gates[i][0], y1 - rule("Gat.c"), gates[i][1], y2 + rule("Gat.c"))
    for k in range(n + 1):
        if contacted[k]:
            y1, y2 = s.node_span(k)
            canvas.box("Activ", nodes[k] - half, y1, nodes[k] + half, y2)
    return s
