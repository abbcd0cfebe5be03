from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
from benchlib import BenchError, env, number, report, same_vdd, supply  # noqa: E402

KIT = "ihp-sg13g2"
KIT_SPICE = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
KIT_LIB = ("libs.ref", "sg13g2_stdcell", "lib")
KIT_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SIDES = ("vo", "kit")
BODY = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]


@dataclass(frozen=True)
class Pair:
    """One bench. Its decks print vdd_v, tper_s and, for X = vo and kit: X_DELAY_s for each of
    delays and of X's own (vo_delays, kit_delays), X_q_c (charge from the cell's own supply per
    cycle), and for each leakage state K X_i_sK_a (VDD current), X_pin_sK_w (static power into the
    input pins) and X_out_sK_v (the output, which must sit at the rail that outputs, or for the kit
    kit_outputs where given, holds for state K: 0 or 1). Each figure in compared is printed against
    the kit's of the same name, and each pair in against as ours against the kit's figure named."""
    ours: Cell
    kit: Cell
    decks: tuple[str, ...]
    delays: tuple[str, ...]
    outputs: tuple[int, ...]
    compared: tuple[str, ...]
    mean_delay: str = ""
    loads: tuple[Cell, ...] = ()
    vo_delays: tuple[str, ...] = ()
    kit_delays: tuple[str, ...] = ()
    kit_outputs: tuple[int, ...] = ()
    against: tuple[tuple[str, str], ...] = ()

    def own_delays(self, x: str) -> tuple[str, ...]:
        return self.delays + (self.vo_delays if x == "vo" else self.kit_delays)

    def states(self, x: str) -> tuple[int, ...]:
        return self.kit_outputs if x == "kit" and self.kit_outputs else self.outputs


PAIRS = {
    "kit_inv": Pair(
        ours=Cell("vo_inv_2", ("A", "Y", "VDD", "VSS")),
        kit=Cell("sg13g2_inv_2", ("Y", "A", "VDD", "VSS")),
        decks=("kit_inv.sp",),
        delays=("rise", "fall"),
        outputs=(1, 0),
        compared=("fo4_ps", "leak_pw", "leak_all_pw", "energy_fj"),
        mean_delay="fo4",
    ),
    "kit_dff": Pair(
        ours=Cell("vo_dff_1", ("CLK", "D", "Q", "VDD", "VSS")),
        kit=Cell("sg13g2_dfrbpq_1", ("Q", "CLK", "D", "RESET_B", "VDD", "VSS")),
        decks=("kit_dff.sp", "kit_dff_leak.sp"),
        delays=("clkq_rise", "clkq_fall"),
        outputs=(0, 0, 0, 0, 1, 1, 1, 1),
        compared=("clkq_rise_ps", "clkq_fall_ps", "leak_pw", "leak_all_pw", "energy_fj"),
        loads=(Cell("sg13g2_inv_1", ("Y", "A", "VDD", "VSS")),),
    ),
    "kit_dand4": Pair(
        ours=Cell("vo_dand4_1", ("CLK", "A", "B", "C", "D", "Y", "VGND", "VDD", "VSS")),
        kit=Cell("sg13g2_and4_1", ("X", "A", "B", "C", "D", "VDD", "VSS")),
        decks=("kit_dand4.sp", "kit_dand4_leak.sp"),
        delays=("a_rise",),
        vo_delays=("clk_rise", "clk_fall"),
        kit_delays=("a_fall",),
        # states count CLK A B C D up from 00000, and the kit's A B C D from 0000
        outputs=(0,) * 31 + (1,),
        kit_outputs=(0,) * 15 + (1,),
        compared=("a_rise_ps", "leak_pw", "leak_all_pw", "energy_fj"),
        against=(("clk_rise_ps", "a_rise_ps"),),
        loads=(Cell("sg13g2_inv_1", ("Y", "A", "VDD", "VSS")),),
    ),
    "kit_iso": Pair(
        ours=Cell("vo_iso_1", ("A", "SLEEP", "X", "VDD", "VSS")),
        kit=Cell("sg13g2_and2_1", ("X", "A", "B", "VDD", "VSS")),
        decks=("kit_iso.sp",),
        delays=("a_rise", "a_fall"),
        # A SLEEP (the kit's A B) = 00 01 10 11
        outputs=(0, 0, 0, 1),
        compared=("a_rise_ps", "a_fall_ps", "leak_pw", "leak_all_pw", "energy_fj"),
        loads=(Cell("sg13g2_inv_1", ("Y", "A", "VDD", "VSS")),),
    ),
}

