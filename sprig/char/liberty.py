"""Liberty from characterisation results"""

from sprig.logic import Expression, minterm

# units, thresholds and defaults as in the kit's own Liberty
HEADER = """  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;"""


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def table(kind, template, values, slews, loads, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f"{pad}  index_1 ({row(slews)});",
             f"{pad}  index_2 ({row(loads)});",
             f"{pad}  values ( \\"]
    for index, values_row in enumerate(values):
        end = ", \\" if index < len(values) - 1 else " \\"
        lines.append(f"{pad}    {row(values_row)}{end}")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def templates(slews, loads):
    return [
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(slews)});",
        f"    index_2 ({row(loads)});",
        "  }",
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(slews)});",
        f"    index_2 ({row(loads)});",
        "  }",
    ]


def check_result(result):
    """Every figure that the writer needs must be there and finite"""
    for key in ("cell", "corner", "slews_ns", "loads_pf", "arcs", "capacitance_pf", "leakage_pw"):
        if key not in result:
            raise LibertyError(f"characterisation result has no {key}")
    shape = (len(result["slews_ns"]), len(result["loads_pf"]))
    for arc in result["arcs"]:
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"):
            values = arc.get(key)
            if not values or len(values) != shape[0] or any(len(r) != shape[1] for r in values):
                raise LibertyError(f"{result['cell']}: {arc.get('related')} to {arc.get('output')} {key} "
                                   f"is not a {shape[0]} by {shape[1]} table")
            if any(v != v or v in (float("inf"), float("-inf")) for r in values for v in r):
                raise LibertyError(f"{result['cell']}: {key} holds a value that is not finite")
    if not result["arcs"]:
        raise LibertyError(f"{result['cell']}: no timing arc")


