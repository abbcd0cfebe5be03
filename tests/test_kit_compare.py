from __future__ import annotations

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
SCRIPT = REPO / "benches" / "kit_compare.py"
CORNER = "typ_1p20V_25C"
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

# dataclasses look their module up in sys.modules
_spec = importlib.util.spec_from_file_location("kit_compare", SCRIPT)
kit_compare = importlib.util.module_from_spec(_spec)
sys.modules["kit_compare"] = kit_compare
_spec.loader.exec_module(kit_compare)
BenchError = kit_compare.BenchError
PAIRS = kit_compare.PAIRS


def log_name(deck: str) -> str:
    return f"{Path(deck).stem}.{CORNER}.log"


def good_log(bench: str) -> str:
    return "".join((CASES / bench / log_name(deck)).read_text() for deck in PAIRS[bench].decks)


def good_measurements(bench: str) -> dict[str, float]:
    return kit_compare.measurements(good_log(bench), kit_compare.measures(PAIRS[bench]))


def without(text: str, name: str) -> str:
    return "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))


def replaced(text: str, name: str, value: str) -> str:
    return re.sub(rf"^({name}\s*=\s*)\S+", rf"\g<1>{value}", text, flags=re.M)


# second calculation: the kit's own Liberty

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def unit(text: str, base: str) -> float:
    """'1ns' -> 1e-9, '1,pf' -> 1e-12, '1pW' -> 1e-12: the Liberty's unit in SI."""
    m = re.fullmatch(rf"(\d+(?:\.\d*)?)\s*,?\s*([fpnum]?){base}", text, re.I)
    assert m, f"unexpected Liberty unit {text!r}"
    return float(m.group(1)) * UNITS[m.group(2).lower()]


def liberty(cell: str, pin: str, related: str) -> dict:
    return kit_compare.liberty_table(kit_compare.kit_dir().joinpath(*kit_compare.KIT_LIB, LIBERTY), cell, pin, related)


def at_table_point(tmp_path: Path, bench: str, lib: dict, slew_index: int, load_index: int,
                   names: tuple[str, ...]) -> tuple[dict[str, float], float, float]:
    """The kit cell alone, from the kit's own netlist, through tests/cases/BENCH/liberty.sp at one
    point of the Liberty's tables: the measurements, and the tables' rise and fall delays (ns)."""
    ns = unit(lib["time_unit"], "s") / 1e-9
    pf = unit(lib["capacitive_load_unit"], "f") / 1e-12
    rise, fall = lib["cell_rise"], lib["cell_fall"]
    assert rise["index_1"] == fall["index_1"] and rise["index_2"] == fall["index_2"]
    ramp_ns = kit_compare.liberty_ramp_ns(rise["index_1"][slew_index] * ns, lib["slew_lower"] / 100,
                                          lib["slew_upper"] / 100, lib["derate"])
    load_pf = rise["index_2"][load_index] * pf

    # the models of the Liberty's corner (typ: mos_tt), as signoff writes them, and the point
    models = kit_compare.kit_dir() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    header = tmp_path / "header.spice"
    header.write_text(f"* {CORNER}\n.lib {models} mos_tt\n.temp {lib['nom_temperature']:g}\n"
                      f".param vdd={lib['nom_voltage']:g}\n"
                      f".param tramp={ramp_ns:g}n cload={load_pf:g}p th={lib['delay_pct'] / 100:g}\n")
    kit_compare.prepare(tmp_path, bench, header, None, kit_compare.kit_dir().joinpath(*kit_compare.KIT_SPICE))
    deck = tmp_path / "liberty.sp"
    shutil.copyfile(CASES / bench / "liberty.sp", deck)
    m = kit_compare.measurements(kit_compare.run_ngspice(deck), ("vdd_v", "rise_s", "fall_s") + names)
    assert m["vdd_v"] == pytest.approx(lib["nom_voltage"], rel=1e-6)
    return m, rise["values"][slew_index][load_index] * ns, fall["values"][slew_index][load_index] * ns