# a .meas result: `name = value` and, for trig/targ and integ, more `key= value` pairs after it
MEAS_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s.*)?$")
ERROR_LINE = re.compile(r"\berror\b|\bfailed\b|timestep too small|singular matrix|aborted", re.I)


def _file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise BenchError(f"{what} is missing: {path}")
    return path


def _positive(value: float, what: str) -> float:
    if value <= 0:
        raise BenchError(f"{what} is {value:g}, not positive")
    return value


def kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise BenchError(f"kit {KIT} not found under PDK_ROOT ({path})")
    return path


def subckt(text: str, cell: Cell, where: str) -> str:
    """The .subckt ... .ends block of CELL in a SPICE file, its ports and device bodies checked."""
    lines = text.splitlines()
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell.name:
            if start is not None:
                raise BenchError(f"{where} holds .subckt {cell.name} twice")
            start = i
    if start is None:
        raise BenchError(f"{where} has no .subckt {cell.name}")
    header = lines[start].split()[2:]
    i = start + 1
    while i < len(lines) and lines[i].startswith("+"):
        header += lines[i][1:].split()
        i += 1
    found = [w for w in header if "=" not in w]
    if found != list(cell.ports):
        raise BenchError(f"{where}: .subckt {cell.name} has ports {' '.join(found)}, "
                         f"expected {' '.join(cell.ports)}")
    for end in range(start + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            block = lines[start:end + 1]
            tied(block, cell.name, where)
            return "\n".join(block) + "\n"
        if words and words[0].lower() == ".subckt":
            break
    raise BenchError(f"{where}: .subckt {cell.name} has no .ends")


def tied(block: list[str], name: str, where: str) -> None:
    """Every MOS body on its rail. A tapless cell extracted without its tap has a floating well,
    which leaks about twice as much and fails nothing else."""
    for line in block:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in BODY and words[4] != BODY[words[5]]:
            raise BenchError(f"{where}: {words[0]} of {name} has its body on {words[4]}, not {BODY[words[5]]}")


def spiceinit() -> str:
    """One thread, and the kit's compiled models read from $PDK_ROOT."""
    osdi = kit_dir() / "libs.tech" / "ngspice" / "osdi"
    lines = ["* written by benches/kit_compare.py for this run", "set num_threads=1", "set ng_nomodcheck",
             "set norefvalue"]
    for name in OSDI:
        lines.append(f"osdi '{_file(osdi / name, 'kit model library')}'")
    return "\n".join(lines) + "\n"


def prepare(folder: Path, bench: str, header: Path, netlist: Path | None, kit_netlist: Path) -> None:
    """Write into FOLDER what the decks of BENCH include: BENCH.header.spice, BENCH.cells.spice (our
    cell, unless NETLIST is None), BENCH.kitcell.spice, BENCH.loads.spice (the pair's loads, from
    the kit's own netlist), and .spiceinit."""
    pair = PAIRS[bench]
    if not folder.is_dir():
        raise BenchError(f"run folder is missing: {folder}")
    shutil.copyfile(_file(header, "SIGNOFF_HEADER"), folder / f"{bench}.header.spice")
    if netlist is not None:
        ours = subckt(_file(netlist, "SIGNOFF_NETLIST").read_text(errors="replace"), pair.ours, "SIGNOFF_NETLIST")
        (folder / f"{bench}.cells.spice").write_text(f"* {pair.ours.name}, copied from {netlist}\n{ours}")
    kits = subckt(_file(kit_netlist, "kit netlist").read_text(errors="replace"), pair.kit, str(kit_netlist))
    (folder / f"{bench}.kitcell.spice").write_text(f"* {pair.kit.name}, copied at run time from {kit_netlist}\n{kits}")
    if pair.loads:
        library = _file(kit_dir().joinpath(*KIT_SPICE), "kit netlist")
        text = library.read_text(errors="replace")
        blocks = "".join(subckt(text, cell, str(library)) for cell in pair.loads)
        (folder / f"{bench}.loads.spice").write_text(f"* loads, copied at run time from {library}\n{blocks}")
    (folder / ".spiceinit").write_text(spiceinit())


def run_ngspice(deck: Path) -> str:
    """ngspice -b DECK in the deck's folder, its log kept beside the deck. No time-out in seconds:
    the deck bounds the run by its step count."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise BenchError("ngspice is not on PATH")
    proc = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log = deck.with_suffix(".log")
    log.write_text(proc.stdout)
    check_log(proc.stdout, proc.returncode, log.name)
    return proc.stdout


def check_log(text: str, returncode: int, where: str = "the log") -> None:
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise BenchError(f"ngspice: {line.strip()} (see {where})")
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode} (see {where})")


def measures(pair: Pair) -> tuple[str, ...]:
    names = ["vdd_v", "tper_s"]
    for x in SIDES:
        states = range(1, len(pair.states(x)) + 1)
        names += [f"{x}_{delay}_s" for delay in pair.own_delays(x)]
        names.append(f"{x}_q_c")
        for kind in ("i_s{}_a", "pin_s{}_w", "out_s{}_v"):
            names += [f"{x}_{kind.format(k)}" for k in states]
    return tuple(names)


def measurements(text: str, names: tuple[str, ...]) -> dict[str, float]:
    """The .meas results NAMES from ngspice's log: each once, each one finite number."""
    found: dict[str, str] = {}
    wanted = {name.lower() for name in names}
    for line in text.splitlines():
        m = MEAS_LINE.match(line)
        if not m or m.group(1).lower() not in wanted:
            continue
        name = m.group(1).lower()
        if name in found:
            raise BenchError(f"measurement {name} is printed twice")
        found[name] = m.group(2)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"no measurement {', '.join(missing)} in the ngspice log")
    return {name: number(found[name.lower()], f"measurement {name}") for name in names}


