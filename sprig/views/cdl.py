"""CDL netlist from the hand-written schematic"""

import re


class SchematicError(Exception):
    pass


def read_subckt(path, name):
    """Ports and device lines of one .subckt, continuation lines joined"""
    try:
        text = path.read_text()
    except OSError:
        raise SchematicError(f"{path}: schematic not found") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())

    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise SchematicError(f"{path}: no .subckt {name}")
    if inside:
        raise SchematicError(f"{path}: .subckt {name} has no .ends")
    return ports, body


DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def devices(path, name):
    """Each MOS device as (instance, drain, gate, source, bulk, model, parameters)"""
    ports, body = read_subckt(path, name)
    result = []
    for words in body:
        if not words[0].upper().startswith(("X", "M")) or len(words) < 6:
            raise SchematicError(f"{path}: cannot read line {' '.join(words)!r}")
        model = words[5]
        if model not in DEVICES:
            raise SchematicError(f"{path}: {words[0]} uses {model}, which is not one of {', '.join(DEVICES)}")
        params = {}
        for item in words[6:]:
            key, _, value = item.partition("=")
            if not value:
                raise SchematicError(f"{path}: {words[0]} has parameter {item!r} without a value")
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise SchematicError(f"{path}: {words[0]} has no {key}")
        result.append((words[0], *words[1:5], model, params))
    return ports, result


def length(value):
    """A SPICE length such as 0.42u or 130n, in um"""
    match = re.fullmatch(r"([0-9.eE+-]+)([munp]?)", value)
    if not match:
        raise SchematicError(f"cannot read the length {value!r}")
    scale = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[match.group(2)]
    return float(match.group(1)) * scale


def write(path, name, pins, out):
    ports, mos = devices(path, name)
    if list(ports) != list(pins):
        raise SchematicError(f"{path}: ports {' '.join(ports)} differ from the cell's pins {' '.join(pins)}")
    kinds = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
    lines = [
        f"* {name}, written by sprig from {path.name}",
        f".SUBCKT {name} {' '.join(ports)}",
        "*.PININFO " + " ".join(f"{pin}:{kinds[direction]}" for pin, direction in pins.items()),
    ]
    for instance, drain, gate, source, bulk, model, params in mos:
        label = "M" + instance[1:] if instance[0].upper() == "X" else instance
        width = length(params["w"])
        channel = length(params["l"])
        fingers = params.get("ng", "1")
        lines.append(f"{label} {drain} {gate} {source} {bulk} {model} m={params.get('m', '1')} "
                     f"w={width * 1000:.2f}n l={channel * 1000:.2f}n ng={fingers}")
    lines.append(".ENDS")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