def test_kit_inverter_delay_and_leakage_match_the_kits_liberty(tmp_path):
    delay_tol, leak_tol = 0.10, 0.15
    lib = liberty("sg13g2_inv_2", "Y", "A")

    # 0.0186 ns, 0.36 pF: the load, not the ramp's shape, sets the delay; the edges differ by 24%
    m, want_rise, want_fall = at_table_point(tmp_path, "kit_inv", lib, 0, 5, ("i_a0_a", "i_a1_a", "iin_a1_a"))
    assert abs(want_rise / want_fall - 1) > 2 * delay_tol
    assert m["rise_s"] * 1e9 == pytest.approx(want_rise, rel=delay_tol)
    assert m["fall_s"] * 1e9 == pytest.approx(want_fall, rel=delay_tol)

    # leakage as the Liberty counts it: every pin's static power (VDD, and the input pin at A = 1)
    vdd = m["vdd_v"]
    pw = unit(lib["leakage_power_unit"], "W") / 1e-12
    a0 = -m["i_a0_a"] * vdd * 1e12
    a1 = (-m["i_a1_a"] - m["iin_a1_a"]) * vdd * 1e12
    when = {k: v * pw for k, v in lib["leakage_when"].items()}
    assert set(when) == {"!A&Y", "A&!Y"}
    assert a0 == pytest.approx(when["!A&Y"], rel=leak_tol), (a0, when)
    assert a1 == pytest.approx(when["A&!Y"], rel=leak_tol), (a1, when)
    assert (a0 + a1) / 2 == pytest.approx(lib["leakage"] * pw, rel=leak_tol)


def test_kit_flop_clk_to_q_matches_the_kits_liberty(tmp_path):
    tol = 0.08
    lib = liberty("sg13g2_dfrbpq_1", "Q", "CLK")

    # 0.0186 ns, 0.3 pF: the table's widest split of the two edges (20%)
    m, want_rise, want_fall = at_table_point(tmp_path, "kit_dff", lib, 0, 6, ())
    assert abs(want_rise / want_fall - 1) > 2 * tol
    assert m["rise_s"] * 1e9 == pytest.approx(want_rise, rel=tol), (m["rise_s"], want_rise)
    assert m["fall_s"] * 1e9 == pytest.approx(want_fall, rel=tol), (m["fall_s"], want_fall)


@pytest.mark.parametrize("bench, cell, load_index", [("kit_dand4", "sg13g2_and4_1", 2),
                                                     ("kit_iso", "sg13g2_and2_1", 6)])
def test_kit_and_gate_a_to_x_matches_the_kits_liberty(tmp_path, bench, cell, load_index):
    tol = 0.10
    lib = liberty(cell, "X", "A")

    # 0.0186 ns into 0.039 pF (and4: the edges differ by 56%) or 0.3 pF (and2: 24%)
    m, want_rise, want_fall = at_table_point(tmp_path, bench, lib, 0, load_index, ())
    assert abs(want_rise / want_fall - 1) > 2 * tol
    assert m["rise_s"] * 1e9 == pytest.approx(want_rise, rel=tol), (m["rise_s"], want_rise)
    assert m["fall_s"] * 1e9 == pytest.approx(want_fall, rel=tol), (m["fall_s"], want_fall)


def test_liberty_table_takes_the_timing_of_the_related_pin():
    lib = liberty("sg13g2_dfrbpq_1", "Q", "CLK")
    assert (lib["slew_lower"], lib["slew_upper"], lib["derate"], lib["delay_pct"]) == (20, 80, 1, 50)
    assert lib["cell_rise"]["values"][0][0] == pytest.approx(0.1563, abs=1e-4)
    assert all(len(row) == len(lib["cell_rise"]["index_2"]) for row in lib["cell_fall"]["values"])

    # RESET_B clears Q: a cell_fall table only
    with pytest.raises(BenchError, match="no cell_rise against RESET_B"):
        liberty("sg13g2_dfrbpq_1", "Q", "RESET_B")
    with pytest.raises(BenchError, match="no timing with related_pin D"):
        liberty("sg13g2_dfrbpq_1", "Q", "D")
    with pytest.raises(BenchError, match="has no cell nokit_inv_2"):
        liberty("nokit_inv_2", "Y", "A")


