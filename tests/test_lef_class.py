from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from volga import build, netlist
from volga.layout.lef import class_of
from volga.views.lef import assemble_lef

ROOT = Path(__file__).resolve().parents[1]
CLASSES = {"vo_tap": "CORE WELLTAP", "vo_fill_1": "CORE SPACER", "vo_inv_2": "CORE"}


def stated(text: str, cell: str) -> str:
    return re.search(rf"^MACRO {cell}\n  CLASS ([A-Z ]+) ;$", text, re.M)[1]


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    root = tmp_path_factory.mktemp("lef_class")
    (root / "home").mkdir()
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("VOLGA_ROOT", str(root))
        mp.setenv("HOME", str(root / "home"))
        for cell in CLASSES:
            shutil.copytree(ROOT / "cells" / cell, root / "cells" / cell)
            netlist.export(cell)
            build.build(cell)
        yield root


@pytest.mark.parametrize("cell", CLASSES)
def test_cell_lef_states_its_class(root, cell):
    assert stated((root / "build" / "lef" / f"{cell}.lef").read_text(), cell) == CLASSES[cell]


def test_library_lef_keeps_the_classes(root, monkeypatch):
    monkeypatch.setenv("VOLGA_ROOT", str(root))
    text = assemble_lef(list(CLASSES), root / "volga.lef").read_text()
    assert {cell: stated(text, cell) for cell in CLASSES} == CLASSES


@pytest.mark.parametrize("cell, name", [("vo_fill_4", "CORE SPACER"), ("vo_tap", "CORE WELLTAP"),
                                        ("vo_fsw_8", "CORE"), ("vo_dfftm_1", "CORE"), ("vo_fill", "CORE")])
def test_class_by_name(cell, name):
    assert class_of(cell) == name
