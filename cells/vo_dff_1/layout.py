from __future__ import annotations

import sys
from pathlib import Path

from volga.layout import dff
from volga.layout.canvas import Canvas
from volga.spicenet import Subckt

SITES = 17


def draw(net: Subckt) -> Canvas:
    # place columns and route
    core = dff.core(net, SITES, ground="VSS")
    c = core.canvas

    # pins
    core.pins()
    c.rails()

    # boundary
    c.boundary()
    return c


if __name__ == "__main__":
    sys.exit(__import__("volga.cli", fromlist=["main"]).main(["build", Path(__file__).parent.name]))