def test_liberty_ramp_follows_thresholds_and_derate():
    assert kit_compare.liberty_ramp_ns(0.06, 0.2, 0.8, 1.0) == pytest.approx(0.1)
    assert kit_compare.liberty_ramp_ns(0.06, 0.1, 0.9, 0.5) == pytest.approx(0.0375)


# figures from the logs

def test_inverter_figures_from_its_log():
    got = kit_compare.figures(PAIRS["kit_inv"], good_measurements("kit_inv"), 1.2)
    # by hand from the log's lines
    assert got["vo_fo4_ps"] == pytest.approx((55.89139 + 62.65723) / 2)
    assert got["kit_fo4_ps"] == pytest.approx((57.39355 + 64.36474) / 2)
    assert got["fo4_vs_kit_pct"] == pytest.approx(100 * (59.27431 / 60.879145 - 1))
    assert got["vo_leak_pw"] == pytest.approx(1.2 * (60.57074 + 70.49452) / 2)
    assert got["kit_leak_pw"] == pytest.approx(1.2 * (62.46858 + 90.05419) / 2)
    assert got["vo_leak_all_pw"] == pytest.approx(1.2 * (60.57074 + 70.49452) / 2 + 48.35871 / 2)
    leak_j = 1.2 * (60.57074 + 70.49452) / 2 * 1e-12 * 2e-9
    assert got["vo_energy_fj"] == pytest.approx((2.93087e-14 * 1.2 - leak_j) * 1e15)
    assert list(got)[:3] == ["vo_fo4_ps", "kit_fo4_ps", "fo4_vs_kit_pct"]


def test_flop_figures_from_its_logs():
    got = kit_compare.figures(PAIRS["kit_dff"], good_measurements("kit_dff"), 1.2)
    assert got["vo_clkq_rise_ps"] == pytest.approx(176.4164)
    assert got["kit_clkq_fall_ps"] == pytest.approx(172.2739)
    assert got["clkq_rise_vs_kit_pct"] == pytest.approx(100 * (176.4164 / 166.1080 - 1))
    assert got["clkq_fall_vs_kit_pct"] == pytest.approx(100 * (185.2105 / 172.2739 - 1))
    vo_i = [2.975862, 3.395709, 2.833756, 3.311173, 3.268102, 2.665115, 2.897525, 2.654011]
    vo_leak_pw = 1.2 * sum(vo_i) / 8 * 100
    assert got["vo_leak_pw"] == pytest.approx(vo_leak_pw)
    vo_pins = [0, 11.69351, 17.22408, 28.91756, 0, 11.69348, 17.22402, 28.91747]
    assert got["vo_leak_all_pw"] == pytest.approx(vo_leak_pw + sum(vo_pins) / 8)
    kit_pins = [32.18830, 43.72462, 56.67016, 67.93760, 32.45731, 43.99354, 57.20815, 68.47546]
    assert got["kit_leak_all_pw"] - got["kit_leak_pw"] == pytest.approx(sum(kit_pins) / 8)

    # energy per clock cycle: half the charge of two cycles, less leakage over one
    assert got["vo_energy_fj"] == pytest.approx((8.12740e-14 / 2 * 1.2 - vo_leak_pw * 1e-12 * 2e-9) * 1e15)
    assert set(got) >= {"leak_vs_kit_pct", "leak_all_vs_kit_pct", "energy_vs_kit_pct"}


