from __future__ import annotations

from pathlib import Path

from .. import paths
from ..errors import VolgaError

HEADER = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR")


def assemble_lef(cells, path: Path) -> Path:
    cells = list(cells)
    if not cells:
        raise VolgaError("no cell to assemble a LEF of")
    if twice := sorted({cell for cell in cells if cells.count(cell) > 1}):
        raise VolgaError(f"{twice[0]} is listed twice for the library LEF")
    site_path = paths.root() / "build" / "lef" / "vo_site.lef"
    header, sites, macros = _read(site_path, "the site LEF")
    if macros or len(sites) != 1:
        raise VolgaError(f"{_show(site_path)} holds {len(sites)} SITE and {len(macros)} MACRO, and should hold one SITE alone")
    (site, site_text), = sites.items()
    sources = [_show(site_path)]
    found = []
    for cell in cells:
        lef = paths.lef(cell)
        if not lef.is_file():
            raise VolgaError(f"{cell}: LEF missing: {_show(lef)} (run `volga build {cell}` first)")
        stated, own_sites, own = _read(lef, f"the LEF of {cell}")
        if own_sites or list(own) != [cell]:
            raise VolgaError(f"{_show(lef)} should hold MACRO {cell} alone, and holds {' '.join([*own_sites, *own]) or 'none'}")
        for key, value in stated.items():
            if header.setdefault(key, value) != value:
                raise VolgaError(f"{_show(lef)} states {value}, and {_show(site_path)} {header[key]}")
        named = [line.split()[1] for line in own[cell].splitlines() if line.split()[:1] == ["SITE"]]
        if any(name != site for name in named):
            raise VolgaError(f"{cell}: its MACRO names SITE {named[0]}, and the library's site is {site}")
        found.append(own[cell])
        sources.append(_show(lef))
    if missing := [key for key in HEADER if key not in header]:
        raise VolgaError(f"no LEF of the library states {missing[0]}")
    out = [f"# volga.lef: assembled by `volga views` (volga.views.lef) from {', '.join(sources)}",
           *(header[key] for key in HEADER), "", site_text, ""]
    for text in found:
        out += [text, ""]
    out += ["END LIBRARY", ""]
    paths.write_atomic(path, "\n".join(out))
    return path


def _show(path: Path) -> str:
    return str(path.relative_to(paths.root())) if path.is_relative_to(paths.root()) else str(path)


def _read(path: Path, what: str) -> tuple[dict[str, str], dict[str, str], dict[str, str]]:
    """(header statements, {site: its text}, {macro: its text}) of one LEF file, which ends in END LIBRARY."""
    if not path.is_file():
        raise VolgaError(f"{what} is missing: {_show(path)}")
    lines = path.read_text().splitlines()
    header: dict[str, str] = {}
    groups: dict[str, dict[str, str]] = {"SITE": {}, "MACRO": {}}
    at, ended = 0, False
    while at < len(lines):
        line = lines[at].strip()
        words = line.split()
        at += 1
        if not words or words[0].startswith("#"):
            continue
        if ended:
            raise VolgaError(f"{_show(path)}:{at}: a line after END LIBRARY: {line}")
        if words[0] in HEADER and line.endswith(";"):
            if words[0] in header:
                raise VolgaError(f"{_show(path)}:{at}: {words[0]} stated twice")
            header[words[0]] = " ".join(words)
        elif words == ["END", "LIBRARY"]:
            ended = True
        elif words[0] in groups and len(words) == 2:
            name, start = words[1], at - 1
            at = _group_end(path, lines, at, name)
            if name in groups[words[0]]:
                raise VolgaError(f"{_show(path)}:{start + 1}: {words[0]} {name} stated twice")
            groups[words[0]][name] = "\n".join(text.rstrip() for text in lines[start:at])
        else:
            raise VolgaError(f"{_show(path)}:{at}: unparsed line: {line}")
    if not ended:
        raise VolgaError(f"{_show(path)} does not end in END LIBRARY")
    return header, groups["SITE"], groups["MACRO"]


def _group_end(path: Path, lines: list[str], at: int, name: str) -> int:
    """The index after `END name` of a SITE or MACRO opened just before `at`, stepping over PIN, PORT and OBS."""
    opened: list[str] = []
    while at < len(lines):
        words = lines[at].split()
        at += 1
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "END":
            closing = words[1] if len(words) > 1 else ""
            if not opened:
                if closing != name:
                    raise VolgaError(f"{_show(path)}:{at}: END {closing} where END {name} belongs")
                return at
            if opened.pop() != closing:
                raise VolgaError(f"{_show(path)}:{at}: END {closing} closes no open PIN, PORT or OBS")
        elif words[0] == "PIN" and len(words) == 2:
            opened.append(words[1])
        elif words in (["PORT"], ["OBS"]):
            opened.append("")
        elif not lines[at - 1].rstrip().endswith(";"):
            raise VolgaError(f"{_show(path)}:{at}: unparsed line: {lines[at - 1].strip()}")
    raise VolgaError(f"{_show(path)}: {name} has no END {name}")
