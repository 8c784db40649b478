"""SPRIG cells against their nearest kit cells, after extraction"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sprig.char import arcs as arcs_module
from sprig.char import deck as deck_module
from sprig.char import run as run_module
from sprig.char import waves
from sprig.logic import states

# the nearest kit cells, with their functions and areas from the kit's Liberty
KIT_CELLS = {
    "sg13g2_mux2_1": {"functions": {"X": "(!S & A0) | (S & A1)"}, "inputs": ["A0", "A1", "S"], "area": 18.144},
    "sg13g2_xor2_1": {"functions": {"X": "A ^ B"}, "inputs": ["A", "B"], "area": 14.5152},
    # the kit's way to build sp_dca_1: four sg13g2_mux2_1 selected by X and two sg13g2_inv_1
    "sg13g2_dca_equivalent": {
        "functions": {"S1": "(!X & CI1) | (X & !CI1)", "CO1": "(!X & A) | (X & CI1)",
                      "S2": "(!X & CI2) | (X & !CI2)", "CO2": "(!X & A) | (X & CI2)"},
        "inputs": ["A", "X", "CI1", "CI2"], "area": 4 * 18.144 + 2 * 5.4432,
        "netlist": "cells/reference/sg13g2_dca_equivalent.spice", "parts": ["sg13g2_mux2_1", "sg13g2_inv_1"]},
    # the kit's way to have both polarities of sp_xnx2_1: sg13g2_xor2_1 and an sg13g2_inv_1 on its output
    "sg13g2_xnx_equivalent": {
        "functions": {"X": "A ^ B", "XN": "!(A ^ B)"}, "inputs": ["A", "B"], "area": 14.5152 + 5.4432,
        "netlist": "cells/reference/sg13g2_xnx_equivalent.spice", "parts": ["sg13g2_xor2_1", "sg13g2_inv_1"]},
}
DRIVER = "sg13g2_buf_1"
RAMP_SLEW_NS = 0.05
LOAD_PF = 0.01
SMALL_LOAD_PF = 0.001
PERIOD_NS = 6.0

# keep the gear settings with which the datasheets' comparison tables were run
OPTIONS = "method=gear trtol=0.2 reltol=1e-3 klu"


class CompareError(Exception):
    pass


@dataclass
class Side:
    cell: str
    inputs: list
    outputs: list
    functions: dict
    area: float
    # inputs that always move against another, such as XN against X
    pairs: dict = field(default_factory=dict)
    # further netlists that the cell is built from
    parts: list = field(default_factory=list)


def ramp(source, node, falling=False):
    """A source that rises (or falls) at 0.1 ns and goes back half a period later"""
    low, high = ("{vdd}", "0") if falling else ("0", "{vdd}")
    return (f"{source} {node} 0 pwl(0 {low} 0.1n {low} {{0.1n+ramp}} {high} {{0.1n+half}} {high} "
            f"{{0.1n+half+ramp}} {low})")


def instance_lines(name, side, ports, related, state, load_pf, driven):
    """One cell with its own supply, its related input from a kit buffer or an ideal ramp"""
    paired = side.pairs.get(related)
    full = arcs_module.legal({pin: state.get(pin, 0) for pin in side.inputs if pin != related}, side.pairs)
    nets = {"VSS": "0", "VDD": f"d_{name}"}
    for pin in side.inputs:
        if pin == related:
            nets[pin] = f"p_{name}"
        elif pin == paired:
            nets[pin] = f"n_{name}"
        else:
            nets[pin] = "hi" if full[pin] else "0"
    for pin in side.outputs:
        nets[pin] = f"o_{name}_{pin}"
    lines = [f"vd_{name} d_{name} 0 {{vdd}}", f"x{name} " + " ".join(nets[p] for p in ports) + f" {side.cell}"]
    for pin in side.outputs:
        lines.append(f"c_{name}_{pin} o_{name}_{pin} 0 {load_pf}p")
    if driven:
        # the driver has a supply of its own and feeds the pin through a 0 V source that counts its charge
        lines += [f"vb_{name} b_{name} 0 {{vdd}}",
                  f"xb_{name} q_{name} r_{name} b_{name} 0 {DRIVER}",
                  ramp(f"vr_{name}", f"r_{name}"),
                  f"vp_{name} q_{name} p_{name} 0"]
        if paired:
            lines += [f"xbn_{name} n_{name} rn_{name} b_{name} 0 {DRIVER}", ramp(f"vrn_{name}", f"rn_{name}", True)]
    else:
        lines.append(ramp(f"vp_{name}", f"p_{name}"))
        if paired:
            lines.append(ramp(f"vn_{name}", f"n_{name}", True))
    return lines


def legal_states(side):
    return [arcs_module.legal(state, side.pairs) for state in states(arcs_module.independent(side.inputs, side.pairs))]


def plan(side, ports):
    """Instances of one cell: each arc and side state driven by the buffer, and again at a small load"""
    found = [arc for arc in arcs_module.find(side.inputs, side.functions, side.pairs) if arc.mirror_of is None]
    timed, probed = [], []
    for index, arc in enumerate(found):
        for number, state in enumerate(arc.sides):
            timed.append((f"{side.cell[:2]}t{index}s{number}", arc, state))
    for index, arc in enumerate(found):
        for number, state in enumerate(arc.sides):
            probed.append((f"{side.cell[:2]}c{index}s{number}", arc, state))
    return timed, probed


def deck(sprig, kit, corner, kit_root, netlists):
    lines = [f"{sprig.cell} against {kit.cell} at {corner['name']}",
             f".lib {Path(kit_root) / deck_module.MODELS} {deck_module.SECTIONS[corner['process']]}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
             f".param ramp={RAMP_SLEW_NS / deck_module.SLEW_SHARE}n half={PERIOD_NS / 2}n",
             f".option {OPTIONS}", "vhi hi 0 {vdd}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists.values()]
    vectors = []
    leakage = []
    for side in (sprig, kit):
        ports = deck_module.ports(netlists[side.cell], side.cell)
        timed, probed = plan(side, ports)
        for name, arc, state in timed:
            lines += instance_lines(name, side, ports, arc.related, state, LOAD_PF, True)
            vectors += [f"v(r_{name})", f"v(q_{name})", f"v(o_{name}_{arc.output})", f"i(vd_{name})",
                        f"i(vb_{name})"]
        for name, arc, state in probed:
            lines += instance_lines(name, side, ports, arc.related, state, SMALL_LOAD_PF, False)
            vectors += [f"i(vp_{name})"]
        for number, state in enumerate(legal_states(side)):
            name = f"{side.cell[:2]}q{number}"
            nets = {"VSS": "0", "VDD": f"d_{name}"}
            nets.update({pin: f"h_{name}" if state[pin] else "0" for pin in side.inputs})
            nets.update({pin: f"o_{name}_{pin}" for pin in side.outputs})
            lines += [f"vd_{name} d_{name} 0 {{vdd}}", f"vh_{name} h_{name} 0 {{vdd}}",
                      f"x{name} " + " ".join(nets[p] for p in ports) + f" {side.cell}"]
            leakage += [f"i(vd_{name})", f"i(vh_{name})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", "wrdata leakage.txt " + " ".join(leakage),
              f"tran 0.01n {PERIOD_NS}n", "wrdata waves.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors, leakage


def figures(side, ports, data, vdd, leakage_currents):
    """Worst delay, mean energy per transition, largest input capacitances and mean leakage of one cell"""
    def vector(text):
        if text.lower() not in data:
            raise CompareError(f"ngspice wrote no {text}")
        return data[text.lower()]

    timed, probed = plan(side, ports)
    time = data["time"]
    half = PERIOD_NS / 2 * 1e-9
    windows = ((True, 0.0, half), (False, half, time[-1]))
    delays, cell_delays, energies = [], [], []
    for name, arc, _ in timed:
        for rising_in, start, stop in windows:
            rising_out = rising_in == (arc.sense == "positive_unate")
            ramp, driven, output = vector(f"v(r_{name})"), vector(f"v(q_{name})"), vector(f"v(o_{name}_{arc.output})")
            waves.settled(time, output, vdd if rising_out else 0.0, vdd, stop)
            delay, _ = waves.edge(time, ramp, output, vdd, rising_in, rising_out, start, stop)
            cell_delay, _ = waves.edge(time, driven, output, vdd, rising_in, rising_out, start, stop)
            delays.append(delay)
            cell_delays.append(cell_delay)
            drawn = -waves.integral(time, vector(f"i(vd_{name})"), start, stop)
            driver = -waves.integral(time, vector(f"i(vb_{name})"), start, stop)
            energies.append(vdd * (drawn + driver))
    capacitance = {}
    for name, arc, _ in probed:
        charge = -waves.integral(time, vector(f"i(vp_{name})"), 0.0, half)
        capacitance[arc.related] = max(capacitance.get(arc.related, 0.0), charge / vdd)
    count = len(leakage_currents) // 2
    leakage = [-(leakage_currents[2 * k] + leakage_currents[2 * k + 1]) * vdd for k in range(count)]
    return {"delay": max(delays), "cell_delay": max(cell_delays), "energy": float(np.mean(energies)),
            "capacitance": capacitance, "leakage": float(np.mean(leakage)), "area": side.area}


def compare(sprig, kit, corner, kit_root, netlists, folder):
    text, vectors, leakage_vectors = deck(sprig, kit, corner, kit_root, netlists)
    folder = Path(folder)
    run_module.run_ngspice(folder, text, kit_root)
    currents = run_module.read_leakage(folder / "leakage.txt", len(leakage_vectors))
    data = waves.read(folder / "waves.txt", vectors)
    result = {}
    offset = 0
    for side in (sprig, kit):
        ports = deck_module.ports(netlists[side.cell], side.cell)
        count = 2 * len(legal_states(side))
        result[side.cell] = figures(side, ports, data, corner["vdd"], currents[offset:offset + count])
        offset += count
    return result


def table(result, sprig, kit, corner):
    """A Markdown table of the two cells, with the sprig cell's figures as a share of the kit cell's"""
    ours, theirs = result[sprig.cell], result[kit.cell]
    rows = [("Area", "um2", ours["area"], theirs["area"], 1),
            ("Worst delay from the driver's input, 50% to 50%", "ps", ours["delay"], theirs["delay"], 1e12),
            ("Worst delay from the driver's output", "ps", ours["cell_delay"], theirs["cell_delay"], 1e12),
            ("Energy per output transition, cell and driver", "fJ", ours["energy"], theirs["energy"], 1e15),
            ("Leakage, mean of the input states", "pW", ours["leakage"], theirs["leakage"], 1e12)]
    for pin in kit.inputs:
        if pin in ours["capacitance"]:
            rows.append((f"Input capacitance of {pin}", "fF", ours["capacitance"][pin],
                         theirs["capacitance"][pin], 1e15))
    lines = [f"| Figure at {corner['name']} | Unit | {sprig.cell} | {kit.cell} | Ratio |", "|---|---|---|---|---|"]
    for label, unit, mine, kit_value, scale in rows:
        if kit_value == 0:
            raise CompareError(f"{kit.cell}: {label} is zero, so no ratio can be given")
        lines.append(f"| {label} | {unit} | {mine * scale:.4g} | {kit_value * scale:.4g} | {mine / kit_value:.2f} |")
    return "\n".join(lines) + "\n"
