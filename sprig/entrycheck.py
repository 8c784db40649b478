"""One Liberty table entry against ngspice"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sprig import ROOT, draw, template
from sprig.char import deck as deck_module
from sprig.char import run as run_module
from sprig.char import waves
from sprig.logic import Expression, LogicError, states
from sprig.views import library

# table name: (figure, output rising)
TABLES = {
    "cell_rise": ("delay", True),
    "cell_fall": ("delay", False),
    "rise_transition": ("slew", True),
    "fall_transition": ("slew", False),
}

SHARE = 0.05
FLOOR_NS = 0.002

# the characteriser's thresholds, which the Liberty must state
THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}

# an output must start and end within this share of VDD from its rail
SETTLED_SHARE = 0.02

START_NS = 0.05
STEP_NS = 0.05
LIMIT_S = 600


class EntryError(Exception):
    pass


@dataclass
class Entry:
    cell: str
    related: str
    output: str
    when: str | None
    table: str
    slew_index: int
    load_index: int
    slew_ns: float
    load_pf: float
    value_ns: float
    rising_in: bool
    inputs: list
    outputs: list


@dataclass
class Verdict:
    passed: bool
    table_ns: float
    simulated_ns: float
    allowed_ns: float
    message: str


def unquoted(value):
    return str(value).strip().strip('"') if value is not None else None


def compare(table_ns, simulated_ns, share=SHARE, floor_ns=FLOOR_NS):
    """Pass where the table lies within share of the simulated value or floor_ns, whichever is larger"""
    for name, value in (("table value", table_ns), ("simulated value", simulated_ns)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise EntryError(f"the {name} {value!r} is not a number")
    allowed = max(share * abs(simulated_ns), floor_ns)
    difference = table_ns - simulated_ns
    passed = abs(difference) <= allowed
    message = (f"table {table_ns * 1e3:.1f} ps, ngspice {simulated_ns * 1e3:.1f} ps, "
               f"{difference * 1e3:+.1f} ps against {allowed * 1e3:.1f} ps allowed: {'pass' if passed else 'FAIL'}")
    return Verdict(passed, float(table_ns), float(simulated_ns), allowed, message)


def parse(path):
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EntryError(f"{path}: cannot read the Liberty ({error.strerror})") from None
    try:
        parsed = parse_liberty(text)
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else repr(error)
        raise EntryError(f"{path}: cannot parse the Liberty ({reason})") from None
    if parsed is None or getattr(parsed, "group_name", None) != "library":
        raise EntryError(f"{path}: holds no library group")
    return parsed


def only(groups, what):
    if not groups:
        raise EntryError(f"{what} is missing")
    if len(groups) > 1:
        raise EntryError(f"{what} is there {len(groups)} times")
    return groups[0]


def check_library(path, parsed, corner):
    """Units, thresholds and operating point that the simulation assumes"""
    if unquoted(parsed.get("time_unit")) != "1ns":
        raise EntryError(f"{path}: time_unit is {unquoted(parsed.get('time_unit'))}, not 1ns")
    load_unit = parsed.get("capacitive_load_unit")
    if load_unit is None or [str(item).strip('"').lower() for item in load_unit] != ["1", "pf"]:
        raise EntryError(f"{path}: capacitive_load_unit is {load_unit}, not (1,pf)")
    for key, expected in THRESHOLDS.items():
        try:
            value = float(unquoted(parsed.get(key)))
        except (TypeError, ValueError):
            raise EntryError(f"{path}: {key} is missing or not a number") from None
        if value != expected:
            raise EntryError(f"{path}: {key} is {value:g}, not {expected}")
    for key, expected in (("nom_voltage", corner["vdd"]), ("nom_temperature", corner["temp"])):
        try:
            value = float(unquoted(parsed.get(key)))
        except (TypeError, ValueError):
            raise EntryError(f"{path}: {key} is missing or not a number") from None
        if abs(value - float(expected)) > 1e-6:
            raise EntryError(f"{path}: {key} is {value:g}, but corner {corner['name']} has {expected}")


def read_entry(path, cell, related, output, when, table, slew_index, load_index, corner):
    """The entry, its indices and the cell's pins, from a Liberty file"""
    if table not in TABLES:
        raise EntryError(f"table {table!r} is not one of {', '.join(TABLES)}")
    parsed = parse(path)
    check_library(path, parsed, corner)

    # cell, pins and arc
    group = only([g for g in parsed.get_groups("cell") if g.args and unquoted(g.args[0]) == cell],
                 f"{path}: cell {cell}")
    directions = {unquoted(pin.args[0]): unquoted(pin.get("direction")) for pin in group.get_groups("pin")}
    inputs = [pin for pin, direction in directions.items() if direction == "input"]
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    if related not in inputs:
        raise EntryError(f"{path}: {cell} has no input pin {related}")
    if output not in outputs:
        raise EntryError(f"{path}: {cell} has no output pin {output}")
    pin = only([g for g in group.get_groups("pin") if unquoted(g.args[0]) == output], f"{path}: {cell} pin {output}")
    wanted = when.replace(" ", "") if when else None
    arcs = []
    for timing in pin.get_groups("timing"):
        found = unquoted(timing.get("when"))
        if unquoted(timing.get("related_pin")) == related and (found.replace(" ", "") if found else None) == wanted:
            arcs.append(timing)
    arc = only(arcs, f"{path}: {cell} arc {related} to {output} when {when!r}")
    kind = unquoted(arc.get("timing_type")) or "combinational"
    if kind != "combinational":
        raise EntryError(f"{path}: {cell} arc {related} to {output} is {kind}, not combinational")
    sense = unquoted(arc.get("timing_sense"))
    if sense not in ("positive_unate", "negative_unate"):
        raise EntryError(f"{path}: {cell} arc {related} to {output} has timing_sense {sense}, so its input edge is "
                         f"not known")

    # table and indices
    lookup = only(arc.get_groups(table), f"{path}: {cell} {related} to {output} {table}")
    try:
        slews = np.asarray(lookup.get_array("index_1"), dtype=float).ravel()
        loads = np.asarray(lookup.get_array("index_2"), dtype=float).ravel()
        values = np.asarray(lookup.get_array("values"), dtype=float)
    except Exception as error:
        raise EntryError(f"{path}: {cell} {related} to {output} {table} cannot be read ({error})") from None
    if values.shape != (len(slews), len(loads)):
        raise EntryError(f"{path}: {table} is {values.shape}, not {len(slews)} by {len(loads)}")
    for name, index, axis in (("index_1", slew_index, slews), ("index_2", load_index, loads)):
        if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < len(axis):
            raise EntryError(f"{path}: position {index!r} lies off {name} of {table}, which has {len(axis)} points "
                             f"counted from 0")
    value = float(values[slew_index, load_index])
    slew, load = float(slews[slew_index]), float(loads[load_index])
    if not all(math.isfinite(number) for number in (value, slew, load)) or slew <= 0 or load <= 0:
        raise EntryError(f"{path}: {table} at ({slew_index}, {load_index}) holds {value} ns at {slew} ns, {load} pF")

    rising_in = TABLES[table][1] == (sense == "positive_unate")
    return Entry(cell, related, output, when, table, slew_index, load_index, slew, load, value, rising_in,
                 inputs, outputs)


