from __future__ import annotations

from pathlib import Path


class MissListError(Exception):
    pass


def read(path: Path) -> dict[str, str]:
    """Test ids and reasons, a line each: `ID  reason`; # starts a comment line."""
    if not path.is_file():
        raise MissListError(f"list of misses missing: {path}")
    misses: dict[str, str] = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or "::" not in parts[0]:
            raise MissListError(f"{path.name}:{number}: not a test id and a reason: {line!r}")
        if parts[0] in misses:
            raise MissListError(f"{path.name}:{number}: {parts[0]} is listed twice")
        misses[parts[0]] = parts[1].strip()
    return misses


def verdict(misses: dict[str, str], failed: set[str], passed: set[str]) -> tuple[bool, list[str]]:
    """Whether the run passes with its listed misses, and the lines to print. A listed test that
    passes fails the run, so that the list follows the tests."""
    lines = []
    for test in sorted(failed & misses.keys()):
        lines.append(f"listed miss: {test}: {misses[test]}")
    unlisted = sorted(failed - misses.keys())
    for test in unlisted:
        lines.append(f"failed, not a listed miss: {test}")
    mended = sorted((passed & misses.keys()) - failed)
    for test in mended:
        lines.append(f"listed miss now passes, remove it from the list: {test}")
    return not unlisted and not mended, lines
