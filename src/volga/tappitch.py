from __future__ import annotations

import heapq
import itertools
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from .errors import VolgaError

TOL_UM = 1e-4          # resolution of the largest distance (0.1 nm, a fiftieth of the 5 nm grid)
BUDGET = 2_000_000     # distance-field evaluations per search before it gives up (a failure)
RULE_SOURCE = '"SG13G2 Layout Rules", section 7.2.2'
TAP = "vo_tap"

P_IN_NWELL = "P+ Activ in NWell"
N_IN_PWELL = "N+ Activ in PWell"
RULE_OF = {P_IN_NWELL: "LU.a", N_IN_PWELL: "LU.b"}
TIE_OF = {P_IN_NWELL: "NWell tie", N_IN_PWELL: "substrate tie"}


# boxes in um, cell frame (N, origin at the prBoundary's lower left)

@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self) -> None:
        vals = (self.x1, self.y1, self.x2, self.y2)
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in vals):
            raise VolgaError(f"box {vals}: not four finite numbers")
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise VolgaError(f"box {vals}: corners out of order (x1 <= x2 and y1 <= y2)")

    def __str__(self) -> str:
        return f"({self.x1:.3f} {self.y1:.3f} {self.x2:.3f} {self.y2:.3f})"


@dataclass(frozen=True)
class Island:
    """P+ Activ in an NWell island of a cell, and the island's own NWell ties (both in the cell frame)."""
    pdiff: tuple[Box, ...]
    ties: tuple[Box, ...]


@dataclass(frozen=True)
class RowCell:
    name: str
    width: float
    pdiff: tuple[Box, ...] = ()       # P+ Activ in the row's VDD NWell
    ndiff: tuple[Box, ...] = ()       # N+ Activ in PWell (the substrate)
    islands: tuple[Island, ...] = ()


@dataclass(frozen=True)
class Tap:
    name: str
    width: float
    ntap: tuple[Box, ...]             # NWell ties: Activ without pSD inside the row's NWell
    ptap: tuple[Box, ...]             # substrate ties: Activ with pSD outside NWell


@dataclass(frozen=True)
class Library:
    tap: Tap
    cells: tuple[RowCell, ...]        # every row cell, the tap's own diffusion (if any) among them
    height: float
    site: float

    def __post_init__(self) -> None:
        if self.height <= 0 or self.site <= 0:
            raise VolgaError(f"row height {self.height} and site width {self.site} must be positive")
        if not self.tap.ntap or not self.tap.ptap:
            raise VolgaError(f"tap cell {self.tap.name} needs both an NWell tie and a substrate tie")
        if self.tap.width <= 0:
            raise VolgaError(f"tap cell {self.tap.name} has no width")
        if not any(c.pdiff or c.ndiff for c in self.cells):
            raise VolgaError("no row cell has P+ Activ in NWell or N+ Activ in PWell: nothing to judge")


@dataclass(frozen=True)
class Limits:
    """Largest distance (um) from P+ Activ in NWell to an NWell tie (LU.a), N+ Activ in PWell to a substrate tie (LU.b)."""
    lu_a: float
    lu_b: float

    def of(self, kind: str) -> float:
        return self.lu_a if kind == P_IN_NWELL else self.lu_b


def kit_limits() -> Limits:
    """LU.a and LU.b from the kit's rule table (the specification's limits)."""
    from .layout.rules import rule
    return Limits(rule("LU.a"), rule("LU.b"))


# results

@dataclass(frozen=True)
class Point:
    """The farthest diffusion point of one scene and kind, or of one NWell island."""
    kind: str
    cell: str
    box: Box
    scene: str
    row: str              # 'R0' or 'MX' (or 'island')
    x: float              # um along the row, from the scene's origin (an own-row tap's left edge)
    y: float              # um, in the cell's own frame
    distance: float       # to the nearest tie of its own well (a point that attains it)
    upper: float          # certified bound: no point of the scene is farther than this
    tie: str
    limit: float

    @property
    def rule(self) -> str:
        return RULE_OF[self.kind]

    @property
    def out(self) -> bool:
        return self.upper > self.limit

    def describe(self) -> str:
        where = ("in its NWell island" if self.row == "island"
                 else f"in an {self.row} row, {self.scene}, x = {self.x:.3f} um")
        verdict = "beyond" if self.out else "within"
        return (f"{self.cell} {self.kind} {self.box}, point {where}, y = {self.y:.3f} um: "
                f"{self.distance:.3f} um from the nearest {TIE_OF[self.kind]} ({self.tie}), "
                f"{verdict} {self.rule} {self.limit:.2f} um")


