from __future__ import annotations

import json
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from volga.errors import VolgaError
from volga.views.commit import commit_views
from volga.views.lef import assemble_lef
from volga.views.verilog import write_verilog


@pytest.fixture
def project(tmp_path, monkeypatch, cases):
    for folder in ("netlist", "lef"):
        shutil.copytree(cases / "views" / folder, tmp_path / "build" / folder)
    monkeypatch.setenv("VOLGA_ROOT", str(tmp_path))
    monkeypatch.delenv("CI", raising=False)
    return tmp_path


def record(cases, name):
    return json.loads((cases / "views" / name).read_text())


def module(text, cell):
    return re.search(rf"(?s)^module {cell} \(.*?^endmodule", text, re.M)[0]


def middle(arc, table):
    rows = arc[table]
    return f"{rows[len(rows) // 2][len(rows[0]) // 2]:.3f}"


def test_inverter(project, cases):
    inv = record(cases, "vo_inv_2.typ_1p20V_25C.json")
    text = write_verilog([inv], project / "volga.v").read_text()
    assert text.startswith("// volga.v: written by `volga views`")
    assert "index_1[n // 2], index_2[m // 2]" in text.splitlines()[1]
    body = module(text, "vo_inv_2")
    assert body.startswith("module vo_inv_2 (A, Y\n`ifdef USE_POWER_PINS\n  , VDD, VSS\n`endif\n);")
    assert "assign Y = ~A;" in body
    arc = inv["arcs"][0]
    assert f"(A => Y) = ({middle(arc, 'cell_rise')}, {middle(arc, 'cell_fall')});" in body


def test_flip_flops(project, cases):
    dff = record(cases, "vo_dff_1.typ_1p20V_25C.json")
    tm = record(cases, "vo_dfftm_1.typ_1p20V_25C.json")
    text = write_verilog([dff, tm], project / "volga.v").read_text()
    body = module(text, "vo_dff_1")
    assert body.startswith("module vo_dff_1 (CLK, D, Q\n")
    assert "always @(posedge CLK) IQ <= D;" in body and "assign Q = IQ;" in body
    clock, setup, hold = dff["arcs"]
    assert f"(posedge CLK => (Q : D)) = ({middle(clock, 'cell_rise')}, {middle(clock, 'cell_fall')});" in body
    for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        assert f"$setuphold(posedge CLK, {edge} D, {middle(setup, table)}, {middle(hold, table)}, notifier);" in body
    assert module(text, "vo_dfftm_1").startswith("module vo_dfftm_1 (CLK, D, SLEEP, PARK, Q\n`ifdef USE_POWER_PINS\n  , VGND, VDD, VSS\n")