def versus(ours: float, kit: float) -> float:
    """Ours over the kit's, less 1, in %: negative where ours is smaller (faster, leaner)."""
    return 100 * (ours / kit - 1)


def side(pair: Pair, m: dict[str, float], x: str, vdd: float, period: float) -> dict[str, float]:
    """One cell's figures, without its prefix X."""
    out: dict[str, float] = {}
    for delay in pair.own_delays(x):
        name = f"{x}_{delay}_s"
        value = _positive(m[name], name)
        if value > period / 2:
            raise BenchError(f"{name} is {value:g} s, more than half the period: the output missed its edge")
        out[f"{delay}_ps"] = value * 1e12
    if pair.mean_delay:
        out = {f"{pair.mean_delay}_ps": sum(out.values()) / len(out), **out}

    states = range(1, len(pair.states(x)) + 1)
    for k, level in zip(states, pair.states(x)):
        name = f"{x}_out_s{k}_v"
        if abs(m[name] - level * vdd) > 0.1 * vdd:
            raise BenchError(f"{name} is {m[name]:g} V, not {level * vdd:g} V: the cell is not in leakage state {k}")

    # supply currents are negative out of the source: static power drawn is -i x vdd
    leak = -vdd * sum(m[f"{x}_i_s{k}_a"] for k in states) / len(states)
    pins = sum(m[f"{x}_pin_s{k}_w"] for k in states) / len(states)
    out["leak_pw"] = _positive(leak, f"{x} leakage") * 1e12
    out["leak_all_pw"] = _positive(leak + pins, f"{x} leakage with the input pins") * 1e12
    energy = -m[f"{x}_q_c"] * vdd - leak * period
    out["energy_fj"] = _positive(energy, f"{x} energy") * 1e15
    return out


