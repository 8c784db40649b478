"""Verilog functional model"""

from pathlib import Path

from sprig.logic import Expression

# the table entry that each specify delay takes: second input slew, second load
SLEW_INDEX = 1
LOAD_INDEX = 1


class DelayError(Exception):
    pass


def delays_from_liberty(path, cell):
    """Specify paths of one cell from a Liberty file: (when, related, output, rise, fall) in ns, and the entry"""
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError:
        raise DelayError(f"{path}: Liberty not found") from None
    except Exception as error:
        raise DelayError(f"{path}: cannot parse ({error})") from None
    try:
        group = library.get_group("cell", cell)
    except Exception:
        return None
    if group is None:
        return None

    paths = []
    entry = None
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            when = timing.get("when")
            when = str(when).strip('"') if when is not None else None
            values = {}
            for key in ("cell_rise", "cell_fall"):
                table = timing.get_group(key)
                if table is None:
                    raise DelayError(f"{path}: {cell} {related} to {pin.args[0]} has no {key}")
                values[key] = table.get_array("values")[SLEW_INDEX][LOAD_INDEX]
                entry = (table.get_array("index_1")[0][SLEW_INDEX], table.get_array("index_2")[0][LOAD_INDEX])
            output = str(pin.args[0]).strip('"')
            paths.append((when, related, output, float(values["cell_rise"]), float(values["cell_fall"])))
    if not paths:
        raise DelayError(f"{path}: {cell} has no timing arc")
    return paths, entry