def side_state(entry):
    """Levels of the other inputs, which the when must fix to exactly one state"""
    others = [pin for pin in entry.inputs if pin != entry.related]
    if entry.when is None:
        if others:
            raise EntryError(f"{entry.cell}: the arc has no when, so {', '.join(others)} are free")
        return {}
    try:
        condition = Expression(entry.when)
    except LogicError as error:
        raise EntryError(f"{entry.cell}: when {entry.when!r}: {error}") from None
    unknown = [pin for pin in condition.pins() if pin not in others]
    if unknown:
        raise EntryError(f"{entry.cell}: when {entry.when!r} names {', '.join(unknown)}, which are not side inputs")
    held = []
    for state in states(others):
        try:
            if condition.value(state):
                held.append(state)
        except LogicError as error:
            raise EntryError(f"{entry.cell}: when {entry.when!r}: {error}") from None
    if len(held) != 1:
        raise EntryError(f"{entry.cell}: when {entry.when!r} allows {len(held)} side states; this check times one")
    return held[0]


def corner_of(name, numbers):
    known = numbers["corner"] + numbers.get("extra_corner", [])
    for corner in known:
        if corner["name"] == name:
            return corner
    raise EntryError(f"corner {name!r} is not one of {', '.join(corner['name'] for corner in known)}")