def test_domino_figures_from_its_logs():
    got = kit_compare.figures(PAIRS["kit_dand4"], good_measurements("kit_dand4"), 1.2)
    assert got["vo_clk_rise_ps"] == pytest.approx(124.2983)
    assert got["vo_clk_fall_ps"] == pytest.approx(169.4626)
    assert got["kit_a_fall_ps"] == pytest.approx(89.54253)
    assert "vo_a_fall_ps" not in got and "kit_clk_rise_ps" not in got

    # CLK->Y and A->Y both against the kit's A->X
    assert got["clk_rise_vs_kit_pct"] == pytest.approx(100 * (124.2983 / 155.1697 - 1))
    assert got["a_rise_vs_kit_pct"] == pytest.approx(100 * (105.6442 / 155.1697 - 1))
    assert "a_fall_vs_kit_pct" not in got and "clk_fall_vs_kit_pct" not in got

    # ours over 32 states, the kit over 16
    vo_i = [9.081617, 8.938158, 8.937094, 8.937163, 8.936168, 8.936130, 8.936153, 8.936278,
            9.104870, 8.922110, 8.920198, 8.920554, 9.193693, 8.922054, 9.468180, 11.64164,
            8.520507, 8.598872, 8.344033, 8.802439, 8.342789, 8.344774, 8.342892, 10.62216,
            8.571416, 8.766266, 8.328423, 10.34991, 8.760143, 10.30616, 10.28323, 5.910964]
    vo_leak_pw = 1.2 * sum(vo_i) / 32 * 10
    assert got["vo_leak_pw"] == pytest.approx(vo_leak_pw)
    kit_i = [11.11682, 10.05797, 9.907282, 9.071666, 9.906499, 8.802903, 8.801620, 8.973543,
             10.03999, 9.048432, 8.791766, 8.821379, 9.044614, 8.797524, 8.784932, 17.44596]
    kit_leak_pw = 1.2 * sum(kit_i) / 16 * 10
    assert got["kit_leak_pw"] == pytest.approx(kit_leak_pw)
    kit_pins = [0, 19.62313, 5.407639, 39.24628, 2.511426, 25.01883, 6.266789, 58.86929,
                6.646457e-4, 19.62400, 5.396820, 39.24742, 2.685352e-3, 19.62673, 6.850770e-3, 80.72700]
    assert got["kit_leak_all_pw"] == pytest.approx(kit_leak_pw + sum(kit_pins) / 16)
    assert got["leak_vs_kit_pct"] == pytest.approx(100 * (vo_leak_pw / kit_leak_pw - 1))

    # energy per cycle: the deck's half of an even and an odd cycle's charge, less leakage over one
    assert got["vo_energy_fj"] == pytest.approx((3.58638e-14 * 1.2 - vo_leak_pw * 1e-12 * 2e-9) * 1e15)
    assert got["kit_energy_fj"] == pytest.approx((3.01356e-14 * 1.2 - kit_leak_pw * 1e-12 * 2e-9) * 1e15)
    assert list(got)[:4] == ["vo_a_rise_ps", "kit_a_rise_ps", "a_rise_vs_kit_pct", "vo_clk_rise_ps"]


def test_isolation_figures_from_its_log():
    got = kit_compare.figures(PAIRS["kit_iso"], good_measurements("kit_iso"), 1.2)
    assert got["vo_a_rise_ps"] == pytest.approx(96.38334)
    assert got["kit_a_fall_ps"] == pytest.approx(77.76440)
    assert got["a_fall_vs_kit_pct"] == pytest.approx(100 * (80.47573 / 77.76440 - 1))
    vo_leak_pw = 1.2 * (90.71673 + 89.73543 + 88.21386 + 102.8469) / 4
    assert got["vo_leak_pw"] == pytest.approx(vo_leak_pw)
    assert got["vo_leak_all_pw"] == pytest.approx(vo_leak_pw + (0 + 19.62310 + 1.156887e-3 + 40.36348) / 4)
    assert got["vo_energy_fj"] == pytest.approx((2.85371e-14 * 1.2 - vo_leak_pw * 1e-12 * 2e-9) * 1e15)
    assert got["kit_energy_fj"] > 0


def test_each_side_has_its_own_delays_and_states():
    names = kit_compare.measures(PAIRS["kit_dand4"])
    assert {"vo_clk_rise_s", "vo_clk_fall_s", "kit_a_fall_s", "vo_i_s32_a", "kit_out_s16_v"} <= set(names)
    assert not {"kit_clk_rise_s", "vo_a_fall_s", "kit_i_s17_a"} & set(names)

    # Y is high in ours' state 32 only, X in the kit's state 16 only
    m = good_measurements("kit_dand4")
    m["kit_out_s16_v"] = 0.0
    with pytest.raises(BenchError, match="kit_out_s16_v is 0 V, not 1.2 V: the cell is not in leakage state 16"):
        kit_compare.figures(PAIRS["kit_dand4"], m, 1.2)
    m = good_measurements("kit_dand4")
    m["vo_out_s16_v"] = 1.2
    with pytest.raises(BenchError, match="vo_out_s16_v is 1.2 V, not 0 V"):
        kit_compare.figures(PAIRS["kit_dand4"], m, 1.2)


