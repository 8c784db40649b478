"""Characterisation of one cell at one corner"""

import json
import re
import subprocess
from pathlib import Path

import numpy as np

from sprig.char import arcs as arcs_module
from sprig.char import deck as deck_module
from sprig.char import waves

# ngspice log lines that void a run
FATAL = re.compile(r"^(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                   r"no simulations run|unable to find definition", re.I | re.M)


class CharError(Exception):
    pass


def run_ngspice(folder, deck_text, kit_root, limit_s=3600):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "run.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(deck_module.spiceinit(kit_root))
    with (folder / "run.log").open("w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=deck_module.environment(), timeout=limit_s)
        except FileNotFoundError:
            raise CharError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise CharError(f"{folder}: ngspice ran past {limit_s} s") from None
    text = (folder / "run.log").read_text(errors="replace")
    match = FATAL.search(text)
    if result.returncode or match:
        reason = match.group(0) if match else f"exit status {result.returncode}"
        raise CharError(f"{folder / 'run.log'}: ngspice failed ({reason})")


def read_leakage(path, count):
    """Supply currents of the leakage instances, from the one row that op wrote"""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError:
        raise CharError(f"{path}: ngspice wrote no leakage currents") from None
    if len(lines) != 2:
        raise CharError(f"{path}: expected a header and one row, found {len(lines)} lines")
    try:
        values = [float(word) for word in lines[1].split()[1:]]
    except ValueError:
        raise CharError(f"{path}: cannot read {lines[1]!r}") from None
    if len(values) != count or not all(np.isfinite(values)):
        raise CharError(f"{path}: {len(values)} currents for {count} states")
    return values


def measure_instance(data, instance, arc, vdd, load_pf, slew_ns, settle_ns, leakage_watts=0.0, supplied=True):
    """Delays, slews, energies and input charges of one instance for both input edges

    supplied tells whether the supply, rather than an input, charges the load on a rising output.
    """
    rise, fall, stop, _ = deck_module.timing(slew_ns, settle_ns)
    rise, fall, stop = rise * 1e-9, fall * 1e-9, stop * 1e-9
    time = data["time"]
    stimulus = data["stimulus"]
    response = data[f"v(o_{instance.name}_{arc.output})".lower()]
    supply = data[f"i(vd_{instance.name})".lower()]
    source = data[f"i(vi_{instance.name})".lower()]
    positive = arc.sense == "positive_unate"
    load = load_pf * 1e-12
    result = {}
    for rising_in, start, end in ((True, rise, fall), (False, fall, stop)):
        rising_out = rising_in == positive
        waves.settled(time, response, vdd if rising_out else 0.0, vdd, end)
        delay, slew = waves.edge(time, stimulus, response, vdd, rising_in, rising_out, start, end)

        # energy from the supply, less leakage, less the load's CV2 where the supply charged it
        drawn = -waves.integral(time, supply, start, end)
        charge_in = -waves.integral(time, source, start, end)
        energy = vdd * drawn - leakage_watts * (end - start)
        if rising_out and supplied:
            energy -= load * vdd * vdd
        key = "rise" if rising_out else "fall"
        result[key] = {"delay": delay, "slew": slew, "energy": energy,
                       "charge_in": charge_in, "input_rising": rising_in}
    return result


def slowest(candidates):
    """The edge of the side state with the longest delay; a tie keeps the first"""
    if not candidates:
        raise CharError("no side state was measured")
    worst = candidates[0]
    for figures in candidates[1:]:
        if figures["delay"] > worst["delay"]:
            worst = figures
    return worst


def characterise(cell, pins, functions, netlist, corner, grid, kit_root, folder):
    """Every table, capacitance and leakage of a combinational cell, as a dict in Liberty units"""
    inputs = [pin for pin, kind in pins.items() if kind == "INPUT"]
    found = arcs_module.find(inputs, functions)
    deck = deck_module.Deck(cell, pins, functions, netlist, found, corner, grid, kit_root)
    folder = Path(folder)
    run_ngspice(folder, deck.text(), kit_root)
    vdd = float(corner["vdd"])

    # leakage in every input state
    count = 2 * len(deck.leakage_states)
    currents = read_leakage(folder / "leakage.txt", count + len(deck.probes))
    leakage = [(state, -(currents[2 * index] + currents[2 * index + 1]) * vdd)
               for index, state in enumerate(deck.leakage_states)]

    # high outputs that the supply holds up, rather than an input through a pass gate
    held = {}
    for number, (_, state, output) in enumerate(deck.probes):
        held[(tuple(sorted(state.items())), output)] = -currents[count + number] > 0.5 * deck_module.PROBE_UA * 1e-6
    mean_leakage = float(np.mean([power for _, power in leakage]))

    # edges of every instance at every slew
    slews, loads = grid["slews_ns"], grid["loads_pf"]
    measured = {}
    columns = deck.columns()
    for index, slew in enumerate(slews):
        data = waves.read(folder / f"slew{index}.txt", columns)
        data["stimulus"] = data[columns[0].lower()]
        for instance in deck.instances:
            arc = found[instance.arc]
            try:
                # the rising output's final state: the related input high for a positive arc
                final = {**instance.side, arc.related: int(arc.sense == "positive_unate")}
                supplied = held[(tuple(sorted(final.items())), arc.output)]
                measured[(instance.name, index)] = measure_instance(
                    data, instance, arc, vdd, loads[instance.load], slew, grid["settle_ns"], mean_leakage, supplied)
            except waves.WaveError as error:
                raise CharError(f"{cell} at {corner['name']}, {arc.related} to {arc.output} "
                                f"with {arc.sides and instance.side}, slew {slew} ns, load {loads[instance.load]} pF: "
                                f"{error}") from None

    # tables of each arc at its slowest side state
    tables = []
    for arc_index, arc in enumerate(found):
        table = {key: np.zeros((len(slews), len(loads))) for key in
                 ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
        for i in range(len(slews)):
            for j in range(len(loads)):
                for key in ("rise", "fall"):
                    candidates = [measured[(f"a{arc_index}s{s}l{j}", i)][key] for s in range(len(arc.sides))]
                    worst = slowest(candidates)
                    table[f"cell_{key}"][i, j] = worst["delay"] * 1e9
                    table[f"{key}_transition"][i, j] = worst["slew"] * 1e9
                    table[f"{key}_power"][i, j] = worst["energy"] * 1e12
        tables.append({"related": arc.related, "output": arc.output, "sense": arc.sense, "when": arc.when,
                       **{key: value.round(6).tolist() for key, value in table.items()}})

    # input capacitance from the charge at the smallest load and the second slew
    capacitance = {}
    for pin in inputs:
        rises, falls = [], []
        for arc_index, arc in enumerate(found):
            if arc.related != pin:
                continue
            for s in range(len(arc.sides)):
                figures = measured[(f"a{arc_index}s{s}l0", 1)]
                for edge in figures.values():
                    (rises if edge["input_rising"] else falls).append(abs(edge["charge_in"]) / vdd * 1e12)
        if not rises or not falls:
            raise CharError(f"{cell}: input {pin} moves no output, so its capacitance was not measured")
        capacitance[pin] = {"rise": round(max(rises), 6), "fall": round(max(falls), 6)}

    result = {
        "cell": cell,
        "corner": corner,
        "slews_ns": slews,
        "loads_pf": loads,
        "arcs": tables,
        "capacitance_pf": capacitance,
        "leakage_pw": [{"when": state, "value": round(power * 1e12, 4)} for state, power in leakage],
        "leakage_mean_pw": round(mean_leakage * 1e12, 4),
    }
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result
