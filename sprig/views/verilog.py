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