@dataclass(frozen=True)
class Reach:
    d: float
    points: tuple[Point, ...]         # the worst point of each scene and kind, and of each island

    @property
    def ok(self) -> bool:
        return not any(p.out for p in self.points)

    @property
    def out(self) -> tuple[Point, ...]:
        return tuple(p for p in self.points if p.out)

    @property
    def worst(self) -> Point:
        """The point with the least margin to its limit (the first of equals, in scene order)."""
        return max(self.points, key=lambda p: p.distance - p.limit)


@dataclass(frozen=True)
class Pitch:
    d: float
    sites: int
    at: Reach                         # every point in reach at D
    beyond: Reach                     # at D + one site: some point out of reach


# distance field

@dataclass
class _Group:
    """One tap instance: its ties of one kind, in each of its flips, in the scene's frame."""
    label: str
    row: int
    flips: tuple[tuple[tuple[float, float, float, float], ...], ...]


@dataclass
class _Region:
    kind: str
    cell: str
    box: Box
    parity: int
    x0: float
    x1: float
    y0: float
    y1: float
    groups: list[_Group]
    limit: float
    scene: str


def _box_distance(px: float, py: float, b: tuple[float, float, float, float]) -> float:
    dx = max(b[0] - px, 0.0, px - b[2])
    dy = max(b[1] - py, 0.0, py - b[3])
    return math.hypot(dx, dy)


def _nearest(px: float, py: float, groups: list[_Group]) -> tuple[float, _Group | None]:
    """Distance to the nearest tie, each tap in its farthest flip (the field stays 1-Lipschitz)."""
    best, which = math.inf, None
    for g in groups:
        dg = 0.0
        for boxes in g.flips:
            m = min(_box_distance(px, py, b) for b in boxes)
            if m > dg:
                dg = m
        if dg < best:
            best, which = dg, g
    return best, which


def _cell_distance(x0: float, x1: float, y0: float, y1: float, g: _Group) -> float:
    """A lower bound of a tap's distance over a cell: the gap from the cell to its nearest tie in any flip."""
    best = math.inf
    for boxes in g.flips:
        for b in boxes:
            dx = max(b[0] - x1, 0.0, x0 - b[2])
            dy = max(b[1] - y1, 0.0, y0 - b[3])
            best = min(best, math.hypot(dx, dy))
    return best


def _maximise(regions: list[_Region], decide: bool = False) -> tuple[float, tuple, float]:
    """Largest (distance - limit) over the regions: (excess, (region, x, y, distance, group), upper).

    With decide, the search stops at the first point found out of reach (its excess is then a lower
    bound, not the largest).
    """
    heap: list = []
    order = itertools.count()
    best_ex, best_at = -math.inf, None
    evals = 0

    def visit(reg: _Region, groups: list[_Group], x0: float, x1: float, y0: float, y1: float) -> None:
        nonlocal best_ex, best_at, evals
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        d, g = _nearest(cx, cy, groups)
        evals += 1
        ex = d - reg.limit
        if ex > best_ex:
            best_ex, best_at = ex, (reg, cx, cy, d, g)
        r = math.hypot(x1 - x0, y1 - y0) / 2
        # Within this cell the field stays below d + r, so a tap whose ties all lie farther from the
        # cell than that is never the nearest there: its children judge the rest alone.
        near = [q for q in groups if _cell_distance(x0, x1, y0, y1, q) <= d + r]
        heapq.heappush(heap, (-(ex + r), next(order), reg, near, x0, x1, y0, y1))

    for reg in regions:
        if not reg.groups:
            raise VolgaError(f"{reg.cell} {reg.kind}: no {TIE_OF[reg.kind]} in the {reg.scene}")
        side = max(reg.y1 - reg.y0, (reg.x1 - reg.x0) / 256, 1e-3)
        nx = max(1, math.ceil((reg.x1 - reg.x0) / side - 1e-9))
        for i in range(nx):
            xa = reg.x0 + (reg.x1 - reg.x0) * i / nx
            xb = reg.x0 + (reg.x1 - reg.x0) * (i + 1) / nx
            visit(reg, reg.groups, xa, xb, reg.y0, reg.y1)
        for x in (reg.x0, reg.x1):          # the region's corners, where the field often peaks
            for y in (reg.y0, reg.y1):
                visit(reg, reg.groups, x, x, y, y)

    while heap and -heap[0][0] > best_ex + TOL_UM and not (decide and best_ex > 0):
        if evals > BUDGET:
            raise VolgaError(f"tap pitch search did not settle within {BUDGET} evaluations")
        _, _, reg, near, x0, x1, y0, y1 = heapq.heappop(heap)
        if x1 - x0 >= y1 - y0:
            xm = (x0 + x1) / 2
            visit(reg, near, x0, xm, y0, y1)
            visit(reg, near, xm, x1, y0, y1)
        else:
            ym = (y0 + y1) / 2
            visit(reg, near, x0, x1, y0, ym)
            visit(reg, near, x0, x1, ym, y1)
    upper = max(best_ex, -heap[0][0]) if heap else best_ex
    return best_ex, best_at, upper


