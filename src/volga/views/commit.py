from __future__ import annotations

import os
import sys
from pathlib import Path

from .. import paths
from ..errors import VolgaError


def commit_views(root: Path) -> list[str]:
    """Copy build/views/ into lib/, lef/ and verilog/; returns what was done, a line each."""
    if os.environ.get("CI"):
        raise VolgaError("views are committed by hand, never in CI (CI is set)")
    built = root / "build" / "views"
    libs = sorted((built / "lib").glob("*.lib"))
    if not libs:
        raise VolgaError(f"no Liberty to commit: {built.relative_to(root)}/lib/*.lib matches nothing (run `volga views`)")
    copies = [(lib, root / "lib" / lib.name) for lib in libs]
    copies += [(built / "lef" / "volga.lef", root / "lef" / "volga.lef"),
               (built / "verilog" / "volga.v", root / "verilog" / "volga.v")]
    if missing := [source for source, _ in copies if not source.is_file()]:
        raise VolgaError(f"view missing: {missing[0].relative_to(root)} (run `volga views`)")
    done = []
    # a corner no longer built would stay committed and fail [[rebuilt]]
    for stale in sorted((root / "lib").glob("*.lib")):
        if stale.name not in {lib.name for lib in libs}:
            stale.unlink()
            done.append(f"removed {stale.relative_to(root)}")
    for source, target in copies:
        paths.write_atomic(target, source.read_bytes())
        done.append(f"{source.relative_to(root)} -> {target.relative_to(root)}")
    return done


def main() -> int:
    try:
        print("\n".join(commit_views(paths.root())))
    except VolgaError as err:
        print(f"views-commit: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
