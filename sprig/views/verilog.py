"""Verilog functional model"""


def write(name, pins, functions, out, delays=None):
    """functions maps each output to a Verilog expression of the inputs"""
    inputs = [pin for pin, direction in pins.items() if direction == "INPUT"]
    outputs = [pin for pin, direction in pins.items() if direction == "OUTPUT"]
    missing = [pin for pin in outputs if pin not in functions]
    if missing:
        raise ValueError(f"{name}: no function for {', '.join(missing)}")
    source = delays or "none: no Liberty of this cell has been characterised yet, so the model has no specify block"
    lines = [
        f"// {name}, written by sprig cell",
        f"// delays: {source}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(outputs + inputs)});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(outputs)};",
    ]
    for pin in outputs:
        lines.append(f"  assign {pin} = {functions[pin]};")
    lines.append("endmodule")
    lines.append("`endcelldefine")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