def figures(pair: Pair, m: dict[str, float], vdd: float) -> dict[str, float]:
    """The printed figures from the deck's measurements (SI units) and the corner's vdd (V)."""
    same_vdd(m["vdd_v"], vdd)
    period = _positive(m["tper_s"], "tper_s")
    ours, kits = (side(pair, m, x, vdd, period) for x in SIDES)
    against = dict(pair.against)
    delays = [name for name in (*ours, *kits) if name.endswith("_ps")]
    out: dict[str, float] = {}
    for name in dict.fromkeys([*delays, *ours, *kits]):
        if name in ours:
            out[f"vo_{name}"] = ours[name]
        if name in kits:
            out[f"kit_{name}"] = kits[name]
        kit = name if name in pair.compared else against.get(name)
        if kit:
            out[f"{name.rsplit('_', 1)[0]}_vs_kit_pct"] = versus(ours[name], kits[kit])
    return out


def lef_area(path: Path, cell: str, what: str) -> float:
    """SIZE width x height of MACRO CELL in a LEF file, um2."""
    text = _file(path, what).read_text(errors="replace")
    found = re.findall(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if len(found) != 1:
        raise BenchError(f"{path} holds MACRO {cell} {len(found)} times, not once")
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found[0], re.M)
    if len(size) != 1:
        raise BenchError(f"{path}: MACRO {cell} has {len(size)} SIZE lines, not one")
    width, height = (_positive(number(v, f"{cell} SIZE in {path}"), f"{cell} SIZE in {path}") for v in size[0])
    return width * height


def areas(pair: Pair, lef: Path) -> dict[str, float]:
    """Both cells' areas from their LEF SIZE lines: ours from the file LEF, the kit's from the kit's LEF."""
    ours = lef_area(lef, pair.ours.name, "our LEF")
    kit = lef_area(kit_dir().joinpath(*KIT_LEF), pair.kit.name, "kit LEF")
    return {"vo_area_um2": ours, "kit_area_um2": kit, "area_vs_kit_pct": versus(ours, kit)}


def liberty_ramp_ns(slew_ns: float, low: float, high: float, derate: float) -> float:
    """0-100% time of a straight ramp for a Liberty transition time: slew_derate_from_library turns
    the table's value into the time from LOW to HIGH (fractions of vdd)."""
    return slew_ns * derate / (high - low)