# scenes: tap instances and the stretch of row judged

ROWS = range(-2, 4)        # rows around the judged rows 0 (R0) and 1 (MX)


@dataclass
class _Scene:
    name: str
    x0: float
    x1: float
    taps: list[tuple[int, float, str]] = field(default_factory=list)


def _scenes(d: float, lib: Library, endcaps: bool = True) -> list[_Scene]:
    w, s = lib.tap.width, lib.site
    interior = _Scene("interior", 0.0, 2 * d)
    for r in ROWS:
        phase = 0.0 if r % 2 == 0 else d
        for k in range(-2, 3):
            interior.taps.append((r, phase + 2 * k * d, "tap"))
    start = _Scene("row start" if endcaps else "row start without endcaps", 0.0, 3 * d)
    for r in ROWS:
        if endcaps:
            start.taps.append((r, 0.0, "endcap"))
        phase = d if r % 2 == 0 else 2 * d
        for k in range(3):
            start.taps.append((r, phase + 2 * k * d, "tap"))
    scenes = [interior, start]
    if endcaps:
        for own in (0, 1):       # the row that lost its last tap to the endcap: R0 or MX
            e = 2 * d + w - s    # the endcap's left edge: the farthest that still overlaps a tap at 2D
            end = _Scene(f"row end ({'R0' if own == 0 else 'MX'} row's last tap left out)", -d, e + w)
            for r in ROWS:
                phase = 0.0 if r % 2 == own % 2 else d
                for k in range(-2, 1):
                    x = phase + 2 * k * d
                    if x + w <= e:
                        end.taps.append((r, x, "tap"))
                end.taps.append((r, e, "endcap"))
            scenes.append(end)
    return scenes


def _y_global(y: float, row: int, h: float) -> float:
    return row * h + y if row % 2 == 0 else (row + 1) * h - y


def _place(b: Box, row: int, origin: float, width: float, h: float, mirror: bool) -> tuple[float, ...]:
    x1, x2 = (width - b.x2, width - b.x1) if mirror else (b.x1, b.x2)
    ya, yb = _y_global(b.y1, row, h), _y_global(b.y2, row, h)
    return (origin + x1, min(ya, yb), origin + x2, max(ya, yb))


def _groups(scene: _Scene, lib: Library, kind: str) -> list[_Group]:
    tap, h = lib.tap, lib.height
    ties = tap.ntap if kind == P_IN_NWELL else tap.ptap
    out = []
    for row, origin, what in scene.taps:
        if kind == P_IN_NWELL and row // 2 != 0:      # NWell ties reach their own row pair only
            continue
        flips = tuple(tuple(_place(b, row, origin, tap.width, h, m) for b in ties) for m in (False, True))
        orient = "R0" if row % 2 == 0 else "MX"
        out.append(_Group(f"{tap.name} {what} at x = {origin:.3f} um in row {row:+d} ({orient})", row, flips))
    return out