@pytest.mark.parametrize("ours, kit", [(130e-12, 160e-12), (160e-12, 130e-12)])
def test_domino_against_a_kit_figure_of_another_name_in_both_orders(ours, kit):
    m = good_measurements("kit_dand4")
    m["vo_clk_rise_s"], m["kit_a_rise_s"] = ours, kit
    got = kit_compare.figures(PAIRS["kit_dand4"], m, 1.2)
    assert (got["clk_rise_vs_kit_pct"] < 0) == (ours < kit)
    assert got["clk_rise_vs_kit_pct"] == pytest.approx(100 * (ours / kit - 1))
    assert got["a_rise_vs_kit_pct"] == pytest.approx(100 * (m["vo_a_rise_s"] / kit - 1))


# areas from LEF

LEF = """VERSION 5.8 ;
MACRO vo_dand4_1
  CLASS CORE ;
  SIZE 3.360 BY 5.040 ;
END vo_dand4_1
MACRO vo_dand4_10
  SIZE 9.000 BY 5.040 ;
END vo_dand4_10
END LIBRARY
"""


def test_areas_from_both_lef_files(tmp_path):
    lef = tmp_path / "vo_dand4_1.lef"
    lef.write_text(LEF)
    got = kit_compare.areas(PAIRS["kit_dand4"], lef)
    assert got["vo_area_um2"] == pytest.approx(3.36 * 5.04)
    assert got["kit_area_um2"] == pytest.approx(14.5152)
    assert got["area_vs_kit_pct"] == pytest.approx(100 * (3.36 * 5.04 / 14.5152 - 1))
    assert kit_compare.lef_area(kit_compare.kit_dir().joinpath(*kit_compare.KIT_LEF), "sg13g2_and2_1",
                                "kit LEF") == pytest.approx(9.072)


@pytest.mark.parametrize("text, reason", [
    (LEF.replace("3.360 BY", "3.36O BY"), "SIZE in .* is '3.36O', not a number"),
    (LEF.replace("  SIZE 3.360 BY 5.040 ;\n", "", 1), "MACRO vo_dand4_1 has 0 SIZE lines, not one"),
    (LEF.replace("3.360 BY", "0 BY"), "SIZE in .* is 0, not positive"),
    (LEF.replace("vo_dand4_1\n", "vo_dand4_2\n"), "holds MACRO vo_dand4_1 0 times, not once"),
    (LEF + LEF, "holds MACRO vo_dand4_1 2 times, not once"),
])
def test_garbled_lef(tmp_path, text, reason):
    lef = tmp_path / "vo_dand4_1.lef"
    lef.write_text(text)
    with pytest.raises(BenchError, match=reason):
        kit_compare.areas(PAIRS["kit_dand4"], lef)


def test_missing_lef(tmp_path):
    with pytest.raises(BenchError, match="our LEF is missing"):
        kit_compare.areas(PAIRS["kit_iso"], tmp_path / "vo_iso_1.lef")


def test_comparison_is_ours_over_the_kits_less_one():
    assert kit_compare.versus(90.0, 100.0) == pytest.approx(-10.0)
    assert kit_compare.versus(100.0, 90.0) == pytest.approx(100 / 9)


@pytest.mark.parametrize("ours, kit", [(150e-12, 180e-12), (180e-12, 150e-12)])
def test_comparison_sign_in_both_orders(ours, kit):
    m = good_measurements("kit_dff")
    m["vo_clkq_rise_s"], m["kit_clkq_rise_s"] = ours, kit
    m["vo_q_c"], m["kit_q_c"] = -ours * 1e-3, -kit * 1e-3
    got = kit_compare.figures(PAIRS["kit_dff"], m, 1.2)
    faster = ours < kit
    assert (got["clkq_rise_vs_kit_pct"] < 0) == faster
    assert got["clkq_rise_vs_kit_pct"] == pytest.approx(100 * (ours / kit - 1))
    assert (got["energy_vs_kit_pct"] < 0) == faster


# failures, each with its reason

