"""Characterisation of a flip-flop cell"""

import json
import time
from pathlib import Path

import numpy as np

from sprig.char import flop_constraints, flop_tables
from sprig.char.flop import Flop, Simulator
from sprig.char.run import CharError

CRITERION = flop_constraints.CRITERION


def characterise(cell, pins, sequential, netlist, corner, grid, kit_root, folder, log=print, constraints=True):
    """Every table, constraint, capacitance and leakage of a flip-flop cell, as a dict in Liberty units

    constraints=False leaves the constraints out, for a comparison that takes them from elsewhere; such a
    result holds no "constraints" and cannot be written as Liberty.
    """
    flop = Flop.of(cell, pins, sequential)
    folder = Path(folder)
    sim = Simulator(flop, netlist, corner, kit_root, folder)
    vdd = sim.vdd
    slews, loads, checks = grid["slews_ns"], grid["loads_pf"], grid["constraint_slews_ns"]
    name = f"{cell} at {corner['name']}"
    seconds = {}

    started = time.monotonic()
    log(f"[sprig] {name}: leakage")
    leakage = flop_tables.characterise_leakage(sim, loads[0], log)
    mean = float(np.mean([power for _, power in leakage]))
    seconds["leakage"] = round(time.monotonic() - started, 1)

    started = time.monotonic()
    log(f"[sprig] {name}: delay tables")
    runs = flop_tables.characterise_tables(sim, slews, loads, mean, log)
    arcs, together = flop_tables.arc_tables(flop, runs, slews, loads, vdd)
    pin_power, capacitance = flop_tables.pin_tables(flop, runs, slews, vdd)
    seconds["delay tables"] = round(time.monotonic() - started, 1)
    log(f"[sprig] {name}: delay tables done in {seconds['delay tables']} s")

    reference = flop_tables.references(flop, arcs, slews, checks)
    tables, found = None, None
    if constraints:
        started = time.monotonic()
        log(f"[sprig] {name}: constraints")
        searches = flop_constraints.Constraints(sim, checks, reference, loads[0], log)
        found = searches.run()
        tables = searches.tables(found)
        seconds["constraints"] = round(time.monotonic() - started, 1)
        log(f"[sprig] {name}: constraints done in {searches.steps} steps, {seconds['constraints']} s")

    result = {
        "cell": cell,
        "corner": corner,
        "sequential": True,
        "slews_ns": slews,
        "loads_pf": loads,
        "constraint_slews_ns": checks,
        "criterion": CRITERION,
        "arcs": arcs,
        "clear_every_bit": together,
        "pin_power": pin_power,
        "capacitance_pf": capacitance,
        "leakage_pw": [{"when": when_state(flop, state), "value": round(power * 1e12, 4)}
                       for state, power in leakage],
        "leakage_mean_pw": round(mean * 1e12, 4),
        "reference_ns": reference,
        "runs": sim.runs,
        "gear_runs": sim.fallbacks,
        "seconds": seconds,
    }
    if constraints:
        result["constraints"] = tables
        result["searched_ns"] = found
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def when_state(flop, state):
    """Pin levels of a leakage state, for its when"""
    levels_by_pin = {flop.clock: state["clock"], flop.clear: state["clear"]}
    levels_by_pin.update({pin: state["data"] for pin in flop.data})
    levels_by_pin.update({q: state["q"] for _, q, _ in flop.bits})
    return levels_by_pin


def crosscheck(what, value_ns, other_ns, share=0.05, floor_ns=0.002):
    """Compare a figure with the same figure from a simulation of another form; raise where they differ"""
    for figure in (value_ns, other_ns):
        if figure is None or not np.isfinite(figure):
            raise CharError(f"{what}: {figure} is not a number")
    allowed = max(share * abs(other_ns), floor_ns)
    if abs(value_ns - other_ns) > allowed:
        raise CharError(f"{what}: {value_ns:.4f} ns against {other_ns:.4f} ns, more than {allowed * 1e3:.1f} ps apart")
    return abs(value_ns - other_ns)
