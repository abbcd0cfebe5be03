from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .errors import VolgaError
from .layout import template as T
from .layout.rules import rule

SIGNAL = ("SIGNAL", "CLOCK")
NM = 1000           # LEF microns to integer nm
GRID = 5            # access points on the 5 nm grid

Rect = tuple[int, int, int, int]


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    shapes: dict[str, list[Rect]] = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: dict[str, Pin]
    obstructions: dict[str, list[Rect]]
    source: str


@dataclass(frozen=True)
class Point:
    x: int
    y: int
    caps: str        # axis of the Metal1 end caps around the Via1

    def __str__(self) -> str:
        return f"Via1 at ({_um(self.x)}, {_um(self.y)}), Metal1 caps along {self.caps}"


@dataclass(frozen=True)
class Track:
    pin: str
    k: int
    up: Point | None      # highest access point whose wire reaches the top edge
    down: Point | None    # lowest access point whose wire reaches the bottom edge
    below: Point | None   # lowest access point whose wire reaches the floor (see floor())

    @property
    def x(self) -> int:
        return self.k * _pitch()

    def __str__(self) -> str:
        ways = [f"{way} from {point}" for way, point in
                (("to the top edge", self.up), ("to the bottom edge", self.down), ("to the floor", self.below))
                if point]
        return f"{self.pin}: track {self.k} (x = {_um(self.x)}), " + "; ".join(ways or ["no way out"])


@dataclass(frozen=True)
class Sizes:
    via: int          # V1.a
    m1_side: int      # V1.c
    m1_cap: int       # V1.c1
    m2_half: int      # half the Metal2 landing and wire across the track
    m2_cap: int       # V1.a / 2 + M2.c1, half the landing along the track
    space: int        # M2.b
    m3_pitch: int


def _um(v: int) -> str:
    return f"{v / NM:.3f}"


def _pitch() -> int:
    return round(T.M2_PITCH * NM)


def _nm(name: str) -> int:
    return round(rule(name) * NM)


