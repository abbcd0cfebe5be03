from __future__ import annotations

import sys
from pathlib import Path

from volga.layout.canvas import Canvas
from volga.spicenet import Subckt

SITES = 1


def draw(net: Subckt) -> Canvas:
    c = Canvas("vo_fill_1", SITES)

    # place well band
    c.vdd_well()

    # route rails as pins
    c.rails()

    # boundary
    c.boundary()
    return c


if __name__ == "__main__":
    sys.exit(__import__("volga.cli", fromlist=["main"]).main(["build", Path(__file__).parent.name]))
