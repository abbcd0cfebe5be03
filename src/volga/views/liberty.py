from __future__ import annotations

from ..errors import VolgaError

THRESHOLDS = {"delay": 50, "slew_lower": 20, "slew_upper": 80}


def _number(value: float) -> str:
    return f"{value:.6g}"


def _row(values) -> str:
    return '"' + ", ".join(_number(v) for v in values) + '"'


def _table(kind: str, template: str, entry: dict, name: str, indent: str) -> list[str]:
    values = entry[name]
    lines = [f"{indent}{name} ({template}) {{", f"{indent}  index_1 ({_row(entry['index_1'])});"]
    if "index_2" in entry and isinstance(values[0], list):
        lines.append(f"{indent}  index_2 ({_row(entry['index_2'])});")
        rows = values
        if len(rows) != len(entry["index_1"]) or any(len(row) != len(entry["index_2"]) for row in rows):
            raise VolgaError(f"{kind} {name} does not fit its indices")
        body = (", \\\n" + indent + "    ").join(_row(row) for row in rows)
        lines += [f"{indent}  values ( \\", f"{indent}    {body} \\", f"{indent}  );"]
    else:
        if len(values) != len(entry["index_1"]):
            raise VolgaError(f"{kind} {name} does not fit its index")
        lines.append(f"{indent}  values ({_row(values)});")
    return lines + [f"{indent}}}"]


def cell(record: dict) -> str:
    """The cell group of one record, as the kit's Liberty writes its cells, with pg_pins as the kit's
    I/O library declares them."""
    name = record["cell"]
    pins = record["pins"]
    supplies = {pin: info for pin, info in pins.items() if info.get("power")}
    power = next((pin for pin, info in supplies.items() if info["power"] == "primary_power"), None)
    ground = next((pin for pin, info in supplies.items() if info["power"] == "primary_ground"), None)
    lines = [f"  cell ({name}) {{"]
    if record.get("legal"):
        lines.append(f"    /* characterised where {record['legal']} holds */")
    if record.get("area") is not None:
        lines.append(f"    area : {_number(record['area'])};")
    leakage = record.get("leakage")
    if leakage:
        lines.append(f"    cell_leakage_power : {_number(leakage['total'])};")
        for state in leakage["states"]:
            lines += ["    leakage_power () {", f'      when : "{state["when"]}";', f"      value : {_number(state['value'])};", "    }"]
    for pin, info in supplies.items():
        voltage = "VDD" if info["power"].endswith("power") else "VSS"
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {info['power']};", f"      voltage_name : {voltage};", "    }"]
    ff = record.get("ff")
    if ff:
        lines += [f"    ff ({ff['state']}, {ff['state']}N) {{", f'      clocked_on : "{ff["clocked_on"]}";',
                  f'      next_state : "{ff["next_state"]}";', "    }"]
    arcs = record.get("arcs", [])
    energies = record.get("power", [])
    for pin, info in pins.items():
        if info.get("power"):
            continue
        lines += [f"    pin ({pin}) {{", f"      direction : {info['direction']};"]
        if info.get("clock"):
            lines.append("      clock : true;")
        if "capacitance" in info:
            lines.append(f"      capacitance : {_number(info['capacitance'])};")
        if "function" in info:
            lines.append(f'      function : "{info["function"]}";')
        for key in ("max_transition", "max_capacitance"):
            if key in info:
                lines.append(f"      {key} : {_number(info[key])};")
        if power:
            lines.append(f"      related_power_pin : {power};")
        if ground:
            lines.append(f"      related_ground_pin : {ground};")
        for arc in (arc for arc in arcs if arc["pin"] == pin):
            kind = f"{name} {arc['related_pin']}->{pin}"
            lines += ["      timing () {", f'        related_pin : "{arc["related_pin"]}";']
            if arc.get("timing_sense"):
                lines.append(f"        timing_sense : {arc['timing_sense']};")
            lines.append(f"        timing_type : {arc['timing_type']};")
            if arc["timing_type"].startswith(("setup", "hold")):
                for table in ("rise_constraint", "fall_constraint"):
                    if table in arc:
                        lines += _table(kind, "constraint_template", arc, table, "        ")
            else:
                for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    if table in arc:
                        lines += _table(kind, "delay_template", arc, table, "        ")
            lines.append("      }")
        for energy in (energy for energy in energies if energy["pin"] == pin):
            lines.append("      internal_power () {")
            if energy.get("related_pin"):
                lines.append(f'        related_pin : "{energy["related_pin"]}";')
            template = "energy_template" if "index_2" in energy else "passive_energy_template"
            for table in ("rise_power", "fall_power"):
                if table in energy:
                    lines += _table(f"{name} {pin} energy", template, energy, table, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def library(name: str, corner: dict, records: list[dict], comment: str) -> str:
    """A whole Liberty file: the header of the kit's own files, templates, and each record's cell group.
    corner holds name, process, vdd and temp."""
    if not records:
        raise VolgaError(f"no cell for the library {name}")
    for record in records:
        if record["corner"] != corner["name"]:
            raise VolgaError(f"{record['cell']} was characterised at {record['corner']}, not at {corner['name']}")
    vdd, temp = corner["vdd"], corner["temp"]
    lines = [f"library ({name}) {{", f'  comment : "{comment}";', "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;", "  default_inout_pin_cap : 0;",
             "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;"]
    for edge in ("fall", "rise"):
        lines += [f"  input_threshold_pct_{edge} : {THRESHOLDS['delay']};", f"  output_threshold_pct_{edge} : {THRESHOLDS['delay']};",
                  f"  slew_lower_threshold_pct_{edge} : {THRESHOLDS['slew_lower']};",
                  f"  slew_upper_threshold_pct_{edge} : {THRESHOLDS['slew_upper']};"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {_number(temp)};",
              f"  nom_voltage : {_number(vdd)};", f"  voltage_map (VDD, {_number(vdd)});", "  voltage_map (VSS, 0);",
              f"  operating_conditions ({corner['name']}) {{", "    process : 1;", f"    temperature : {_number(temp)};",
              f"    voltage : {_number(vdd)};", "  }", f"  default_operating_conditions : {corner['name']};",
              "  lu_table_template (delay_template) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", "  }",
              "  lu_table_template (constraint_template) {", "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;", "  }",
              "  power_lut_template (energy_template) {", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", "  }",
              "  power_lut_template (passive_energy_template) {", "    variable_1 : input_transition_time;", "  }"]
    text = "\n".join(lines) + "\n"
    for record in sorted(records, key=lambda record: record["cell"]):
        text += cell(record)
    return text + "}\n"
