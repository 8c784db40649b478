"""Multi-bit flip-flops against the kit's one-bit flip-flops, after extraction"""

import json
from pathlib import Path

import numpy as np

from sprig.char import sequential
from sprig.compare import CompareError

# the kit flip-flops that the multi-bit cells replace, with their areas from the kit's Liberty
KIT_FLOPS = {
    "sg13g2_dfrbp_1": {
        "pins": {"Q": "OUTPUT", "Q_N": "OUTPUT", "CLK": "INPUT", "D": "INPUT", "RESET_B": "INPUT",
                 "VDD": "INOUT", "VSS": "INOUT"},
        "sequential": {"clock": "CLK", "clear": "RESET_B", "bits": [("D", "Q", "Q_N")]},
        "area": 52.6176,
    },
}

# the table entries compared: the second input slew and the second load of the grid, and the sharpest
# data and clock edges of the constraint grid
SLEW_INDEX = 1
LOAD_INDEX = 1
CONSTRAINT_INDEX = 0


def read_result(path):
    try:
        result = json.loads(Path(path).read_text())
    except OSError:
        raise CompareError(f"{path}: no characterisation result; run sprig char first") from None
    except ValueError as error:
        raise CompareError(f"{path}: not valid JSON ({error})") from None
    if not result.get("sequential"):
        raise CompareError(f"{path}: holds no flip-flop")
    return result


def kit_result(kit_cell, corner, grid, kit_root, netlist, folder, log=print):
    """The kit flip-flop through the project's own characteriser, on its netlist from signoff extract"""
    folder = Path(folder)
    path = folder / "result.json"
    if path.is_file():
        result = read_result(path)
        if result.get("cell") == kit_cell and result.get("corner", {}).get("name") == corner["name"]:
            log(f"    {kit_cell}: reusing {path}")
            return result
    if not Path(netlist).is_file():
        raise CompareError(f"{netlist}: run signoff extract for {kit_cell} first")
    flop = KIT_FLOPS[kit_cell]
    # the characteriser times setup and hold on four bits at once, so a one-bit cell goes without them
    return sequential.characterise(kit_cell, flop["pins"], flop["sequential"], netlist, corner, grid, kit_root,
                                   folder, log=log, constraints=False)


def arc(result, related, output):
    for entry in result["arcs"]:
        if entry["related"] == related and entry["output"] == output:
            return entry
    raise CompareError(f"{result['cell']}: no arc from {related} to {output}")


def constraint(result, pin, kind):
    for entry in result["constraints"]:
        if entry["pin"] == pin and entry["type"] == kind:
            return entry
    raise CompareError(f"{result['cell']}: no {kind} of {pin}")


def clock_energy(result, clock):
    """Rise plus fall energy of CLK with the data held, in fJ, from the characteriser's pin power"""
    for entry in result["pin_power"]:
        if entry["pin"] == clock and "when" not in entry:
            return 1000 * (entry["rise_power"][SLEW_INDEX] + entry["fall_power"][SLEW_INDEX])
    raise CompareError(f"{result['cell']}: no internal power of the clock pin")


def figures(result, area, flop):
    """Per-bit figures of one cell at the compared entries, in ps, fF, fJ and um2; flop is its SEQUENTIAL"""
    bits = len(flop["bits"])
    clock, data, output, inverted = flop["clock"], flop["bits"][0][0], flop["bits"][0][1], flop["bits"][0][2]
    q = arc(result, clock, output)
    qn = arc(result, clock, inverted)
    point = (SLEW_INDEX, LOAD_INDEX)
    figures = {
        "area_per_bit": area / bits,
        "clock_capacitance": 1000 * result["capacitance_pf"][clock]["rise"],
        "clock_energy_per_bit": clock_energy(result, clock) / bits,
        "clk_q_rise": 1000 * np.array(q["cell_rise"])[point],
        "clk_q_fall": 1000 * np.array(q["cell_fall"])[point],
        "clk_qn_rise": 1000 * np.array(qn["cell_rise"])[point],
        "clk_qn_fall": 1000 * np.array(qn["cell_fall"])[point],
    }
    if "constraints" in result:
        setup = constraint(result, data, "setup_rising")
        hold = constraint(result, data, "hold_rising")
        edge = (CONSTRAINT_INDEX, CONSTRAINT_INDEX)
        figures.update({
            "setup_rise": 1000 * np.array(setup["rise_constraint"])[edge],
            "setup_fall": 1000 * np.array(setup["fall_constraint"])[edge],
            "hold_rise": 1000 * np.array(hold["rise_constraint"])[edge],
            "hold_fall": 1000 * np.array(hold["fall_constraint"])[edge],
        })
    return figures


ROWS = [
    ("area_per_bit", "Area per bit (um2)"),
    ("clock_capacitance", "CLK pin capacitance, one pin (fF)"),
    ("clock_energy_per_bit", "Clock energy per bit, D held, rise plus fall (fJ)"),
    ("clk_q_rise", "CLK to Q, Q rising (ps)"),
    ("clk_q_fall", "CLK to Q, Q falling (ps)"),
    ("clk_qn_rise", "CLK to Q_N, Q_N rising (ps)"),
    ("clk_qn_fall", "CLK to Q_N, Q_N falling (ps)"),
    ("setup_rise", "Setup, D rising (ps)"),
    ("setup_fall", "Setup, D falling (ps)"),
    ("hold_rise", "Hold, D rising (ps)"),
    ("hold_fall", "Hold, D falling (ps)"),
]


def kit_liberty_constraints(path, kit_cell):
    """Setup and hold of the kit flip-flop at the sharpest edges, in ps, from the kit's own Liberty"""
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(Path(path).read_text())
    except OSError:
        raise CompareError(f"{path}: kit Liberty not found") from None
    cell = library.get_group("cell", kit_cell)
    data = KIT_FLOPS[kit_cell]["sequential"]["bits"][0][0]
    found = {}
    for timing in cell.get_group("pin", data).get_groups("timing"):
        kind = str(timing["timing_type"]).strip('"').split("_")[0]
        for edge in ("rise", "fall"):
            found[f"{kind}_{edge}"] = 1000 * float(timing.get_group(f"{edge}_constraint").get_array("values")[0][0])
    missing = [key for key in ("setup_rise", "setup_fall", "hold_rise", "hold_fall") if key not in found]
    if missing:
        raise CompareError(f"{path}: {kit_cell} has no {', '.join(missing)}")
    return found


def table(ours, theirs, name, kit_cell, corner, from_liberty=()):
    """Markdown table; the kit figures named in from_liberty come from the kit's own Liberty"""
    lines = [f"{name} against {kit_cell} at {corner['name']}", "",
             f"| Figure | {name} | {kit_cell} | Ratio |", "|---|---|---|---|"]
    for key, label in ROWS:
        mine, kit = ours[key], theirs[key]
        if key in from_liberty:
            label += ", kit figure from its Liberty"
        ratio = f"{mine / kit:.2f}" if abs(kit) > 1e-9 and mine * kit > 0 else "-"
        lines.append(f"| {label} | {mine:.2f} | {kit:.2f} | {ratio} |")
    return "\n".join(lines) + "\n"