def sizes() -> Sizes:
    via = _nm("V1.a")
    return Sizes(via, _nm("V1.c"), _nm("V1.c1"), max(via // 2 + _nm("M2.c"), _nm("M2.a") // 2),
                 via // 2 + _nm("M2.c1"), _nm("M2.b"), round(T.lef_pitch("Metal3") * NM))


# LEF reading

def _tokens(text: str) -> list[tuple[str, int]]:
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].replace(";", " ; ")
        out += [(word, number) for word in line.split()]
    return out


class _Reader:
    def __init__(self, path: Path, text: str) -> None:
        self.path, self.words, self.at = path, _tokens(text), 0

    def fail(self, message: str) -> VolgaError:
        line = self.words[min(self.at, len(self.words) - 1)][1] if self.words else 1
        return VolgaError(f"{self.path}:{line}: {message}")

    def next(self) -> str:
        if self.at >= len(self.words):
            raise VolgaError(f"{self.path}: LEF ends early, with a block still open")
        self.at += 1
        return self.words[self.at - 1][0]

    def statement(self) -> list[str]:
        out = []
        while (word := self.next()) != ";":
            out.append(word)
        return out

    def end(self, name: str) -> None:
        if (word := self.next()) != name:
            raise self.fail(f"END {word} where END {name} belongs")

    def number(self, word: str) -> int:
        try:
            value = float(word)
        except ValueError:
            raise self.fail(f"{word!r} is not a number") from None
        if not math.isfinite(value):
            raise self.fail(f"{word!r} is not a finite number")
        return round(value * NM)

    def geometry(self, into: dict[str, list[Rect]], closing: str | None) -> None:
        current = None
        while True:
            word = self.next()
            if word == "END":
                if closing is not None:
                    self.end(closing)
                return
            words = [word, *self.statement()]
            if words[0] == "LAYER" and len(words) >= 2:
                current = into.setdefault(words[1], [])
            elif words[0] == "RECT":
                values = words[3:] if words[1:2] == ["MASK"] else words[1:]
                if len(values) != 4:
                    raise self.fail(f"RECT with {len(values)} numbers, not 4")
                if current is None:
                    raise self.fail("RECT before any LAYER")
                x1, y1, x2, y2 = (self.number(v) for v in values)
                current.append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            elif words[0] in ("POLYGON", "VIA", "PATH"):
                raise self.fail(f"{words[0]} is not read here; pins and obstructions are RECTs")
            else:
                raise self.fail(f"unparsed statement: {' '.join(words)}")

    def pin(self, name: str) -> Pin:
        pin = Pin(name)
        while True:
            word = self.next()
            if word == "END":
                self.end(name)
                return pin
            if word == "PORT":
                self.geometry(pin.shapes, None)
                continue
            words = [word, *self.statement()]
            if words[0] == "USE" and len(words) == 2:
                pin.use = words[1]

    def macro(self, name: str) -> Macro:
        size, pins, obstructions = None, {}, {}
        while True:
            word = self.next()
            if word == "END":
                self.end(name)
                break
            if word == "PIN":
                pin_name = self.next()
                pins[pin_name] = self.pin(pin_name)
            elif word == "OBS":
                self.geometry(obstructions, None)
            else:
                words = [word, *self.statement()]
                if words[0] == "SIZE":
                    if len(words) != 4 or words[2] != "BY":
                        raise self.fail(f"SIZE reads {' '.join(words[1:])}, not W BY H")
                    size = (self.number(words[1]), self.number(words[3]))
        if size is None:
            raise VolgaError(f"{self.path}: MACRO {name} has no SIZE")
        return Macro(name, size[0], size[1], pins, obstructions, str(self.path))

    def library(self) -> list[Macro]:
        macros = []
        while self.at < len(self.words):
            word = self.next()
            if word == "MACRO":
                macros.append(self.macro(self.next()))
            elif word == "SITE":
                name = self.next()
                while not (self.next() == "END" and self.next() == name):
                    pass
            elif word == "END":
                if self.next() != "LIBRARY":
                    raise self.fail("END outside a block")
                return macros
            else:
                self.statement()
        raise VolgaError(f"{self.path}: LEF does not end in END LIBRARY")


def read_lef(path: Path | str) -> list[Macro]:
    path = Path(path)
    if not path.is_file():
        raise VolgaError(f"LEF missing: {path}")
    macros = _Reader(path, path.read_text(errors="replace")).library()
    if not macros:
        raise VolgaError(f"{path}: no MACRO in the LEF")
    return macros


def read_macro(path: Path | str) -> Macro:
    macros = read_lef(path)
    if len(macros) != 1:
        raise VolgaError(f"{path}: holds {len(macros)} MACROs, not one")
    return macros[0]


# access search

def _inside(box: Rect, rects: list[Rect]) -> bool:
    pieces = [box]
    for rx1, ry1, rx2, ry2 in rects:
        rest = []
        for x1, y1, x2, y2 in pieces:
            if rx1 >= x2 or rx2 <= x1 or ry1 >= y2 or ry2 <= y1:
                rest.append((x1, y1, x2, y2))
                continue
            if y1 < ry1:
                rest.append((x1, y1, x2, ry1))
            if ry2 < y2:
                rest.append((x1, ry2, x2, y2))
            lo, hi = max(y1, ry1), min(y2, ry2)
            if x1 < rx1:
                rest.append((x1, lo, rx1, hi))
            if rx2 < x2:
                rest.append((rx2, lo, x2, hi))
        pieces = rest
        if not pieces:
            return True
    return not pieces


def _clear(box: Rect, others: list[Rect], space: int) -> bool:
    x1, y1, x2, y2 = box
    for ox1, oy1, ox2, oy2 in others:
        dx = max(0, ox1 - x2, x1 - ox2)
        dy = max(0, oy1 - y2, y1 - oy2)
        if dx * dx + dy * dy < space * space:
            return False
    return True


def _others(macro: Macro, name: str) -> list[Rect]:
    out = list(macro.obstructions.get("Metal2", []))
    for pin in macro.pins.values():
        if pin.name != name:
            out += pin.shapes.get("Metal2", [])
    return out


def floor(macro: Macro, below: int, size: Sizes) -> int:
    """Lowest y a wire coming down to y = below may reach: the bottom edge, or M2.b above the highest
    Metal2 supply strip under it that spans the whole cell and so closes every track."""
    tops = [r[3] for pin in macro.pins.values() if pin.use not in SIGNAL for r in pin.shapes.get("Metal2", [])
            if r[0] <= 0 and r[2] >= macro.width and r[3] <= below]
    return max(tops) + size.space if tops else 0


def tracks(macro: Macro, name: str, size: Sizes | None = None) -> list[Track]:
    """Every on-grid Metal2 track strictly inside the cell with a Via1 access point in the pin."""
    size = size or sizes()
    pin = macro.pins[name]
    metal1, others = pin.shapes.get("Metal1", []), _others(macro, name)
    if not metal1:
        return []
    pitch, half = _pitch(), size.via // 2
    bottom, top = min(r[1] for r in metal1), max(r[3] for r in metal1)
    out = []
    for k in range(1, -(-macro.width // pitch)):
        x = k * pitch
        found: dict[str, Point] = {}
        for caps, (side, cap) in (("y", (size.m1_side, size.m1_cap)), ("x", (size.m1_cap, size.m1_side))):
            hx, hy = half + side, half + cap
            first = -(-(bottom + hy) // GRID) * GRID
            for y in range(first, top - hy + 1, GRID):
                if not _inside((x - hx, y - hy, x + hx, y + hy), metal1):
                    continue
                point = Point(x, y, caps)
                low, high = y - size.m2_cap, y + size.m2_cap
                wire = size.m2_half
                if _clear((x - wire, low, x + wire, macro.height), others, size.space):
                    if "up" not in found or y > found["up"].y:
                        found["up"] = point
                if _clear((x - wire, 0, x + wire, high), others, size.space):
                    if "down" not in found or y < found["down"].y:
                        found["down"] = point
                stop = floor(macro, low, size)
                if y - stop >= size.m3_pitch and _clear((x - wire, stop, x + wire, high), others, size.space):
                    if "below" not in found or y < found["below"].y:
                        found["below"] = point
        if found:
            out.append(Track(name, k, found.get("up"), found.get("down"), found.get("below")))
    return out


def signal_pins(macro: Macro) -> list[str]:
    return [name for name, pin in macro.pins.items() if pin.use in SIGNAL]


def check(macro: Macro) -> dict[str, Track]:
    """For every signal pin, the lowest track that reaches the top or the bottom edge, and before it the
    lowest that reaches both; names every pin without one."""
    size = sizes()
    found, missing = {}, []
    for name in signal_pins(macro):
        usable = [t for t in tracks(macro, name, size) if t.up or t.down]
        if usable:
            found[name] = max(usable, key=lambda t: (bool(t.up and t.down), -t.k))
        else:
            missing.append(name)
    if missing:
        raise VolgaError(f"{macro.source}: {macro.name}: no on-grid Metal2 track reaches "
                         f"{' '.join(missing)} through a Via1 inside the pin with M2.b kept")
    return found


def separate(macro: Macro, first: str, second: str) -> tuple[Track, Track]:
    """Two tracks, one for each pin and not the same, each reached both from above (a wire to the top
    edge) and from below (a wire to the floor, one Metal3 pitch or more below the access point)."""
    size = sizes()
    both = {name: [t for t in tracks(macro, name, size) if t.up and t.below] for name in (first, second)}
    for a in both[first]:
        for b in both[second]:
            if a.k != b.k:
                return a, b
    alone = [name for name in (first, second) if not both[name]]
    raise VolgaError(f"{macro.source}: {macro.name}: " + (
        f"no track reaches {' and '.join(alone)} from above and from below" if alone else
        f"{first} and {second} are reached from above and from below only on one track, "
        f"{both[first][0].k}"))


def report(macro: Macro) -> list[str]:
    out = []
    for name, track in check(macro).items():
        others = [str(t.k) for t in tracks(macro, name) if (t.up or t.down) and t.k != track.k]
        out.append(f"{macro.name} {track}" + (f"; also tracks {', '.join(others)}" if others else ""))
    return out


def main(argv: list[str]) -> int:
    status = 0
    for path in argv:
        try:
            for macro in read_lef(path):
                for line in report(macro):
                    print(line)
        except VolgaError as err:
            print(err, file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