def _scene_points(scene: _Scene, lib: Library, limits: Limits, decide: bool = False) -> list[Point]:
    h = lib.height
    points = []
    for kind in (P_IN_NWELL, N_IN_PWELL):
        groups = _groups(scene, lib, kind)
        regions, seen = [], set()
        for parity in (0, 1):
            for cell in lib.cells:
                for b in (cell.pdiff if kind == P_IN_NWELL else cell.ndiff):
                    if (parity, b.y1, b.y2) in seen:
                        continue
                    seen.add((parity, b.y1, b.y2))
                    ya, yb = _y_global(b.y1, parity, h), _y_global(b.y2, parity, h)
                    regions.append(_Region(kind, cell.name, b, parity, scene.x0, scene.x1,
                                           min(ya, yb), max(ya, yb), groups, limits.of(kind), scene.name))
        if not regions:
            continue
        _, (reg, x, y, dist, g), upper = _maximise(regions, decide)
        y_cell = y - reg.parity * h if reg.parity % 2 == 0 else (reg.parity + 1) * h - y
        points.append(Point(kind, reg.cell, reg.box, scene.name, "R0" if reg.parity == 0 else "MX",
                            x, y_cell, dist, upper + reg.limit, g.label, reg.limit))
    return points


def _island_points(lib: Library, limits: Limits) -> list[Point]:
    points = []
    for cell in lib.cells:
        for n, isl in enumerate(cell.islands):
            if not isl.ties:
                raise VolgaError(f"{cell.name}: P+ Activ in NWell island {n} has no NWell tie in the island")
            group = _Group(f"{cell.name}'s own island tie", 0,
                           (tuple((b.x1, b.y1, b.x2, b.y2) for b in isl.ties),))
            for b in isl.pdiff:
                reg = _Region(P_IN_NWELL, cell.name, b, 0, b.x1, b.x2, b.y1, b.y2, [group],
                              limits.lu_a, "island")
                _, (_, x, y, dist, _), upper = _maximise([reg])
                points.append(Point(P_IN_NWELL, cell.name, b, "island", "island", x, y, dist,
                                    upper + limits.lu_a, group.label, limits.lu_a))
    return points


# reach and pitch

def reach(lib: Library, d: float, limits: Limits | None = None, endcaps: bool = True,
          decide: bool = False) -> Reach:
    """The farthest diffusion point of each scene and kind with vo_tap at tapcell -distance d (um).

    With decide, a scene's search stops at its first point out of reach: enough to tell pass from
    fail, not to name the worst point.
    """
    limits = limits or kit_limits()
    if not (isinstance(d, (int, float)) and d > 0 and math.isfinite(d)):
        raise VolgaError(f"tap distance {d!r} is not a positive number of um")
    if d < lib.tap.width:
        raise VolgaError(f"tap distance {d} um is less than the tap's width {lib.tap.width} um")
    points = []
    for scene in _scenes(d, lib, endcaps):
        points.extend(_scene_points(scene, lib, limits, decide))
    points.extend(_island_points(lib, limits))
    return Reach(d, tuple(points))


def _sites(d: float, site: float) -> int:
    return round(d / site)


def pitch(lib: Library, limits: Limits | None = None, endcaps: bool = True) -> Pitch:
    """The largest D, a whole number of sites, at which every point is in reach; and D + one site, at which not.

    The search starts above 2 * (limit + tap width), where a point halfway between two ties is out of
    reach in any case, and walks down one site at a time to the first D that passes.
    """
    limits = limits or kit_limits()
    s = lib.site
    top = math.ceil(2 * (max(limits.lu_a, limits.lu_b) + lib.tap.width) / s) + 2
    n_min = max(1, math.ceil(lib.tap.width / s - 1e-9))
    if reach(lib, top * s, limits, endcaps, decide=True).ok:
        raise VolgaError(f"every point is in reach even at {top * s:.2f} um: the model has no bound")
    for n in range(top - 1, n_min - 1, -1):
        if reach(lib, round(n * s, 6), limits, endcaps, decide=True).ok:
            at = reach(lib, round(n * s, 6), limits, endcaps)
            beyond = reach(lib, round((n + 1) * s, 6), limits, endcaps)
            if not at.ok or beyond.ok:      # the full search must agree with the quick one
                raise VolgaError(f"tap pitch search disagrees with itself at {n * s:.2f} um")
            return Pitch(round(n * s, 6), n, at, beyond)
    worst = reach(lib, round(n_min * s, 6), limits, endcaps).worst
    raise VolgaError(f"no tap distance reaches every point; at {n_min * s:.2f} um: {worst.describe()}")


# synthetic cases and the built GDS