def deck_text(entry, side, ports, netlist, corner, kit_root, settle_ns, shared, smallest_pf):
    vdd = float(corner["vdd"])
    ramp = deck_module.ramp_ns(entry.slew_ns)
    stop = START_NS + ramp + settle_ns
    low, high = ("0", "{vdd}") if entry.rising_in else ("{vdd}", "0")

    # connect the ports
    nets = {"VDD": "vdd", "VSS": "0", entry.related: "in"}
    nets.update({pin: "hi" if level else "0" for pin, level in side.items()})
    nets.update({pin: f"o_{pin}" for pin in entry.outputs})
    missing = [port for port in ports if port not in nets]
    if missing:
        raise EntryError(f"{netlist}: port {', '.join(missing)} of {entry.cell} is no pin of the Liberty cell")

    # start the edge from the operating point, where the characteriser's earlier edge and settling time end too
    lines = [
        f"entry check of {entry.cell} at {corner['name']}: {entry.related} to {entry.output} {entry.table}",
        f".lib {kit_root / deck_module.MODELS} {deck_module.SECTIONS[corner['process']]}",
        f".temp {corner['temp']}",
        f".param vdd={vdd}",
        f".include {Path(netlist).resolve()}",
        f".option {deck_module.OPTIONS}",
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        f"vin in 0 pwl(0 {low} {START_NS}n {low} {START_NS + ramp}n {high})",
        f"xcell {' '.join(nets[port] for port in ports)} {entry.cell}",
    ]

    # load the outputs
    for pin in entry.outputs:
        load = entry.load_pf if shared or pin == entry.output else smallest_pf
        lines.append(f"c_{pin} o_{pin} 0 {load}p")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP_NS}n {stop}n",
              f"wrdata entry.txt v(in) v(o_{entry.output})", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def simulate(entry, netlist, corner, folder, kit_root=None, settle_ns=None, shared=None, smallest_pf=None):
    """Delay or slew of the entry in ns, from one transient on the extracted netlist"""
    folder = Path(folder)
    netlist = Path(netlist)
    if corner["process"] not in deck_module.SECTIONS:
        raise EntryError(f"corner {corner['name']}: no model section for process {corner['process']!r}")
    try:
        kit_root = Path(kit_root) if kit_root else draw.kit_root()
    except draw.DrawError as error:
        raise EntryError(str(error)) from None

    # take the characteriser's settings for the cell
    numbers = template.load()
    try:
        declaration = library.declaration(entry.cell)
    except library.ViewError as error:
        raise EntryError(str(error)) from None
    if getattr(declaration, "SEQUENTIAL", None) or declaration.PAIRS:
        raise EntryError(f"{entry.cell}: this check times combinational cells without paired inputs")
    settle_ns = settle_ns or declaration.SETTLE_NS or numbers["char"]["settle_ns"]
    shared = declaration.SHARED if shared is None else shared
    smallest_pf = smallest_pf if smallest_pf is not None else numbers["char"]["loads_pf"][0]

    # write and run the deck
    side = side_state(entry)
    try:
        ports = deck_module.ports(netlist, entry.cell)
    except deck_module.DeckError as error:
        raise EntryError(str(error)) from None
    text, stop = deck_text(entry, side, ports, netlist, corner, kit_root, settle_ns, shared, smallest_pf)
    try:
        run_module.run_ngspice(folder, text, kit_root, limit_s=LIMIT_S, stem="entry")
    except run_module.CharError as error:
        raise EntryError(str(error)) from None

    # measure the edge
    vdd = float(corner["vdd"])
    rising_out = TABLES[entry.table][1]
    try:
        data = waves.read(folder / "entry.txt", ["v(in)", f"v(o_{entry.output})"])
        time, stimulus, response = data["time"], data["v(in)"], data[f"v(o_{entry.output})".lower()]
        start, stop = START_NS * 1e-9, stop * 1e-9
        waves.settled(time, response, 0.0 if rising_out else vdd, vdd, start, SETTLED_SHARE)
        delay, slew = waves.edge(time, stimulus, response, vdd, entry.rising_in, rising_out, start, stop)
        waves.settled(time, response, vdd if rising_out else 0.0, vdd, stop, SETTLED_SHARE)
    except waves.WaveError as error:
        raise EntryError(f"{folder / 'entry.txt'}: {entry.output} {'rising' if rising_out else 'falling'}: "
                         f"{error}") from None
    return (delay if TABLES[entry.table][0] == "delay" else slew) * 1e9


def check(liberty, cell, related, output, when, table, slew_index, load_index, netlist, corner_name, folder,
          kit_root=None):
    """Read, simulate and compare one entry; a fail is a verdict, anything that stops the check an EntryError"""
    corner = corner_of(corner_name, template.load())
    entry = read_entry(liberty, cell, related, output, when, table, slew_index, load_index, corner)
    simulated = simulate(entry, netlist, corner, folder, kit_root)
    return entry, compare(entry.value_ns, simulated)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprig.entrycheck",
                                     description="Re-simulate one Liberty table entry by the characteriser's "
                                                 "definition; index positions count from 0.")
    parser.add_argument("liberty")
    parser.add_argument("cell")
    parser.add_argument("related")
    parser.add_argument("output")
    parser.add_argument("table", choices=list(TABLES))
    parser.add_argument("slew_index", type=int)
    parser.add_argument("load_index", type=int)
    parser.add_argument("--when")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--folder", help="default build/entrycheck/CELL")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice")
    folder = Path(args.folder or ROOT / "build" / "entrycheck" / args.cell)
    print(f"[entrycheck] {args.cell} {args.related} to {args.output} when {args.when} {args.table} "
          f"at ({args.slew_index}, {args.load_index}), {args.corner}", flush=True)
    try:
        entry, verdict = check(args.liberty, args.cell, args.related, args.output, args.when, args.table,
                               args.slew_index, args.load_index, netlist, args.corner, folder)
    except EntryError as error:
        print(f"[entrycheck] ERROR: {error}", flush=True)
        return 2
    print(f"[entrycheck] {entry.slew_ns} ns input slew, {entry.load_pf} pF: {verdict.message}", flush=True)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