def _block(text: str, start: int) -> str:
    """The text between the brace that opens at or after START and its match."""
    open_ = text.index("{", start)
    depth = 0
    for i in range(open_, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[open_ + 1:i]
    raise BenchError("unbalanced braces in the Liberty file")


def _group(text: str, kind: str, name: str, what: str) -> str:
    m = re.search(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text)
    if not m:
        raise BenchError(f"{what} has no {kind} {name}")
    return _block(text, m.start())


def _attr(text: str, name: str, what: str) -> str:
    m = re.search(rf"\b{name}\s*:\s*\"?([^;\"]+)\"?\s*;", text)
    if not m:
        raise BenchError(f"{what}: no {name}")
    return m.group(1).strip()


def _list(text: str, name: str, what: str) -> list[list[float]]:
    m = re.search(rf"\b{name}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise BenchError(f"{what}: no {name}")
    rows = re.findall(r"\"([^\"]*)\"", m.group(1))
    return [[number(v, f"{what} {name}") for v in row.split(",")] for row in rows]


def _unit_pair(text: str, name: str, what: str) -> str:
    m = re.search(rf"\b{name}\s*\(([^)]*)\)", text)
    if not m:
        raise BenchError(f"{what}: no {name}")
    return m.group(1).replace(" ", "")


def _timing(pin: str, related: str, where: str) -> str:
    for t in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin):
        group = _block(pin, t.start())
        if _attr(group, "related_pin", where) == related:
            return group
    raise BenchError(f"{where}: no timing with related_pin {related}")


def liberty_table(path: Path, cell: str, pin: str, related: str) -> dict:
    """What a test needs from a kit Liberty file: units, thresholds, the cell's leakage, and the
    cell_rise and cell_fall tables (index_1 input transition, index_2 load) of PIN against RELATED."""
    text = _file(path, "Liberty file").read_text(errors="replace")
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
    if not m:
        raise BenchError(f"{path.name} has no cell {cell}")
    body = _block(text, m.start())
    head = text[:m.start()]
    out = {
        "time_unit": _attr(head, "time_unit", path.name),
        "leakage_power_unit": _attr(head, "leakage_power_unit", path.name),
        "capacitive_load_unit": _unit_pair(head, "capacitive_load_unit", path.name),
        "slew_lower": number(_attr(head, "slew_lower_threshold_pct_rise", path.name), "slew_lower"),
        "slew_upper": number(_attr(head, "slew_upper_threshold_pct_rise", path.name), "slew_upper"),
        "derate": number(_attr(head, "slew_derate_from_library", path.name), "slew_derate"),
        "delay_pct": number(_attr(head, "input_threshold_pct_rise", path.name), "input_threshold"),
        "nom_voltage": number(_attr(head, "nom_voltage", path.name), "nom_voltage"),
        "nom_temperature": number(_attr(head, "nom_temperature", path.name), "nom_temperature"),
        "leakage": number(_attr(body, "cell_leakage_power", cell), "cell_leakage_power"),
        "leakage_when": {},
    }
    for lp in re.finditer(r"\bleakage_power\s*\(\s*\)\s*\{", body):
        group = _block(body, lp.start())
        when = _attr(group, "when", f"{cell} leakage_power").replace(" ", "")
        out["leakage_when"][when] = number(_attr(group, "value", f"{cell} leakage_power"), "leakage_power")
    for other in ("slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall"):
        value = number(_attr(head, other, path.name), other)
        key = {"slew_lower_threshold_pct_fall": "slew_lower", "slew_upper_threshold_pct_fall": "slew_upper"}.get(
            other, "delay_pct")
        if value != out[key]:
            raise BenchError(f"{path.name}: {other} is {value:g}, unlike its rise or input twin {out[key]:g}")
    where = f"{cell} pin {pin}"
    timing = _timing(_group(body, "pin", pin, cell), related, where)
    for table in ("cell_rise", "cell_fall"):
        t = re.search(rf"\b{table}\s*\(\s*\w*\s*\)\s*\{{", timing)
        if not t:
            raise BenchError(f"{where}: no {table} against {related}")
        tb = _block(timing, t.start())
        out[table] = {"index_1": _list(tb, "index_1", table)[0], "index_2": _list(tb, "index_2", table)[0],
                      "values": _list(tb, "values", table)}
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Volga's cell against the kit's at one corner, "
                                                 "as a command bench of signoff")
    parser.add_argument("bench", help=f"the pair and its decks: {', '.join(PAIRS)}")
    parser.add_argument("--kit-netlist", type=Path, default=None,
                        help="a SPICE file holding the kit cell (default: the kit's sg13g2_stdcell.spice)")
    parser.add_argument("--lef", type=Path, default=None,
                        help="our cell's LEF: print both cells' areas, the kit's from its own LEF")
    args = parser.parse_args(argv)

    def compute() -> dict[str, float]:
        pair = PAIRS.get(args.bench)
        if pair is None:
            raise BenchError(f"no bench {args.bench}: the benches are {', '.join(PAIRS)}")
        folder = Path(env("SIGNOFF_DIR"))
        header = Path(env("SIGNOFF_HEADER"))
        netlist = Path(env("SIGNOFF_NETLIST"))
        vdd = supply()
        kit_netlist = args.kit_netlist or kit_dir().joinpath(*KIT_SPICE)
        prepare(folder, args.bench, header, netlist, kit_netlist)
        logs = ""
        for name in pair.decks:
            deck = folder / name
            deck.write_text(_file(BENCH / name, "bench deck").read_text())
            logs += run_ngspice(deck)
        found = figures(pair, measurements(logs, measures(pair)), vdd)
        if args.lef is not None:
            found |= areas(pair, args.lef)
        return found

    return report("kit_compare.py", compute)


if __name__ == "__main__":
    sys.exit(main())