def _boxes(raw, where: str) -> tuple[Box, ...]:
    if not isinstance(raw, list):
        raise VolgaError(f"{where}: expected a list of boxes [x1, y1, x2, y2]")
    out = []
    for item in raw:
        if not isinstance(item, list) or len(item) != 4:
            raise VolgaError(f"{where}: {item!r} is not a box [x1, y1, x2, y2]")
        try:
            out.append(Box(*item))
        except VolgaError as err:
            raise VolgaError(f"{where}: {err}") from None
    return tuple(out)


def _number(raw, where: str) -> float:
    if isinstance(raw, bool) or not isinstance(raw, (int, float)) or not math.isfinite(raw):
        raise VolgaError(f"{where}: {raw!r} is not a number")
    return float(raw)


def library_from_dict(data: dict, where: str = "case") -> Library:
    """A Library from a dict of boxes; height and site come from the template unless given."""
    try:
        tap = data["tap"]
        t = Tap(str(tap["name"]), _number(tap["width"], f"{where}: tap width"),
                _boxes(tap["ntap"], f"{where}: tap ntap"), _boxes(tap["ptap"], f"{where}: tap ptap"))
        cells = []
        for c in data["cells"]:
            name = str(c["name"])
            islands = tuple(Island(_boxes(i["pdiff"], f"{where}: {name} island pdiff"),
                                   _boxes(i["ties"], f"{where}: {name} island ties"))
                            for i in c.get("islands", []))
            cells.append(RowCell(name, _number(c["width"], f"{where}: {name} width"),
                                 _boxes(c.get("pdiff", []), f"{where}: {name} pdiff"),
                                 _boxes(c.get("ndiff", []), f"{where}: {name} ndiff"), islands))
    except (KeyError, TypeError, AttributeError) as err:
        raise VolgaError(f"{where}: missing or malformed entry {err}") from None
    if "height" in data and "site" in data:
        height, site = _number(data["height"], f"{where}: height"), _number(data["site"], f"{where}: site")
    else:
        from .layout import template as T
        height, site = T.HEIGHT, T.SITE_W
    return Library(t, tuple(cells), height, site)


def load_case(path: str | Path) -> Library:
    path = Path(path)
    if not path.is_file():
        raise VolgaError(f"tap pitch case missing: {path}")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as err:
        raise VolgaError(f"tap pitch case unreadable: {path}: {err}") from None
    if not isinstance(data, dict):
        raise VolgaError(f"tap pitch case {path}: not a JSON object")
    return library_from_dict(data, str(path))


@dataclass(frozen=True)
class Drawn:
    """What one cell's GDS holds, classified: the diffusion and ties that LU.a and LU.b speak of."""
    name: str
    width: float
    height: float
    pdiff: tuple[Box, ...]       # P+ Activ in the row's NWell (the NWell that reaches the top edge)
    ndiff: tuple[Box, ...]       # N+ Activ outside NWell
    ntap: tuple[Box, ...]        # N+ Activ in the row's NWell
    ptap: tuple[Box, ...]        # P+ Activ outside NWell
    islands: tuple[Island, ...]  # NWell that does not reach the top edge, with its P+ and N+ Activ