def write(name, pins, functions, out, delays=None, source=None):
    """functions maps each output to a function in Liberty syntax"""
    inputs = [pin for pin, direction in pins.items() if direction == "INPUT"]
    outputs = [pin for pin, direction in pins.items() if direction == "OUTPUT"]
    missing = [pin for pin in outputs if pin not in functions]
    if missing:
        raise ValueError(f"{name}: no function for {', '.join(missing)}")
    if delays is None:
        source = "none: no Liberty of this cell has been characterised yet, so the model has no specify block"
    lines = [
        f"// {name}, written by sprig",
        f"// delays: {source}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(outputs + inputs)});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(outputs)};",
    ]
    for pin in outputs:
        lines.append(f"  assign {pin} = {Expression(functions[pin]).render('verilog')};")
    if delays:
        lines.append("  specify")
        for when, related, output, rise, fall in delays:
            condition = f"if ({Expression(when).render('verilog')}) " if when else ""
            lines.append(f"    {condition}({related} => {output}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines.append("endmodule")
    lines.append("`endcelldefine")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def nearest_constraint_index(slews, constraint_slews):
    """The constraint slew nearest to the slew of the specify delays"""
    target = slews[SLEW_INDEX]
    return min(range(len(constraint_slews)), key=lambda index: abs(constraint_slews[index] - target))


def sequential_from_liberty(path, cell):
    """Specify entries of a flip-flop cell from a Liberty file, or None where the file lacks the cell

    Gives the delays as (related, output, timing type, rise, fall) in ns, with None for a missing edge,
    the checks as {(pin, timing type): (rise, fall)}, and the entries used.
    """
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError:
        raise DelayError(f"{path}: Liberty not found") from None
    except Exception as error:
        raise DelayError(f"{path}: cannot parse ({error})") from None
    try:
        group = library.get_group("cell", cell)
    except Exception:
        return None
    if group is None:
        return None

    paths, checks = [], {}
    delay_entry = check_entry = None
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            kind = str(timing["timing_type"]).strip('"')
            if kind in ("rising_edge", "clear", "preset"):
                values = []
                for key in ("cell_rise", "cell_fall"):
                    tables = timing.get_groups(key)
                    if not tables:
                        values.append(None)
                        continue
                    table = tables[0]
                    values.append(float(table.get_array("values")[SLEW_INDEX][LOAD_INDEX]))
                    delay_entry = (table.get_array("index_1")[0], table.get_array("index_2")[0])
                if values == [None, None]:
                    raise DelayError(f"{path}: {cell} {related} to {name} has no delay table")
                paths.append((related, name, kind, *values))
                continue
            values = []
            for key in ("rise_constraint", "fall_constraint"):
                tables = timing.get_groups(key)
                if not tables:
                    values.append(None)
                    continue
                table = tables[0]
                values.append(table.get_array("values"))
                check_entry = list(table.get_array("index_1")[0])
            checks[(name, kind)] = values
    if not paths:
        raise DelayError(f"{path}: {cell} has no timing arc")
    if delay_entry is None or check_entry is None:
        raise DelayError(f"{path}: {cell} has no delay or no constraint table")
    slews, loads = delay_entry
    index = nearest_constraint_index(slews, check_entry)
    picked = {}
    for key, values in checks.items():
        entry = []
        for array in values:
            if array is None:
                entry.append(None)
            elif key[1] == "min_pulse_width":
                entry.append(float(array[0][index]))
            else:
                entry.append(float(array[index][index]))
        picked[key] = tuple(entry)
    return paths, picked, (slews[SLEW_INDEX], loads[LOAD_INDEX], check_entry[index])


def write_sequential(name, pins, sequential, out, entries=None, source=None):
    """A model with one register for each bit, cleared while the clear input is low"""
    inputs = [pin for pin, direction in pins.items() if direction == "INPUT"]
    outputs = [pin for pin, direction in pins.items() if direction == "OUTPUT"]
    clock, clear = sequential["clock"], sequential["clear"]
    bits = [tuple(bit) for bit in sequential["bits"]]
    if entries is None:
        source = "none: no Liberty of this cell has been characterised yet, so the model has no specify block"
    states = [f"IQ{number}" for number in range(len(bits))]
    lines = [
        f"// {name}, written by sprig",
        f"// delays and timing checks: {source}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(outputs + inputs)});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(outputs)};",
        f"  reg {', '.join(states)};",
    ]
    if entries:
        lines.append("  reg notifier;")
    for state, (data, q, qn) in zip(states, bits):
        lines += [f"  always @(posedge {clock} or negedge {clear})",
                  f"    if (!{clear}) {state} <= 1'b0;",
                  f"    else {state} <= {data};",
                  f"  assign {q} = {state};",
                  f"  assign {qn} = ~{state};"]
    if entries:
        paths, checks = entries
        lines.append("  specify")
        for related, output, kind, rise, fall in paths:
            data = next(bit[0] for bit in bits if output in bit[1:])
            if kind == "rising_edge":
                lines.append(f"    (posedge {related} => ({output} : {data})) = ({rise:.3f}, {fall:.3f});")
            else:
                value = rise if rise is not None else fall
                lines.append(f"    (negedge {related} => ({output} : 1'b0)) = ({value:.3f}, {value:.3f});")

        def check(pin, kind):
            if (pin, kind) not in checks:
                raise DelayError(f"{name}: the Liberty has no {kind} of {pin}")
            return checks[(pin, kind)]

        for data, _, _ in bits:
            setup, hold = check(data, "setup_rising"), check(data, "hold_rising")
            lines.append(f"    $setuphold (posedge {clock}, posedge {data}, {setup[0]:.3f}, {hold[0]:.3f}, notifier);")
            lines.append(f"    $setuphold (posedge {clock}, negedge {data}, {setup[1]:.3f}, {hold[1]:.3f}, notifier);")
        recovery, removal = check(clear, "recovery_rising"), check(clear, "removal_rising")
        lines.append(f"    $recrem (posedge {clear}, posedge {clock}, {recovery[0]:.3f}, {removal[0]:.3f}, notifier);")
        clock_width, clear_width = check(clock, "min_pulse_width"), check(clear, "min_pulse_width")
        lines.append(f"    $width (posedge {clock}, {clock_width[0]:.3f}, 0, notifier);")
        lines.append(f"    $width (negedge {clock}, {clock_width[1]:.3f}, 0, notifier);")
        lines.append(f"    $width (negedge {clear}, {clear_width[1]:.3f}, 0, notifier);")
        lines.append("  endspecify")
    lines.append("endmodule")
    lines.append("`endcelldefine")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