def test_models_simulate(project, cases, tmp_path):
    records = [record(cases, f"{cell}.typ_1p20V_25C.json") for cell in ("vo_inv_2", "vo_dff_1", "vo_dfftm_1", "vo_tap")]
    write_verilog(records, project / "volga.v")
    (tmp_path / "bench.v").write_text("""`timescale 1ns/1ps
module bench;
  reg a = 0, clk = 0, d = 1, sleep = 1, park = 1;
  wire y, q, qtm;
  vo_inv_2 inv (.A(a), .Y(y));
  vo_dff_1 ff (.CLK(clk), .D(d), .Q(q));
  vo_dfftm_1 tm (.CLK(clk), .D(d), .SLEEP(sleep), .PARK(park), .Q(qtm));
  vo_tap tap ();
  initial begin
    #5 $display("%b", y); a = 1; #5 $display("%b", y);
    clk = 1; #5 $display("%b%b", q, qtm); clk = 0; d = 0; #5 $display("%b%b", q, qtm);
    park = 0; #5 sleep = 0; #5 $display("%b", qtm); sleep = 1; #5 park = 1; #5 $display("%b", qtm);
    sleep = 0; #5 sleep = 1; #5 $display("%b", qtm);
    $finish;
  end
endmodule
""")
    run = subprocess.run(f"iverilog -g2012 -o bench.vvp {project / 'volga.v'} bench.v && vvp -n bench.vvp",
                         shell=True, cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    # retention sleep keeps 1 behind an unknown Q; deep sleep loses it
    assert run.stdout.split()[:7] == ["1", "0", "11", "11", "x", "1", "x"]


@pytest.mark.parametrize("case, says", [("missing_pin.json", "no pin Y"),
                                        ("unknown_timing_type.json", "timing_type 'combinational_rise_fall'"),
                                        ("garbled_table.json", "cell_rise is no 5 x 5 table")])
def test_bad_records(project, cases, case, says):
    with pytest.raises(VolgaError) as err:
        write_verilog([record(cases, f"bad/{case}")], project / "volga.v")
    assert says in str(err.value) and "\n" not in str(err.value)
    assert not (project / "volga.v").exists()


def test_library_lef(project):
    cells = ["vo_inv_2", "vo_tap", "vo_dff_1"]
    text = assemble_lef(cells, project / "volga.lef").read_text()
    assert text.startswith("# volga.lef: assembled by `volga views`")
    for statement in ("VERSION 5.8 ;", "BUSBITCHARS", "DIVIDERCHAR", "END LIBRARY"):
        assert sum(line.startswith(statement) for line in text.splitlines()) == 1
    assert re.findall(r"^SITE (\S+)$", text, re.M) == ["vo_site"]
    assert re.findall(r"^MACRO (\S+)$", text, re.M) == cells
    layout = db.Layout()
    layout.read(str(project / "volga.lef"))
    outline = layout.find_layer(db.LayerInfo("OUTLINE"))
    nm = round(0.001 / layout.dbu)
    sizes = {cell.name: (cell.bbox_per_layer(outline).width() // nm, cell.bbox_per_layer(outline).height() // nm)
             for cell in layout.each_cell()}
    assert sizes == {"vo_inv_2": (1440, 5040), "vo_tap": (960, 5040), "vo_dff_1": (8160, 5040)}


def test_missing_cell_lef(project):
    with pytest.raises(VolgaError, match=r"vo_fill_1: LEF missing: build/lef/vo_fill_1.lef"):
        assemble_lef(["vo_inv_2", "vo_fill_1"], project / "volga.lef")
    assert not (project / "volga.lef").exists()


def test_views_commit(project, monkeypatch):
    built = project / "build" / "views"
    for name, text in (("lib/volga_typ_1p20V_25C.lib", "library (a) {}\n"), ("lef/volga.lef", "END LIBRARY\n")):
        (built / name).parent.mkdir(parents=True, exist_ok=True)
        (built / name).write_text(text)
    with pytest.raises(VolgaError, match="view missing: build/views/verilog/volga.v"):
        commit_views(project)
    assert not (project / "lib").exists()
    (built / "verilog").mkdir()
    (built / "verilog" / "volga.v").write_text("module m; endmodule\n")
    (project / "lib").mkdir()
    (project / "lib" / "volga_old.lib").write_text("")
    commit_views(project)
    assert sorted(path.name for path in (project / "lib").iterdir()) == ["volga_typ_1p20V_25C.lib"]
    assert (project / "verilog" / "volga.v").read_text() == "module m; endmodule\n"
    monkeypatch.setenv("CI", "true")
    with pytest.raises(VolgaError, match="never in CI"):
        commit_views(project)


# an arc of one edge is dynamic logic's, from its data inputs, and needs a marked clock pin
def test_one_edge_arc_needs_a_clock_pin(project, cases):
    inv = record(cases, "vo_inv_2.typ_1p20V_25C.json")
    arc = inv["arcs"][0]
    del arc["cell_fall"], arc["fall_transition"]
    with pytest.raises(VolgaError, match="has no cell_fall"):
        write_verilog([inv], project / "volga.v")
    inv["pins"]["A"]["clock"] = True
    body = module(write_verilog([inv], project / "volga.v").read_text(), "vo_inv_2")
    assert f"(A => Y) = ({middle(arc, 'cell_rise')}, {middle(arc, 'cell_rise')});" in body


def test_constraint_on_a_cell_without_clock_fails_and_with_one_declares_notifier(project, cases):
    inv = record(cases, "vo_inv_2.typ_1p20V_25C.json")
    setup = {"pin": "A", "related_pin": "A", "timing_type": "setup_rising", "index_1": [0.1, 0.2, 0.3],
             "index_2": [0.1, 0.2, 0.3], "rise_constraint": [[0.01] * 3, [0.02] * 3, [0.03] * 3]}
    inv["arcs"].append(setup)
    with pytest.raises(VolgaError, match="no ff and no clock pin"):
        write_verilog([inv], project / "volga.v")
    inv["pins"]["A"]["clock"] = True
    body = module(write_verilog([inv], project / "volga.v").read_text(), "vo_inv_2")
    assert "  reg notifier;" in body and "$setup(posedge A, posedge A, 0.020, notifier);" in body
