from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from volga import cli

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture
def project(tmp_path, monkeypatch):
    shutil.copytree(REPO / "cells", tmp_path / "cells")
    monkeypatch.setenv("VOLGA_ROOT", str(tmp_path))
    monkeypatch.setenv("HOME", str(tmp_path / "home"))     # an empty HOME, as in CI (design review R14)
    return tmp_path


def fails(capsys, *argv: str) -> str:
    assert cli.main(list(argv)) == 1
    err = capsys.readouterr().err.strip()
    assert err and "\n" not in err, f"not a one-line reason: {err!r}"
    return err


def test_netlist_and_build_good_path(project, capsys):
    assert cli.main(["netlist", "vo_inv_2"]) == 0
    text = (project / "build/netlist/vo_inv_2.spice").read_text()
    assert ".subckt vo_inv_2 A Y VDD VSS" in text          # the symbol's port order
    assert cli.main(["build", "vo_inv_2"]) == 0
    lef = (project / "build/lef/vo_inv_2.lef").read_text()
    order = [line.split()[1] for line in lef.splitlines() if line.startswith("  PIN ")]
    assert order == ["A", "Y", "VDD", "VSS"]                 # LEF pins in the netlist's port order
    assert (project / "build/gds/vo_inv_2.gds").stat().st_size > 0
    assert (project / "build/lef/vo_site.lef").read_text().count("SIZE 0.480 BY 5.040") == 1


def test_symbol_order_is_the_port_order(project, capsys):
    sym = project / "cells/vo_inv_2/vo_inv_2.sym"
    lines = sym.read_text().splitlines()
    pins = [i for i, line in enumerate(lines) if line.startswith("B 5 ")]
    a = lines.pop(pins[0])                                  # move pin A after VSS
    lines.insert(pins[-1], a)
    sym.write_text("\n".join(lines) + "\n")
    assert cli.main(["netlist", "vo_inv_2"]) == 0
    assert ".subckt vo_inv_2 Y VDD VSS A" in (project / "build/netlist/vo_inv_2.spice").read_text()


def test_missing_cell(project, capsys):
    assert "no cell vo_nope" in fails(capsys, "netlist", "vo_nope")
    assert "no cell vo_nope" in fails(capsys, "build", "vo_nope")


def test_not_a_cell_name(project, capsys):
    assert "not a Volga cell name" in fails(capsys, "netlist", "../etc")


def test_missing_schematic(project, capsys):
    (project / "cells/vo_inv_2/vo_inv_2.sch").unlink()
    assert "schematic missing" in fails(capsys, "netlist", "vo_inv_2")


def test_missing_symbol(project, capsys):
    (project / "cells/vo_inv_2/vo_inv_2.sym").unlink()
    assert "symbol missing" in fails(capsys, "netlist", "vo_inv_2")


def test_garbled_schematic(project, capsys):
    (project / "cells/vo_inv_2/vo_inv_2.sch").write_text("garbage {{{ not a schematic\n")
    assert "garbled schematic" in fails(capsys, "netlist", "vo_inv_2")


def test_garbled_schematic_body(project, capsys):
    sch = project / "cells/vo_inv_2/vo_inv_2.sch"
    text = sch.read_text()
    sch.write_text(text[: text.index("C {sg13g2_pr/sg13_lv_nmos") + 20])   # header kept, cut mid-component
    assert "xschem failed" in fails(capsys, "netlist", "vo_inv_2")


def test_unknown_device(project, capsys):
    sch = project / "cells/vo_inv_2/vo_inv_2.sch"
    sch.write_text(sch.read_text().replace("sg13_lv_nmos.sym", "sg13_nodevice.sym"))
    assert "unknown device" in fails(capsys, "netlist", "vo_inv_2")


def test_unconnected_pin(project, capsys):
    sch = project / "cells/vo_inv_2/vo_inv_2.sch"
    lines = [line for line in sch.read_text().splitlines() if "name=l8 " not in line]   # MN0's body label
    sch.write_text("\n".join(lines) + "\n")
    assert "unconnected" in fails(capsys, "netlist", "vo_inv_2")


def test_missing_tool(project, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(project / "nothing"))
    assert "xschem not found" in fails(capsys, "netlist", "vo_inv_2")


def test_wrong_kit(project, capsys):
    assert "unknown kit 'nokit'" in fails(capsys, "--kit", "nokit", "netlist", "vo_inv_2")


def test_missing_pdk_root(project, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT is not set" in fails(capsys, "netlist", "vo_inv_2")


def test_build_without_netlist(project, capsys):
    assert "netlist missing" in fails(capsys, "build", "vo_inv_2")


def test_build_garbled_netlist(project, capsys):
    path = project / "build/netlist/vo_inv_2.spice"
    path.parent.mkdir(parents=True)
    path.write_text(".subckt vo_inv_2 A Y VDD VSS\nMMP0\n.ends\n")
    assert "unparsed netlist line" in fails(capsys, "build", "vo_inv_2")


def test_build_netlist_without_ends(project, capsys):
    path = project / "build/netlist/vo_inv_2.spice"
    path.parent.mkdir(parents=True)
    path.write_text(".subckt vo_inv_2 A Y VDD VSS\nMMN0 Y A VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1\n")
    assert "no .ends" in fails(capsys, "build", "vo_inv_2")


def test_build_missing_layout_script(project, capsys):
    assert cli.main(["netlist", "vo_inv_2"]) == 0
    (project / "cells/vo_inv_2/layout.py").unlink()
    assert "layout script missing" in fails(capsys, "build", "vo_inv_2")


def test_build_port_without_pin(project, capsys):
    sch = project / "cells/vo_fill_1/vo_fill_1.sch"
    sym = project / "cells/vo_fill_1/vo_fill_1.sym"
    sch.write_text(sch.read_text() + "C {iopin.sym} -160 120 0 1 {name=p3 lab=EXTRA}\n")
    sym.write_text(sym.read_text() + "B 5 -2.5 47.5 2.5 52.5 {name=EXTRA dir=inout}\n")
    assert cli.main(["netlist", "vo_fill_1"]) == 0
    assert "ports without a pin on metal: EXTRA" in fails(capsys, "build", "vo_fill_1")


def test_fingers_only_for_switches(project, capsys):
    assert "vo_fsw_N only" in fails(capsys, "build", "vo_inv_2", "--fingers", "4")


def test_fingers_disagreeing_with_name(project, capsys):
    assert "disagrees with the name" in fails(capsys, "build", "vo_fsw_8", "--fingers", "6")  # design review R8


def test_check_without_build(project, capsys):
    (project / "signoff").mkdir()
    (project / "signoff/volga.toml").write_text("kind = \"cells\"\n")
    assert "missing" in fails(capsys, "check", "vo_inv_2")


def test_check_without_config(project, capsys):
    assert "sign-off configuration missing" in fails(capsys, "check", "vo_inv_2")


def test_parallel_netlists_in_an_empty_home(project):
    """Design review R14: several xschem runs at once, HOME empty and without .xschem."""
    from concurrent.futures import ThreadPoolExecutor

    from volga.netlist import export

    cells = ["vo_inv_2", "vo_tap", "vo_fill_1", "vo_fsw_8"]
    assert not (project / "home").exists()
    with ThreadPoolExecutor(max_workers=4) as pool:
        made = list(pool.map(export, cells))
    for cell, path in zip(cells, made):
        assert path.read_text().count(f".subckt {cell} ") == 1