MISSING = {"kit_inv": "kit_fall_s", "kit_dff": "kit_clkq_fall_s", "kit_dand4": "kit_pin_s16_w",
           "kit_iso": "vo_a_fall_s"}


@pytest.mark.parametrize("bench", PAIRS)
def test_missing_measurement(bench):
    name = MISSING[bench]
    with pytest.raises(BenchError, match=f"no measurement {name}"):
        kit_compare.measurements(without(good_log(bench), name), kit_compare.measures(PAIRS[bench]))


@pytest.mark.parametrize("bench", PAIRS)
@pytest.mark.parametrize("value", ["failed", "nan", "1.2.3e-11", "inf"])
def test_garbled_measurement(bench, value):
    with pytest.raises(BenchError, match="measurement vo_q_c is"):
        kit_compare.measurements(replaced(good_log(bench), "vo_q_c", value), kit_compare.measures(PAIRS[bench]))


@pytest.mark.parametrize("bench", PAIRS)
def test_measurement_printed_twice(bench):
    with pytest.raises(BenchError, match="vo_i_s1_a is printed twice"):
        kit_compare.measurements(good_log(bench) + "vo_i_s1_a = -1e-10\n", kit_compare.measures(PAIRS[bench]))


def test_wrong_vdd_and_wrong_sign():
    m = good_measurements("kit_inv")
    with pytest.raises(BenchError, match="SIGNOFF_VDD is 1.08"):
        kit_compare.figures(PAIRS["kit_inv"], m, 1.08)
    m["vo_rise_s"] = -m["vo_rise_s"]
    with pytest.raises(BenchError, match="vo_rise_s is .* not positive"):
        kit_compare.figures(PAIRS["kit_inv"], m, 1.2)


def test_output_that_missed_its_clock_edge():
    m = good_measurements("kit_dff")
    m["kit_clkq_fall_s"] += 2e-9
    with pytest.raises(BenchError, match="kit_clkq_fall_s .* more than half the period"):
        kit_compare.figures(PAIRS["kit_dff"], m, 1.2)


def test_flop_not_in_its_leakage_state():
    m = good_measurements("kit_dff")
    m["vo_out_s5_v"] = 0.0
    with pytest.raises(BenchError, match="vo_out_s5_v is 0 V, not 1.2 V: the cell is not in leakage state 5"):
        kit_compare.figures(PAIRS["kit_dff"], m, 1.2)


def test_ngspice_error_lines():
    with pytest.raises(BenchError, match="measure  vo_rise_s"):
        kit_compare.check_log("Error: measure  vo_rise_s  trig(TRIG) : out of interval\n", 0)
    with pytest.raises(BenchError, match="exited with 1"):
        kit_compare.check_log("", 1)
    for bench in PAIRS:
        kit_compare.check_log(good_log(bench), 0)


def test_subckt_ports_and_bodies_are_checked():
    kit = PAIRS["kit_inv"].kit
    text = ".subckt sg13g2_inv_2 A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    with pytest.raises(BenchError, match="has ports A Y VDD VSS, expected Y A VDD VSS"):
        kit_compare.subckt(text, kit, "f")
    with pytest.raises(BenchError, match="has no .subckt sg13g2_inv_2"):
        kit_compare.subckt(text.replace("inv_2", "inv_4"), kit, "f")
    with pytest.raises(BenchError, match="has no .ends"):
        kit_compare.subckt(".subckt x A\nM1 a b c d n\n", kit_compare.Cell("x", ("A",)), "f")
    good = text.replace("A Y", "Y A")
    assert kit_compare.subckt(good, kit, "f").endswith(".ends\n")

    # a tapless cell extracted without its tap: the pMOS body is a floating well
    floating = good.replace(".ends", "XP0 Y A VDD well_n0 sg13_lv_pmos w=1u l=0.13u\n.ends")
    with pytest.raises(BenchError, match="XP0 of sg13g2_inv_2 has its body on well_n0, not VDD"):
        kit_compare.subckt(floating, kit, "f")


