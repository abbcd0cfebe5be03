from __future__ import annotations

import math
import re
from pathlib import Path

from .. import paths, spicenet
from ..errors import VolgaError

DELAYS = ("combinational", "rising_edge", "falling_edge")
LIMITS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
SENSES = ("positive_unate", "negative_unate", "non_unate")
FF_KEYS = {"state", "state_n", "clocked_on", "next_state"}
# inputs that no function reads, and the power modes the writer models for them
MODES = {frozenset({"SLEEP", "PARK"})}
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'^&*|+()]))")


def write_verilog(records, path: Path) -> Path:
    records = list(records)
    if not records:
        raise VolgaError("no characterised cell to write Verilog for")
    corners = sorted({str(record.get("corner")) for record in records})
    if len(corners) > 1:
        raise VolgaError(f"Verilog takes one corner's records, and these are of {', '.join(corners)}")
    if strange := [record for record in records if not isinstance(record, dict)]:
        raise VolgaError(f"a record that is no table: {str(strange[0])[:60]}")
    names = [record.get("cell") for record in records]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise VolgaError(f"two records of {twice[0]}")
    out = [f"// volga.v: written by `volga views` (volga.views.verilog) from the characterisation at {corners[0]}",
           "// each specify delay and limit is that corner's table entry at index_1[n // 2], index_2[m // 2] "
           "of its n x m grid, in ns rounded to 1 ps",
           "`timescale 1ns/1ps", ""]
    for record in sorted(records, key=lambda record: str(record.get("cell"))):
        out += _module(record)
    paths.write_atomic(path, "\n".join(out))
    return path


def _module(record: dict) -> list[str]:
    cell = record.get("cell")
    if not isinstance(cell, str) or not paths.CELL_NAME.fullmatch(cell):
        raise VolgaError(f"a record without a cell name: {str(record)[:60]}")
    pins = record.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise VolgaError(f"{cell}: the record has no pins")
    ports = spicenet.read(paths.netlist(cell), cell).ports
    if missing := [port for port in ports if port not in pins]:
        raise VolgaError(f"{cell}: the record has no pin {missing[0]} of its schematic's ports ({' '.join(ports)})")
    if strange := [pin for pin in pins if pin not in ports]:
        raise VolgaError(f"{cell}: the record's pin {strange[0]} is no port of its schematic ({' '.join(ports)})")
    inputs, outputs, supplies = _sorted_ports(cell, ports, pins)
    ff = record.get("ff")
    state: list[str] = []
    read: set[str] = set()
    if ff is not None:
        if not isinstance(ff, dict) or not {"state", "clocked_on", "next_state"} <= ff.keys() or ff.keys() - FF_KEYS:
            raise VolgaError(f"{cell}: ff needs state, clocked_on and next_state, and may have state_n: {str(ff)[:60]}")
        state = [ff[key] for key in ("state", "state_n") if key in ff]
        if not all(isinstance(name, str) and re.fullmatch(r"[A-Za-z_]\w*", name) for name in state) or set(state) & set(ports):
            raise VolgaError(f"{cell}: the ff's state {state} must be names that are no ports")
        clock = _expression(cell, "clocked_on", ff["clocked_on"], inputs)
        match = re.fullmatch(r"(~?)(\w+)", clock.text)
        if not match:
            raise VolgaError(f"{cell}: clocked_on {ff['clocked_on']!r} is no single pin or its complement")
        edge = f"{'negedge' if match[1] else 'posedge'} {match[2]}"
        data = _expression(cell, "next_state", ff["next_state"], inputs)
        read |= clock.names | data.names
    functions = {}
    for port in outputs:
        function = pins[port].get("function")
        if function is None:
            raise VolgaError(f"{cell}: output {port} has no function")
        functions[port] = _expression(cell, f"the function of {port}", function, inputs + state)
        read |= functions[port].names
    clocked = ff is not None or any(isinstance(pin, dict) and pin.get("clock") for pin in pins.values())
    arcs = [_arc(cell, arc, inputs, outputs, clocked) for arc in record.get("arcs") or []]
    read |= {arc["related_pin"] for arc in arcs} | {arc["pin"] for arc in arcs if arc["pin"] in inputs}
    unread = frozenset(port for port in inputs if port not in read)
    modes = bool(outputs and unread)
    if modes and (unread not in MODES or ff is None):
        raise VolgaError(f"{cell}: input {sorted(unread)[0]} is read by no function or arc, and is no known power mode")

    out = ["`celldefine", f"module {cell} ({', '.join(inputs + outputs)}"]
    if supplies:
        out += ["`ifdef USE_POWER_PINS", f"  {', ' if inputs + outputs else ''}{', '.join(supplies)}", "`endif"]
    out.append(");")
    out += [f"  input {port};" for port in inputs] + [f"  output {port};" for port in outputs]
    if supplies:
        out += ["`ifdef USE_POWER_PINS", *[f"  inout {port};" for port in supplies], "`endif"]
    if ff is None and any(arc["timing_type"] in LIMITS for arc in arcs):
        out.append("  reg notifier;")
    if ff is not None:
        out.append(f"  reg {state[0]}, notifier;")
        if len(state) > 1:
            out.append(f"  wire {state[1]} = ~{state[0]};")
        if modes:
            # tri-mode, pins active low: in sleep a 0 at Q sits at VGND and a clock edge upsets the
            # state; with PARK high as well (deep sleep) VGND floats and the state is lost
            out += [f"  always @({edge}) {state[0]} <= SLEEP ? {data.text} : 1'bx;",
                    f"  always @(SLEEP or PARK) if (SLEEP === 1'b0 && PARK === 1'b1) {state[0]} <= 1'bx;"]
        else:
            out.append(f"  always @({edge}) {state[0]} <= {data.text};")
        out.append(f"  always @(notifier) {state[0]} <= 1'bx;")
    for port in outputs:
        text = f"SLEEP ? {functions[port].text} : 1'bx" if modes else functions[port].text
        out.append(f"  assign {port} = {text};")
    out += _specify(cell, arcs, data.text if ff is not None else "")
    out += ["endmodule", "`endcelldefine", ""]
    return out


