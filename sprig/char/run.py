"""Characterisation of one cell at one corner"""

import json
import re
import subprocess
from pathlib import Path

import numpy as np

from sprig.char import arcs as arcs_module
from sprig.char import deck as deck_module
from sprig.char import waves

# ngspice log lines that void a run; a singular matrix that gmin stepping resolves is only a warning
FATAL = re.compile(r"^(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no simulations run|unable to find definition|gmin stepping failed", re.I | re.M)


class CharError(Exception):
    pass


def run_ngspice(folder, deck_text, kit_root, limit_s=3600, stem="run", files=None):
    """Run deck_text as STEM.sp in folder; a deck other than run.sp writes its data files as STEM*.txt

    files maps the names of further files that the deck reads, such as a circuit it sources, to their text.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt" if stem == "run" else f"{stem}*.txt"):
        stale.unlink()
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / f"{stem}.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(deck_module.spiceinit(kit_root))
    with (folder / f"{stem}.log").open("w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=deck_module.environment(), timeout=limit_s)
        except FileNotFoundError:
            raise CharError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise CharError(f"{folder}: ngspice ran past {limit_s} s") from None
    text = (folder / f"{stem}.log").read_text(errors="replace")
    match = FATAL.search(text)
    if result.returncode or match:
        reason = match.group(0) if match else f"exit status {result.returncode}"
        raise CharError(f"{folder / f'{stem}.log'}: ngspice failed ({reason})")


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


def measure_edges(data, name, outputs, vdd, load_pf, slew_ns, settle_ns, leakage_watts=0.0, paired=False):
    """Delays, slews and energies of each output of one instance for both input edges, and the input charges

    outputs maps each timed output to (positive, supplied): its sense, and whether the supply rather than an
    input charges its load when it rises. The energy of an edge is shared among the outputs that it moves.
    """
    rise, fall, stop = deck_module.timing(slew_ns, settle_ns)
    rise, fall, stop = rise * 1e-9, fall * 1e-9, stop * 1e-9
    time = data["time"]
    stimulus = data["stimulus"]
    supply = data[f"i(vd_{name})".lower()]
    source = data[f"i(vi_{name})".lower()]
    load = load_pf * 1e-12
    result = {output: {} for output in outputs}
    charges = {}
    for rising_in, start, end in ((True, rise, fall), (False, fall, stop)):
        # energy from the supply, less leakage, less the CV2 of each load that the supply charged
        energy = vdd * -waves.integral(time, supply, start, end) - leakage_watts * (end - start)
        for output, (positive, supplied) in outputs.items():
            rising_out = rising_in == positive
            response = data[f"v(o_{name}_{output})".lower()]
            waves.settled(time, response, vdd if rising_out else 0.0, vdd, end)
            delay, slew = waves.edge(time, stimulus, response, vdd, rising_in, rising_out, start, end)
            if rising_out and supplied:
                energy -= load * vdd * vdd
            result[output]["rise" if rising_out else "fall"] = {"delay": delay, "slew": slew}
        for output, (positive, _) in outputs.items():
            result[output]["rise" if rising_in == positive else "fall"]["energy"] = energy / len(outputs)
        charges[rising_in] = -waves.integral(time, source, start, end)
        if paired:
            charges[("paired", rising_in)] = -waves.integral(time, data[f"i(vj_{name})".lower()], start, end)
    return result, charges


def slowest(candidates):
    """The sample with the longest delay; a tie keeps the first"""
    if not candidates:
        raise CharError("no sample of the edge was measured")
    worst = candidates[0]
    for figures in candidates[1:]:
        if figures["delay"] > worst["delay"]:
            worst = figures
    return worst


def characterise(cell, pins, functions, netlist, corner, grid, kit_root, folder, pairs=None, shared=False):
    """Every table, capacitance and leakage of a combinational cell, as a dict in Liberty units"""
    inputs = [pin for pin, kind in pins.items() if kind == "INPUT"]
    found = arcs_module.find(inputs, functions, pairs)
    deck = deck_module.Deck(cell, pins, functions, netlist, found, corner, grid, kit_root, pairs, shared)
    folder = Path(folder)
    run_ngspice(folder, deck.text(), kit_root, files={deck_module.STATIC: deck.static_text()})
    vdd = float(corner["vdd"])

    # leakage in every legal input state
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
    measured, charges = {}, {}
    columns = deck.columns()
    for index, slew in enumerate(slews):
        data = waves.read(folder / f"slew{index}.txt", columns)
        data["stimulus"] = data[columns[0].lower()]
        for instance in deck.instances:
            outputs = {}
            for arc_index, _ in instance.members:
                arc = found[arc_index]
                positive = arc.sense == "positive_unate"
                # the rising output's final state: the related input high for a positive arc
                final = arcs_module.legal({**instance.side, arc.related: int(positive)}, deck.pairs)
                outputs[arc.output] = (positive, held[(tuple(sorted(final.items())), arc.output)])
            try:
                result, charge = measure_edges(data, instance.name, outputs, vdd, loads[instance.load], slew,
                                               grid["settle_ns"], mean_leakage, bool(instance.paired))
            except waves.WaveError as error:
                raise CharError(f"{cell} at {corner['name']}, {instance.related} moving with {instance.side}, "
                                f"slew {slew} ns, load {loads[instance.load]} pF: {error}") from None
            for arc_index, side_index in instance.members:
                measured[(arc_index, side_index, instance.load, index)] = result[found[arc_index].output]
            charges[(instance.name, index)] = charge

    # tables of each arc at its slowest side state; a paired input's arcs copy its leader's
    tables = []
    for arc_index, arc in enumerate(found):
        source = arc.mirror_of if arc.mirror_of is not None else arc_index
        table = {key: np.zeros((len(slews), len(loads))) for key in
                 ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
        for i in range(len(slews)):
            for j in range(len(loads)):
                for key in ("rise", "fall"):
                    candidates = [measured[(source, s, j, i)][key] for s in range(len(arc.sides))]
                    worst = slowest(candidates)
                    table[f"cell_{key}"][i, j] = worst["delay"] * 1e9
                    table[f"{key}_transition"][i, j] = worst["slew"] * 1e9
                    table[f"{key}_power"][i, j] = worst["energy"] * 1e12
        tables.append({"related": arc.related, "output": arc.output, "sense": arc.sense, "when": arc.when,
                       "power": arc.mirror_of is None,
                       **{key: value.round(6).tolist() for key, value in table.items()}})

    # input capacitance from the charge at the smallest load and the second slew
    capacitance = {}
    for pin in inputs:
        rises, falls = [], []
        for instance in deck.instances:
            if instance.load:
                continue
            charge = charges[(instance.name, 1)]
            if instance.related == pin:
                rises.append(charge[True] / vdd * 1e12)
                falls.append(-charge[False] / vdd * 1e12)
            elif instance.paired == pin:
                # the paired input rises while the related one falls
                rises.append(charge[("paired", False)] / vdd * 1e12)
                falls.append(-charge[("paired", True)] / vdd * 1e12)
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