def test_prepare_refuses_missing_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    kit = kit_compare.kit_dir().joinpath(*kit_compare.KIT_SPICE)
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST is missing"):
        kit_compare.prepare(tmp_path, "kit_dff", header, tmp_path / "none.spice", kit)
    with pytest.raises(BenchError, match="kit netlist is missing"):
        kit_compare.prepare(tmp_path, "kit_dff", header, None, tmp_path / "none.spice")
    with pytest.raises(BenchError, match="run folder is missing"):
        kit_compare.prepare(tmp_path / "none", "kit_dff", header, None, kit)

    # the loads come from the kit's netlist, whatever the kit cell's file
    kit_compare.prepare(tmp_path, "kit_dff", header, None, kit)
    assert ".subckt sg13g2_inv_1 Y A VDD VSS" in (tmp_path / "kit_dff.loads.spice").read_text()


# the command, as signoff runs it

OUR_CELLS = {
    "kit_inv": ".subckt vo_inv_2 A Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1.94u l=0.13u\n"
               "X1 Y A VSS VSS sg13_lv_nmos w=1.3u l=0.13u\n.ends vo_inv_2\n",
    "kit_dff": ".subckt vo_dff_1 CLK D Q VDD VSS\nX0 Q D VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
               "X1 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends vo_dff_1\n",
    "kit_dand4": ".subckt vo_dand4_1 CLK A B C D Y VGND VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                 "X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends vo_dand4_1\n",
}


def stand_in(tmp_path: Path, bench: str, exit_code: int = 0) -> Path:
    """A stand-in ngspice that prints, for each deck, its log from a copy of tests/cases/BENCH/;
    returns the copy, for a test to spoil."""
    logs = tmp_path / "logs"
    logs.mkdir()
    for deck in PAIRS[bench].decks:
        shutil.copyfile(CASES / bench / log_name(deck), logs / f"{Path(deck).stem}.log")
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    fake = bin_ / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat \"{logs}/${{2%.sp}}.log\"\nexit {exit_code}\n")
    fake.chmod(0o755)
    return logs


def run_bench(tmp_path: Path, bench: str, *args: str, netlist: str | None = None) -> subprocess.CompletedProcess:
    """benches/kit_compare.py BENCH with signoff's variables; a stand-in ngspice if stand_in() made one."""
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    if (tmp_path / "bin").is_dir():
        env["PATH"] = f"{tmp_path / 'bin'}{os.pathsep}{env.get('PATH', '')}"
    header = tmp_path / "header.spice"
    header.write_text(f"* {CORNER}\n.lib "
                      f"{kit_compare.kit_dir() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} mos_tt\n"
                      ".temp 25\n.param vdd=1.2\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist or OUR_CELLS.get(bench, ""))
    env.update(SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
               SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25", SIGNOFF_CORNER=CORNER)
    return subprocess.run([sys.executable, str(SCRIPT), bench, *args], cwd=REPO, env=env,
                          capture_output=True, text=True)


def printed(proc: subprocess.CompletedProcess) -> dict[str, float]:
    assert proc.returncode == 0, proc.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in proc.stdout.splitlines())}


def one_line_failure(proc: subprocess.CompletedProcess) -> str:
    assert proc.returncode != 0
    assert proc.stdout == "", "a failed run prints no figure"
    err = proc.stderr.strip()
    assert err and "\n" not in err, f"not a one-line reason: {err!r}"
    return err


def test_command_inverter(tmp_path):
    stand_in(tmp_path, "kit_inv")
    got = printed(run_bench(tmp_path, "kit_inv"))
    assert got["vo_fo4_ps"] == pytest.approx(59.2743, rel=1e-5)
    assert got["kit_energy_fj"] > 0
    assert (tmp_path / "run" / "kit_inv.sp").read_text().startswith("kit_inv: ")
    assert "sg13g2_inv_2 Y A VDD VSS" in (tmp_path / "run" / "kit_inv.kitcell.spice").read_text()