def _sorted_ports(cell: str, ports: list[str], pins: dict) -> tuple[list[str], list[str], list[str]]:
    inputs, outputs, supplies = [], [], []
    for port in ports:
        pin = pins[port] if isinstance(pins[port], dict) else {}
        if pin.get("power"):
            supplies.append(port)
        elif pin.get("direction") == "input":
            inputs.append(port)
        elif pin.get("direction") == "output":
            outputs.append(port)
        else:
            raise VolgaError(f"{cell}: pin {port} has direction {pin.get('direction')!r}, and is no supply")
    return inputs, outputs, supplies


def _specify(cell: str, arcs: list[dict], data: str) -> list[str]:
    lines, seen = [], set()
    for arc in arcs:
        kind = arc["timing_type"]
        if kind not in DELAYS:
            continue
        key = (arc["related_pin"], arc["pin"])
        if key in seen:
            raise VolgaError(f"{cell}: two delay arcs from {key[0]} to {key[1]}")
        seen.add(key)
        # dynamic logic has one edge from its data inputs: the other takes the same delay
        rise, fall = (_ns(_middle(cell, arc, table if table in arc else other))
                      for table, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")))
        # no polarity (-=>): Yosys refuses it, and Liberty holds the sense
        if kind == "combinational":
            lines.append(f"    ({arc['related_pin']} => {arc['pin']}) = ({rise}, {fall});")
        else:
            edge = "posedge" if kind == "rising_edge" else "negedge"
            lines.append(f"    ({edge} {arc['related_pin']} => ({arc['pin']} : {data})) = ({rise}, {fall});")
    limits: dict[tuple, dict] = {}
    for arc in arcs:
        kind = arc["timing_type"]
        if kind not in LIMITS:
            continue
        check, clock = kind.split("_")
        for table, data_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
            if table in arc:
                key = ("posedge" if clock == "rising" else "negedge", arc["related_pin"], data_edge, arc["pin"])
                if check in limits.setdefault(key, {}):
                    raise VolgaError(f"{cell}: two {kind} arcs of {arc['pin']} to {arc['related_pin']}")
                limits[key][check] = _ns(_middle(cell, arc, table))
    for (clock_edge, clock, data_edge, pin), found in limits.items():
        reference, event = f"{clock_edge} {clock}", f"{data_edge} {pin}"
        if len(found) == 2:
            lines.append(f"    $setuphold({reference}, {event}, {found['setup']}, {found['hold']}, notifier);")
        elif "setup" in found:
            lines.append(f"    $setup({event}, {reference}, {found['setup']}, notifier);")
        else:
            lines.append(f"    $hold({reference}, {event}, {found['hold']}, notifier);")
    return ["  specify", *lines, "  endspecify"] if lines else []


def _arc(cell: str, arc, inputs: list[str], outputs: list[str], stored: bool) -> dict:
    if not isinstance(arc, dict):
        raise VolgaError(f"{cell}: an arc that is no table: {str(arc)[:60]}")
    # Liberty's default timing_type
    arc = {"timing_type": "combinational"} | arc
    pin, related, kind = arc.get("pin"), arc.get("related_pin"), arc["timing_type"]
    where = f"{cell}: {kind} arc {related}->{pin}"
    if kind not in DELAYS + LIMITS:
        raise VolgaError(f"{cell}: arc {related}->{pin} has timing_type {kind!r}, which the Verilog writer does not know")
    if kind != "combinational" and not stored:
        raise VolgaError(f"{where} on a cell with no ff and no clock pin")
    if related not in inputs or pin not in (outputs if kind in DELAYS else inputs):
        raise VolgaError(f"{where} does not run from an input to {'an output' if kind in DELAYS else 'an input'}")
    if kind in DELAYS:
        if kind == "combinational" and arc.get("timing_sense", "non_unate") not in SENSES:
            raise VolgaError(f"{where} has timing_sense {arc['timing_sense']!r}")
        # only dynamic logic, whose clock pin is marked, has arcs of one edge
        tables = [table for table in ("cell_rise", "cell_fall") if table in arc]
        if not tables or (len(tables) < 2 and (kind != "combinational" or not stored)):
            raise VolgaError(f"{where} has no {'cell_fall' if 'cell_rise' in tables else 'cell_rise'}")
    else:
        tables = [table for table in ("rise_constraint", "fall_constraint") if table in arc]
        if not tables:
            raise VolgaError(f"{where} has neither rise_constraint nor fall_constraint")
    for table in tables:
        _middle(cell, arc, table)
    return arc


def _middle(cell: str, arc: dict, table: str) -> float:
    where = f"{cell}: {arc['timing_type']} arc {arc['related_pin']}->{arc['pin']}"
    axes = [arc.get(index) for index in ("index_1", "index_2")]
    if not all(isinstance(axis, list) and axis and all(_number(value) for value in axis) for axis in axes):
        raise VolgaError(f"{where}: index_1 and index_2 must be lists of numbers")
    rows = arc[table]
    if not (isinstance(rows, list) and len(rows) == len(axes[0])
            and all(isinstance(row, list) and len(row) == len(axes[1]) and all(map(_number, row)) for row in rows)):
        raise VolgaError(f"{where}: {table} is no {len(axes[0])} x {len(axes[1])} table of numbers")
    return float(rows[len(axes[0]) // 2][len(axes[1]) // 2])


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _ns(value: float) -> str:
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


class _Expression:
    def __init__(self, text: str, names: set[str]):
        self.text, self.names = text, names


def _expression(cell: str, what: str, source, names: list[str]) -> _Expression:
    # fully bracketed, since Liberty binds ^ tighter than & and Verilog the other way round
    if not isinstance(source, str) or not source.strip():
        raise VolgaError(f"{cell}: {what} is no expression: {source!r}")
    tokens, at = [], 0
    while at < len(source.rstrip()):
        match = TOKEN.match(source, at)
        if not match:
            raise VolgaError(f"{cell}: {what} {source!r} has an unknown sign at {source[at:].strip()[:10]!r}")
        tokens.append(match.group(1, 2, 3))
        at = match.end()
    used: set[str] = set()
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None, None)

    def take(sign):
        nonlocal position
        if peek()[2] != sign:
            raise VolgaError(f"{cell}: {what} {source!r} wants {sign!r}")
        position += 1

    def either():
        nonlocal position
        terms = [both()]
        while peek()[2] in ("|", "+"):
            position += 1
            terms.append(both())
        return terms[0] if len(terms) == 1 else "(" + " | ".join(terms) + ")"

    def both():
        nonlocal position
        terms = [differ()]
        while True:
            name, constant, sign = peek()
            if sign in ("&", "*"):
                position += 1
            elif not (name or constant or sign in ("!", "(")):
                break
            terms.append(differ())
        return terms[0] if len(terms) == 1 else "(" + " & ".join(terms) + ")"

    def differ():
        nonlocal position
        terms = [negated()]
        while peek()[2] == "^":
            position += 1
            terms.append(negated())
        return terms[0] if len(terms) == 1 else "(" + " ^ ".join(terms) + ")"

    def negated():
        nonlocal position
        if peek()[2] == "!":
            position += 1
            return f"~{negated()}"
        text = primary()
        while peek()[2] == "'":
            position += 1
            text = f"~{text}"
        return text

    def primary():
        nonlocal position
        name, constant, sign = peek()
        if position == len(tokens):
            raise VolgaError(f"{cell}: {what} {source!r} ends early")
        if sign == "(":
            position += 1
            text = either()
            take(")")
            return text
        position += 1
        if constant:
            return f"1'b{constant}"
        if name in names:
            used.add(name)
            return name
        raise VolgaError(f"{cell}: {what} {source!r} has {name or sign!r} where a pin, a state or a bracket belongs")

    text = either()
    if position != len(tokens):
        raise VolgaError(f"{cell}: {what} {source!r} does not end where it should")
    return _Expression(text, used)