def read_gds(path: str | Path, cell: str) -> Drawn:
    """Read CELL from a GDS file with klayout.db: Activ, pSD, NWell and the prBoundary's size."""
    import klayout.db as db
    from .layout.rules import layer

    path = Path(path)
    if not path.is_file():
        raise VolgaError(f"{cell}: GDS missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise VolgaError(f"{cell}: GDS unreadable: {path}: {str(err).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None:
        raise VolgaError(f"{cell}: no cell {cell} in {path}")
    um = layout.dbu

    def region(name: str) -> db.Region:
        lay, dt = layer(name)
        index = layout.find_layer(lay, dt)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    boundary = region("prBoundary.boundary")
    if boundary.is_empty():
        raise VolgaError(f"{cell}: no prBoundary in {path}")
    bb = boundary.bbox()
    if bb.left != 0 or bb.bottom != 0:
        raise VolgaError(f"{cell}: prBoundary does not start at the origin: {bb}")
    width, height = bb.width() * um, bb.height() * um
    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    pplus, nplus = activ & psd, activ - psd
    top_edge = db.Region(db.Box(bb.left, bb.top - 1, bb.right, bb.top))
    row_well = nwell.interacting(top_edge)
    island_wells = nwell - row_well

    def boxes(r: db.Region, whole: bool) -> tuple[Box, ...]:
        """Diffusion by the bounding box of each piece (only its height counts); ties by exact rectangles."""
        out = []
        pieces = r.merged() if whole else r.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        for poly in pieces.each():
            if not whole and not poly.is_box():
                raise VolgaError(f"{cell}: a tie that is not Manhattan: {poly}")
            b = poly.bbox()
            out.append(Box(round(b.left * um, 6), round(b.bottom * um, 6),
                           round(b.right * um, 6), round(b.top * um, 6)))
        return tuple(sorted(out, key=lambda q: (q.y1, q.x1, q.y2, q.x2)))

    islands = []
    for poly in island_wells.each():
        well = db.Region(poly)
        islands.append(Island(boxes(pplus & well, True), boxes(nplus & well, False)))
    return Drawn(cell, width, height, boxes(pplus & row_well, True), boxes(nplus - nwell, True),
                 boxes(nplus & row_well, False), boxes(pplus - nwell, False),
                 tuple(i for i in islands if i.pdiff))


def library_from_drawn(drawn: list[Drawn], tap: str = TAP) -> Library:
    """The tap's ties, and every cell's diffusion (the tap's own too, should it have any)."""
    from .layout import template as T

    by_name = {d.name: d for d in drawn}
    if tap not in by_name:
        raise VolgaError(f"tap cell {tap} is not among the cells read")
    for d in drawn:
        if abs(d.height - T.HEIGHT) > 1e-6:
            raise VolgaError(f"{d.name}: height {d.height} um is not the template's {T.HEIGHT} um")
        sites = d.width / T.SITE_W
        if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
            raise VolgaError(f"{d.name}: width {d.width} um is not a whole number of sites")
    t = by_name[tap]
    if not t.ntap:
        raise VolgaError(f"{tap}: no NWell tie (Activ without pSD inside the row's NWell)")
    if not t.ptap:
        raise VolgaError(f"{tap}: no substrate tie (Activ with pSD outside NWell)")
    cells = tuple(RowCell(d.name, d.width, d.pdiff, d.ndiff, d.islands) for d in drawn)
    return Library(Tap(t.name, t.width, t.ntap, t.ptap), cells, T.HEIGHT, T.SITE_W)


def row_cells(root: Path | None = None) -> list[str]:
    """Every cell with a folder under cells/, and every cell built under build/gds/ (vo_fsw_N variants)."""
    from . import paths
    root = root or paths.root()
    names = {p.name for p in (root / "cells").glob("vo_*") if p.is_dir()}
    names |= {p.stem for p in (root / "build" / "gds").glob("vo_*.gds")}
    return sorted(names)


def read_library(cells: list[str] | None = None, tap: str = TAP) -> Library:
    """The Library of the built cells, from build/gds/CELL.gds; a cell not built yet is a failure."""
    from . import paths
    cells = cells if cells is not None else row_cells()
    if tap not in cells:
        cells = [*cells, tap]
    drawn = []
    for name in cells:
        gds = paths.gds(name)
        if not gds.is_file():
            raise VolgaError(f"{name}: {gds} missing: run `volga build {name}` first")
        drawn.append(read_gds(gds, name))
    return library_from_drawn(drawn, tap)


def pitch_report(cells: list[str] | None = None, tap: str = TAP) -> str:
    """`volga pitch`: the tap pitch D of the built cells, the worst point at D and the first point lost past it."""
    lib = read_library(cells, tap)
    limits = kit_limits()
    p = pitch(lib, limits)
    worst = p.at.worst
    lost = p.beyond.worst
    lines = [
        f"tap_pitch_um = {p.d:.2f}",
        f"tap_pitch_sites = {p.sites}",
        f"worst_distance_um = {worst.distance:.3f}",
        f"limits: LU.a {limits.lu_a:.2f} um, LU.b {limits.lu_b:.2f} um ({RULE_SOURCE})",
        f"cells: {', '.join(c.name for c in lib.cells)}; tap {lib.tap.name}",
        f"placement: tapcell -distance {p.d:.2f} -tapcell_master {tap} -endcap_master {tap}"
        f" (a {tap} every {2 * p.d:.2f} um in a row, alternate rows offset by {p.d:.2f} um)",
        f"worst at D: {worst.describe()}",
        f"at D + {lib.site:.2f} = {p.beyond.d:.2f} um: {lost.describe()}",
        f"without endcaps (no -endcap_master) the row start alone would allow "
        f"{pitch(lib, limits, endcaps=False).d:.2f} um",
    ]
    return "\n".join(lines)