def test_command_flop(tmp_path):
    stand_in(tmp_path, "kit_dff")
    got = printed(run_bench(tmp_path, "kit_dff"))
    assert list(got)[:3] == ["vo_clkq_rise_ps", "kit_clkq_rise_ps", "clkq_rise_vs_kit_pct"]
    assert got["kit_clkq_rise_ps"] == pytest.approx(166.108, rel=1e-5)
    assert all(name.endswith(("_ps", "_pw", "_fj", "_pct")) for name in got)
    for deck in ("kit_dff.sp", "kit_dff_leak.sp"):
        assert (tmp_path / "run" / deck).is_file()
    assert "num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_command_domino_with_areas(tmp_path):
    stand_in(tmp_path, "kit_dand4")
    lef = tmp_path / "vo_dand4_1.lef"
    lef.write_text(LEF)
    got = printed(run_bench(tmp_path, "kit_dand4", "--lef", str(lef)))
    assert got["kit_a_rise_ps"] == pytest.approx(155.170, rel=1e-5)
    assert got["kit_area_um2"] == pytest.approx(14.5152)
    assert list(got)[-3:] == ["vo_area_um2", "kit_area_um2", "area_vs_kit_pct"]
    for deck in ("kit_dand4.sp", "kit_dand4_leak.sp", "kit_dand4.loads.spice"):
        assert (tmp_path / "run" / deck).is_file()


def test_command_domino_missing_lef(tmp_path):
    stand_in(tmp_path, "kit_dand4")
    proc = run_bench(tmp_path, "kit_dand4", "--lef", str(tmp_path / "vo_dand4_1.lef"))
    assert "our LEF is missing" in one_line_failure(proc)


def test_command_missing_value(tmp_path):
    logs = stand_in(tmp_path, "kit_dff")
    leak = logs / "kit_dff_leak.log"
    leak.write_text(without(leak.read_text(), "kit_pin_s7_w"))
    assert "no measurement kit_pin_s7_w" in one_line_failure(run_bench(tmp_path, "kit_dff"))


def test_command_garbled_value(tmp_path):
    logs = stand_in(tmp_path, "kit_dff")
    main = logs / "kit_dff.log"
    main.write_text(replaced(main.read_text(), "vo_clkq_fall_s", "1.85e-10x"))
    assert "measurement vo_clkq_fall_s is '1.85e-10x'" in one_line_failure(run_bench(tmp_path, "kit_dff"))


def test_command_ngspice_exit_code(tmp_path):
    stand_in(tmp_path, "kit_inv", exit_code=1)
    assert "ngspice exited with 1" in one_line_failure(run_bench(tmp_path, "kit_inv"))


def test_command_failed_measure(tmp_path):
    logs = stand_in(tmp_path, "kit_dff")
    main = logs / "kit_dff.log"
    main.write_text(main.read_text() + "Error: measure  vo_clkq_rise_s  targ(TARG) : out of interval\n")
    assert "out of interval" in one_line_failure(run_bench(tmp_path, "kit_dff"))


def test_command_real_ngspice_error(tmp_path):
    """The real ngspice on a netlist whose device model does not exist: it stops, and so does the bench."""
    bad = OUR_CELLS["kit_inv"].replace("sg13_lv_pmos", "sg13_lv_pmoz")
    err = one_line_failure(run_bench(tmp_path, "kit_inv", netlist=bad))
    assert err.startswith("kit_compare.py: error: ngspice")
    assert (tmp_path / "run" / "kit_inv.log").is_file()


def test_command_missing_variable(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, str(SCRIPT), "kit_dff"], cwd=REPO, env=env, capture_output=True, text=True)
    assert "SIGNOFF_DIR is not set" in one_line_failure(proc)


def test_command_unknown_bench(tmp_path):
    stand_in(tmp_path, "kit_inv")
    err = one_line_failure(run_bench(tmp_path, "kit_nand"))
    assert "no bench kit_nand: the benches are kit_inv, kit_dff, kit_dand4, kit_iso" in err


def test_command_kit_netlist_without_the_cell(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt sg13g2_dfrbpq_2 Q CLK D RESET_B VDD VSS\n.ends\n")
    stand_in(tmp_path, "kit_dff")
    proc = run_bench(tmp_path, "kit_dff", "--kit-netlist", str(other))
    assert "has no .subckt sg13g2_dfrbpq_1" in one_line_failure(proc)


def test_command_missing_kit_netlist(tmp_path):
    stand_in(tmp_path, "kit_dff")
    proc = run_bench(tmp_path, "kit_dff", "--kit-netlist", str(tmp_path / "sg13g2_dfrbpq_1.spice"))
    assert "kit netlist is missing" in one_line_failure(proc)