def cell_group(result, area, pins, functions, notes=None):
    """The cell group of one cell, as lines"""
    check_result(result)
    slews, loads = result["slews_ns"], result["loads_pf"]
    notes = notes or {}
    leakage = result["leakage_pw"]
    lines = [f"  cell ({result['cell']}) {{",
             f"    area : {number(area)};",
             f"    cell_leakage_power : {number(sum(s['value'] for s in leakage) / len(leakage))};"]
    for state in leakage:
        lines += ["    leakage_power () {",
                  f"      value : {number(state['value'])};",
                  f'      when : "{minterm(state["when"])}";',
                  "    }"]

    for pin, kind in pins.items():
        if kind == "INPUT":
            if pin not in result["capacitance_pf"]:
                raise LibertyError(f"{result['cell']}: no capacitance for input {pin}")
            cap = result["capacitance_pf"][pin]
            lines += [f"    pin ({pin}) {{", "      direction : input;"]
            if pin in notes:
                lines.append(f"      /* {notes[pin]} */")
            lines += [f"      capacitance : {number((cap['rise'] + cap['fall']) / 2)};",
                      f"      rise_capacitance : {number(cap['rise'])};",
                      f"      fall_capacitance : {number(cap['fall'])};",
                      f"      max_transition : {number(slews[-1])};",
                      "    }"]

    for pin, kind in pins.items():
        if kind != "OUTPUT":
            continue
        lines += [f"    pin ({pin}) {{", "      direction : output;",
                  f'      function : "{Expression(functions[pin]).render("liberty")}";',
                  f"      max_capacitance : {number(loads[-1])};"]
        arcs = [arc for arc in result["arcs"] if arc["output"] == pin]
        if not arcs:
            raise LibertyError(f"{result['cell']}: output {pin} has no timing arc")
        for arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            if arc["when"]:
                lines.append(f'        when : "{arc["when"]}";')
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table(key, "delay_7x7", arc[key], slews, loads, 8)
            lines.append("      }")
        for arc in arcs:
            # a paired input moves with its leader, whose arcs carry the energy of both
            if not arc.get("power", True):
                continue
            lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
            if arc["when"]:
                lines.append(f'        when : "{arc["when"]}";')
            for key in ("rise_power", "fall_power"):
                lines += table(key, "energy_7x7", arc[key], slews, loads, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def sequential_templates(slews, constraint_slews):
    """Templates that only flip-flop cells use"""
    return [
        "  lu_table_template (constraint_4x4) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 ({row(constraint_slews)});",
        f"    index_2 ({row(constraint_slews)});",
        "  }",
        "  lu_table_template (pulse_4) {",
        "    variable_1 : constrained_pin_transition;",
        f"    index_1 ({row(constraint_slews)});",
        "  }",
        "  power_lut_template (passive_7) {",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({row(slews)});",
        "  }",
    ]


def check_sequential(result, bits):
    """Every figure that the flip-flop writer needs must be there, finite and of its grid's shape"""
    for key in ("cell", "corner", "slews_ns", "loads_pf", "constraint_slews_ns", "arcs", "constraints",
                "pin_power", "capacitance_pf", "leakage_pw", "criterion"):
        if key not in result:
            raise LibertyError(f"characterisation result has no {key}")
    cell = result["cell"]
    shapes = {"delay": (len(result["slews_ns"]), len(result["loads_pf"])),
              "constraint": (len(result["constraint_slews_ns"]),) * 2}

    def finite(values, what, shape):
        rows = values if len(shape) == 2 else [values]
        width = shape[-1]
        if not values or len(rows) != (shape[0] if len(shape) == 2 else 1) or any(len(r) != width for r in rows):
            raise LibertyError(f"{cell}: {what} is not a {' by '.join(str(n) for n in shape)} table")
        if any(not isinstance(v, (int, float)) or v != v or v in (float("inf"), float("-inf"))
               for r in rows for v in r):
            raise LibertyError(f"{cell}: {what} holds a value that is not finite")

    for arc in result["arcs"]:
        for key, values in arc.items():
            if key.startswith(("cell_", "rise_", "fall_")):
                finite(values, f"{arc['related']} to {arc['output']} {key}", shapes["delay"])
    for check in result["constraints"]:
        for key in ("rise_constraint", "fall_constraint"):
            if key in check:
                shape = shapes["constraint"] if check["type"] != "min_pulse_width" else shapes["constraint"][:1]
                finite(check[key], f"{check['pin']} {check['type']} {key}", shape)
    for power in result["pin_power"]:
        for key in ("rise_power", "fall_power"):
            if key in power:
                finite(power[key], f"{power['pin']} {key}", (len(result["slews_ns"]),))
    outputs = {pin for _, q, qn in bits for pin in (q, qn)}
    missing = sorted(outputs - {arc["output"] for arc in result["arcs"]})
    if missing:
        raise LibertyError(f"{cell}: no timing arc to {', '.join(missing)}")


def state_names(bit):
    return f"IQ{bit}", f"IQN{bit}"


def sequential_group(result, area, pins, sequential, notes=None):
    """The cell group of a cell of flip-flops with one clock and an active-low clear, as lines

    Each bit is an ff group of its own with distinct state names, which both OpenSTA and Yosys read.
    """
    bits = [tuple(bit) for bit in sequential["bits"]]
    check_sequential(result, bits)
    slews, loads = result["slews_ns"], result["loads_pf"]
    constraint_slews = result["constraint_slews_ns"]
    clock, clear = sequential["clock"], sequential["clear"]
    notes = notes or {}
    leakage = result["leakage_pw"]
    lines = [f"  cell ({result['cell']}) {{",
             f"    /* {result['criterion']} */",
             f"    area : {number(area)};",
             f"    cell_leakage_power : {number(sum(s['value'] for s in leakage) / len(leakage))};"]
    for state in leakage:
        lines += ["    leakage_power () {",
                  f"      value : {number(state['value'])};",
                  f'      when : "{minterm(state["when"])}";',
                  "    }"]

    for number_, (data, q, qn) in enumerate(bits):
        state, inverse = state_names(number_)
        lines += [f"    ff ({state},{inverse}) {{",
                  f'      clocked_on : "{clock}";',
                  f'      next_state : "{data}";',
                  f'      clear : "!{clear}";',
                  "    }"]

    power_by_pin = {}
    for entry in result["pin_power"]:
        power_by_pin.setdefault(entry["pin"], []).append(entry)
    for pin, kind in pins.items():
        if kind != "INPUT":
            continue
        if pin not in result["capacitance_pf"]:
            raise LibertyError(f"{result['cell']}: no capacitance for input {pin}")
        cap = result["capacitance_pf"][pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == clock:
            lines.append("      clock : true;")
        if pin in notes:
            lines.append(f"      /* {notes[pin]} */")
        lines += [f"      capacitance : {number((cap['rise'] + cap['fall']) / 2)};",
                  f"      rise_capacitance : {number(cap['rise'])};"]
        if "rise_range" in cap:
            lines.append(f"      rise_capacitance_range ({number(cap['rise_range'][0])}, {number(cap['rise_range'][1])});")
        lines.append(f"      fall_capacitance : {number(cap['fall'])};")
        if "fall_range" in cap:
            lines.append(f"      fall_capacitance_range ({number(cap['fall_range'][0])}, {number(cap['fall_range'][1])});")
        lines.append(f"      max_transition : {number(slews[-1])};")
        for check in result["constraints"]:
            if check["pin"] != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{check["related"]}";',
                      f"        timing_type : {check['type']};"]
            for key in ("rise_constraint", "fall_constraint"):
                if key not in check:
                    continue
                if check["type"] == "min_pulse_width":
                    lines += [f"        {key} (pulse_4) {{", f"          index_1 ({row(constraint_slews)});",
                              f"          values ({row(check[key])});", "        }"]
                else:
                    lines += table(key, "constraint_4x4", check[key], constraint_slews, constraint_slews, 8)
            lines.append("      }")
        for entry in power_by_pin.get(pin, []):
            lines.append("      internal_power () {")
            if entry.get("when"):
                lines.append(f'        when : "{entry["when"]}";')
            for key in ("rise_power", "fall_power"):
                if key in entry:
                    lines += [f"        {key} (passive_7) {{", f"          index_1 ({row(slews)});",
                              f"          values ({row(entry[key])});", "        }"]
            lines.append("      }")
        lines.append("    }")

    states = {}
    for number_, (_, q, qn) in enumerate(bits):
        states[q], states[qn] = state_names(number_)
    for pin, kind in pins.items():
        if kind != "OUTPUT":
            continue
        if pin not in states:
            raise LibertyError(f"{result['cell']}: output {pin} is not an output of any bit")
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{states[pin]}";',
                  f"      max_capacitance : {number(loads[-1])};"]
        arcs = [arc for arc in result["arcs"] if arc["output"] == pin]
        for arc in arcs:
            if arc.get("note"):
                lines.append(f"      /* {arc['related']} to {pin} {arc['note']} */")
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                      f"        timing_sense : {arc['sense']};", f"        timing_type : {arc['type']};"]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if key in arc:
                    lines += table(key, "delay_7x7", arc[key], slews, loads, 8)
            lines.append("      }")
        for arc in arcs:
            lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
            for key in ("rise_power", "fall_power"):
                if key in arc:
                    lines += table(key, "energy_7x7", arc[key], slews, loads, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library(name, corner, slews, loads, groups, generator, extra_templates=None):
    """A whole library around cell groups"""
    lines = [f"/* {name}: written by {generator}; do not edit */",
             f"library ({name}) {{", HEADER,
             f"  nom_process : 1;",
             f"  nom_temperature : {number(corner['temp'])};",
             f"  nom_voltage : {number(corner['vdd'])};",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {number(corner['temp'])};",
             f"    voltage : {number(corner['vdd'])};",
             "  }",
             f"  default_operating_conditions : {name};"]
    lines += templates(slews, loads) + (extra_templates or [])
    for group in groups:
        lines += group
    lines.append("}")
    return "\n".join(lines) + "\n"
