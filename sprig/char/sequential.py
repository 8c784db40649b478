"""Characterisation of a flip-flop cell"""

import json
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sprig.char import bisect
from sprig.char import deck as deck_module
from sprig.char import waves
from sprig.char.liberty import number
from sprig.char.run import CharError, run_ngspice

# A constraint holds where the output's delay is pushed out by at most PUSH_OUT of its delay with ample
# margin, and the output ends within END_SHARE of VDD from its new rail. A removal holds while every output
# stays within END_SHARE of VDD from its cleared rail. The kit's sg13g2_dfrbp_1 tables follow a push-out
# criterion as well, which places them short of the point where the wrong level is stored.
PUSH_OUT = 0.10
END_SHARE = 0.10
CRITERION = (f"constraints hold where clock-to-Q (or clear-to-Q) is pushed out by at most {PUSH_OUT:.0%} and "
             f"Q ends within {END_SHARE:.0%} of VDD from its rail; removal holds while Q stays within "
             f"{END_SHARE:.0%} of VDD from 0; bisected to {bisect.RESOLUTION_NS * 1e3:g} ps")

# time after an edge that moves the outputs, and after one that moves none, in ns
OUTPUT_SETTLE_NS = 8.0
QUIET_SETTLE_NS = 1.5

# Use gear integration with a looser truncation error than the combinational decks. The tables also need a
# charge tolerance below the default 10 fC: a 1 fF load holds only 1.2 fC, so the default let the step pass over
# a whole output edge and moved its delay by up to 20 ps. With it they stay within 3 ps of a tenfold finer run.
# The constraint benches need it as much: without it a latch node of 2 fF races on large steps, and a hold time
# came out 40 ps short.
TABLE_OPTIONS = "method=gear trtol=1 chgtol=1e-15 reltol=1e-3 klu"
CHECK_OPTIONS = TABLE_OPTIONS

# largest transient steps, in ns
TABLE_STEP_NS = 0.5
CHECK_STEP_NS = 0.1

# reset release ramp, and the least quiet time around the edges of a constraint bench, in ns
RELEASE_NS = 0.03
MARGIN_NS = 0.6
# time from the end of a data edge that sets up a hold bench to the start of the clock edge
SETUP_ROOM_NS = 1.0

# Leakage is the mean power over the last LEAKAGE_SPAN_NS of a quiet LEAKAGE_STOP_NS, because nodes of the
# latches that only leakage drives take about 100 ns to settle after an edge.
LEAKAGE_STOP_NS = 400.0
LEAKAGE_SPAN_NS = 20.0
LEAKAGE_STEP_NS = 1.0

# leakage states, as levels of clock, data, stored Q and clear
LEAKAGE_STATES = [
    {"clock": 0, "data": 1, "q": 1, "clear": 1},
    {"clock": 1, "data": 1, "q": 1, "clear": 1},
    {"clock": 0, "data": 0, "q": 1, "clear": 1},
    {"clock": 0, "data": 0, "q": 0, "clear": 1},
    {"clock": 1, "data": 0, "q": 0, "clear": 1},
    {"clock": 0, "data": 1, "q": 0, "clear": 1},
    {"clock": 0, "data": 0, "q": 0, "clear": 0},
]

KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")

# First guess of each constraint: the clock-to-Q delay at the smallest slew times the first number, plus the
# constrained and the clock ramp times the second and third, plus their product times the fourth. The numbers
# were fitted to the schematic at typ_1p20V_25C. A guess only sets where the bisection starts: an interval of
# half-width GUESS_HALF_NS plus GUESS_SPREAD of the two ramps, which moves where its ends prove wrong.
GUESS = {
    "setup_rise": (0.268, 0.095, -0.056, -0.0017),
    "setup_fall": (0.241, 0.112, -0.082, 0.0004),
    "hold_rise": (-0.136, -0.071, 0.049, -0.0027),
    "hold_fall": (-0.025, -0.083, 0.072, -0.0059),
    "recovery": (0.280, 0.248, -0.043, -0.0344),
    "removal": (-0.251, -0.098, 0.041, 0.0001),
    "clock_high": (0.424, 0.143),
    "clock_low": (0.387, 0.105),
    "clear_low": (0.279, 0.123),
    "clear_high": (0.287, 0.145),
}
GUESS_HALF_NS = 0.03
GUESS_SPREAD = 0.02

# half-width of the first interval around the value of an earlier run: this part of it, and this much more
START_SHARE = 0.05
START_HALF_NS = 0.01

# A search seeded from a Liberty starts on the bracket of one resolution below the seed. Because that bracket is
# so narrow, it may move more often than a guessed one: nine moves reach 2 ns, as far as four moves of a guess.
SEED_WIDTH_NS = bisect.RESOLUTION_NS
SEED_SHIFTS = 9

# the search kinds that each constraint table seeds, as (timing type, table)
SEED_TABLES = {
    "setup_rise": ("setup_rising", "rise_constraint"),
    "setup_fall": ("setup_rising", "fall_constraint"),
    "hold_rise": ("hold_rising", "rise_constraint"),
    "hold_fall": ("hold_rising", "fall_constraint"),
    "recovery": ("recovery_rising", "rise_constraint"),
    "removal": ("removal_rising", "rise_constraint"),
    "clock_high": ("min_pulse_width", "rise_constraint"),
    "clock_low": ("min_pulse_width", "fall_constraint"),
    "clear_low": ("min_pulse_width", "fall_constraint"),
    "clear_high": ("min_pulse_width", "fall_constraint"),
}


def ramp(slew_ns):
    return deck_module.ramp_ns(slew_ns)


@dataclass
class Flop:
    """Pins of a cell of flip-flops with one clock and an active-low clear"""
    cell: str
    clock: str
    clear: str
    # (data, output, inverted output) for each bit
    bits: list
    pins: dict

    @classmethod
    def of(cls, cell, pins, sequential):
        for key in ("clock", "clear", "bits"):
            if key not in sequential:
                raise CharError(f"{cell}: SEQUENTIAL has no {key}")
        bits = [tuple(bit) for bit in sequential["bits"]]
        for name in [sequential["clock"], sequential["clear"]] + [pin for bit in bits for pin in bit]:
            if name not in pins:
                raise CharError(f"{cell}: SEQUENTIAL names {name}, which is not a pin")
        return cls(cell, sequential["clock"], sequential["clear"], bits, pins)

    @property
    def data(self):
        return [bit[0] for bit in self.bits]

    @property
    def outputs(self):
        return [pin for pin, kind in self.pins.items() if kind == "OUTPUT"]

    @property
    def inputs(self):
        return [pin for pin, kind in self.pins.items() if kind == "INPUT"]


# stimulus waveforms

def pwl(initial, edges):
    """PWL points (ns, level from 0 to 1) from edges given as (50% time, new level, ramp), in time order

    A ramp that starts before the previous one ends, as in a pulse narrower than its ramps, meets it at a
    peak, so the pulse keeps its width between the 50% points.
    """
    points = [(0.0, float(initial))]
    level = float(initial)
    for centre, target, length in edges:
        start, end = centre - length / 2, centre + length / 2
        if start > points[-1][0]:
            points += [(start, level), (end, float(target))]
        else:
            if len(points) < 2 or points[-2][1] == points[-1][1]:
                raise CharError(f"an edge at {centre:.4f} ns starts before {points[-1][0]:.4f} ns")
            (t0, v0), (t1, v1) = points[-2], points[-1]
            before = (v1 - v0) / (t1 - t0)
            after = (target - level) / length
            meet = (level - after * start - v0 + before * t0) / (before - after)
            if not t0 < meet < end:
                raise CharError(f"an edge at {centre:.4f} ns does not meet the edge before it")
            points[-1] = (meet, v0 + before * (meet - t0))
            points.append((end, float(target)))
        level = float(target)
    return points


def pwl_text(points, vdd):
    return "pwl(" + " ".join(f"{t:.6f}n {value * vdd:.6g}" for t, value in points) + ")"


def shifted(edges, offset):
    return [(centre + offset, target, length) for centre, target, length in edges]


@dataclass
class Bench:
    """One instance of the cell, its sources given as (initial level, edges) with times in ns"""
    name: str
    inputs: dict
    load_pf: float
    currents: bool = False


def bench_lines(cell, ports, bench, outputs, vdd):
    nets = {"VSS": "0", "VDD": f"d_{bench.name}"}
    lines = [f"vd_{bench.name} d_{bench.name} 0 {vdd}"]
    for pin, (initial, edges) in bench.inputs.items():
        nets[pin] = f"i_{bench.name}_{pin}"
        lines.append(f"v_{bench.name}_{pin} i_{bench.name}_{pin} 0 {pwl_text(pwl(initial, edges), vdd)}")
    for pin in outputs:
        nets[pin] = f"o_{bench.name}_{pin}"
        lines.append(f"c_{bench.name}_{pin} o_{bench.name}_{pin} 0 {bench.load_pf}p")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise CharError(f"{cell}: no net for port {', '.join(missing)}")
    lines.append(f"x{bench.name} " + " ".join(nets[port] for port in ports) + f" {cell}")
    return lines


def columns_of(benches, outputs):
    columns = []
    for bench in benches:
        columns += [f"v(o_{bench.name}_{pin})" for pin in outputs]
        if bench.currents:
            columns.append(f"i(vd_{bench.name})")
            columns += [f"i(v_{bench.name}_{pin})" for pin in bench.inputs]
    return columns


class Simulator:
    """Transients of benches of one cell at one corner, each run in the same folder"""

    def __init__(self, flop, netlist, corner, kit_root, folder, load_pf):
        self.flop = flop
        # load on every output of a constraint bench, in pF
        self.load_pf = load_pf
        self.netlist = Path(netlist)
        self.ports = deck_module.ports(netlist, flop.cell)
        for pin in flop.pins:
            if pin not in self.ports:
                raise CharError(f"{netlist}: {flop.cell} has no port {pin}")
        if corner["process"] not in deck_module.SECTIONS:
            raise CharError(f"corner {corner['name']}: no model section for process {corner['process']!r}")
        self.corner = corner
        self.vdd = float(corner["vdd"])
        self.kit_root = Path(kit_root)
        self.folder = Path(folder)

    def deck(self, stem, benches, stop_ns, step_ns, options):
        corner = self.corner
        lines = [f"{stem} of {self.flop.cell} at {corner['name']}",
                 f".lib {self.kit_root / deck_module.MODELS} {deck_module.SECTIONS[corner['process']]}",
                 f".temp {corner['temp']}",
                 f".include {self.netlist.resolve()}",
                 f".option {options}"]
        for bench in benches:
            lines += bench_lines(self.flop.cell, self.ports, bench, self.flop.outputs, self.vdd)
        columns = columns_of(benches, self.flop.outputs)
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {step_ns}n {stop_ns:.6f}n",
                  f"wrdata {stem}.txt " + " ".join(columns), ".endc", ".end"]
        return "\n".join(lines) + "\n", columns

    def run(self, stem, benches, stop_ns, step_ns, options=TABLE_OPTIONS):
        text, columns = self.deck(stem, benches, stop_ns, step_ns, options)
        run_ngspice(self.folder, text, self.kit_root, stem=stem)
        return waves.read(self.folder / f"{stem}.txt", columns)


# tables: one bench for each load, every bit moving together

@dataclass
class Event:
    label: str
    pin: str
    level: int
    moves: bool
    # 50% time, start and end of the ramp, and the end of the event's window, in ns
    centre: float = 0.0
    start: float = 0.0
    end: float = 0.0
    until: float = 0.0


# input edges in order: label, input, its new level and whether Q moves; CLK, RESET_B and D start at 0, 0 and 1
SEQUENCE = [
    ("release", "clear", 1, False),
    ("rise_a", "clock", 1, True),
    ("clock_fall_a", "clock", 0, False),
    ("data_fall", "data", 0, False),
    ("fall", "clock", 1, True),
    ("clock_fall_b", "clock", 0, False),
    ("clock_rise", "clock", 1, False),
    ("clock_fall_c", "clock", 0, False),
    ("data_rise", "data", 1, False),
    ("rise_b", "clock", 1, True),
    ("data_fall_high", "data", 0, False),
    ("data_rise_high", "data", 1, False),
    ("clear_high", "clear", 0, True),
    ("release_high", "clear", 1, False),
    ("clock_fall_d", "clock", 0, False),
    ("rise_c", "clock", 1, True),
    ("clock_fall_e", "clock", 0, False),
    ("clear_low", "clear", 0, True),
    ("data_fall_clear", "data", 0, False),
    ("data_rise_clear", "data", 1, False),
]
INITIAL = {"clock": 0, "clear": 0, "data": 1}
RISES = ("rise_a", "rise_b", "rise_c")
CLEARS = ("clear_high", "clear_low")
# clock falls that leave the master latch as it was, since D equals the stored level
HELD_FALLS = ("clock_fall_a", "clock_fall_b", "clock_fall_c", "clock_fall_e")
# data edges in each state of the other inputs, as Liberty's when
DATA_STATES = {"!CLK&RESET_B": ("data_rise", "data_fall"), "CLK&RESET_B": ("data_rise_high", "data_fall_high"),
               "!RESET_B": ("data_rise_clear", "data_fall_clear")}

def timeline(ramp_ns):
    """Events of the table sequence at one ramp, and the stop time"""
    events = []
    start = 0.1
    for label, role, level, moves in SEQUENCE:
        event = Event(label, role, level, moves, start + ramp_ns / 2, start, start + ramp_ns)
        event.until = event.end + (OUTPUT_SETTLE_NS if moves else QUIET_SETTLE_NS)
        events.append(event)
        start = event.until
    return events, events[-1].until


def table_bench(flop, name, events, load_pf):
    inputs = {flop.clock: (INITIAL["clock"], []), flop.clear: (INITIAL["clear"], [])}
    inputs.update({data: (INITIAL["data"], []) for data in flop.data})
    length = events[0].end - events[0].start
    for event in events:
        pins = flop.data if event.pin == "data" else [getattr(flop, event.pin)]
        for pin in pins:
            inputs[pin][1].append((event.centre, event.level, length))
    return Bench(name, inputs, load_pf, currents=True)


def window_energy(data, name, event, vdd, leakage_watts):
    """Supply energy over an event's window, less leakage, in J"""
    start, until = event.start * 1e-9, event.until * 1e-9
    return vdd * -waves.integral(data["time"], data[f"i(vd_{name})"], start, until) - leakage_watts * (until - start)


def input_charge(data, name, pin, event):
    """Charge that the pin's source gives over the event's window, in C"""
    return -waves.integral(data["time"], data[f"i(v_{name}_{pin})".lower()], event.start * 1e-9, event.until * 1e-9)


def edge_figures(data, name, pin, events, label, rising, vdd):
    """Delay and slew of one output at one event, in s, after checking that it settled"""
    event = next(e for e in events if e.label == label)
    response = data[f"v(o_{name}_{pin})".lower()]
    time = data["time"]
    waves.settled(time, response, vdd if rising else 0.0, vdd, event.until * 1e-9)
    stop = event.until * 1e-9
    crossed = waves.crossing(time, response, vdd / 2, rising, event.start * 1e-9, stop)
    low = waves.crossing(time, response, 0.2 * vdd, rising, event.start * 1e-9, stop)
    high = waves.crossing(time, response, 0.8 * vdd, rising, event.start * 1e-9, stop)
    return crossed - event.centre * 1e-9, abs(high - low)


def slowest_sample(samples):
    """The sample with the longest delay; a tie keeps the first"""
    if not samples:
        raise CharError("no sample of the edge was measured")
    worst = samples[0]
    for sample in samples[1:]:
        if sample["delay"] > worst["delay"]:
            worst = sample
    return worst


def greatest(values, what):
    """The largest of values, which must all be finite"""
    if not values:
        raise CharError(f"{what}: no value")
    for value in values:
        if value is None or not np.isfinite(value):
            raise CharError(f"{what}: {value} is not a number")
    return max(values)


def measure_table_run(flop, data, events, names, loads, vdd, leakage_watts):
    """Edges, energies and charges of each bench of one table run"""
    found = {}
    for name, load_pf in zip(names, loads):
        energies = {event.label: window_energy(data, name, event, vdd, leakage_watts) for event in events}
        edges = {}
        for data_pin, q, qn in flop.bits:
            for label in RISES + ("fall",) + CLEARS:
                q_rises = label in RISES
                for pin, rising in ((q, q_rises), (qn, not q_rises)):
                    try:
                        delay, slew = edge_figures(data, name, pin, events, label, rising, vdd)
                    except waves.WaveError as error:
                        raise CharError(f"{flop.cell}: {pin} at {label}, load {load_pf} pF: {error}") from None
                    edges[(pin, label)] = {"delay": delay, "slew": slew}
        charges = {}
        for pin in flop.inputs:
            for event in events:
                if (event.pin == "data" and pin in flop.data) or getattr(flop, event.pin, None) == pin:
                    charges[(pin, event.label)] = input_charge(data, name, pin, event)
        found[name] = {"energy": energies, "edges": edges, "charges": charges}
    return found


def leakage_bench(flop, name, state, load_pf):
    """Store state["q"], then set the clock and data levels, then stay quiet"""
    fast = RELEASE_NS
    if not state["clear"]:
        inputs = {flop.clock: (state["clock"], []), flop.clear: (0, [])}
        inputs.update({pin: (state["data"], []) for pin in flop.data})
        return Bench(name, inputs, load_pf, currents=True)
    clock = [(1.0, 1, fast)] + ([] if state["clock"] else [(3.0, 0, fast)])
    data = [] if state["data"] == state["q"] else [(4.0, state["data"], fast)]
    inputs = {flop.clock: (0, clock), flop.clear: (0, [(0.1, 1, fast)])}
    inputs.update({pin: (state["q"], list(data)) for pin in flop.data})
    return Bench(name, inputs, load_pf, currents=True)


def characterise_leakage(sim, load_pf, log=print):
    """Power from the supply and the high inputs in each leakage state, in W"""
    flop, vdd = sim.flop, sim.vdd
    benches = [leakage_bench(flop, f"s{index}", state, load_pf) for index, state in enumerate(LEAKAGE_STATES)]
    started = time.monotonic()
    data = sim.run("leakage", benches, LEAKAGE_STOP_NS, LEAKAGE_STEP_NS)
    found = []
    inside = data["time"] >= (LEAKAGE_STOP_NS - LEAKAGE_SPAN_NS) * 1e-9
    if inside.sum() < 2:
        raise CharError(f"{flop.cell}: too few samples for leakage")
    for bench, state in zip(benches, LEAKAGE_STATES):
        for _, q, _ in flop.bits:
            level = float(np.mean(data[f"v(o_{bench.name}_{q})".lower()][inside]))
            if abs(level - state["q"] * vdd) > END_SHARE * vdd:
                raise CharError(f"{flop.cell}: {q} stands at {level:.3g} V in leakage state {state}")
        current = data[f"i(vd_{bench.name})"][inside].copy()
        high = {flop.clock: state["clock"], flop.clear: state["clear"]}
        high.update({pin: state["data"] for pin in flop.data})
        for pin, level in high.items():
            if level:
                current += data[f"i(v_{bench.name}_{pin})".lower()][inside]
        found.append((state, float(-np.mean(current) * vdd)))
    log(f"    leakage: {len(benches)} states, {time.monotonic() - started:.1f} s")
    return found


def characterise_tables(sim, slews, loads, stem, leakage_watts, log=print):
    """Delay, slew and energy of every arc, for each slew and load, and the input charges"""
    flop, vdd = sim.flop, sim.vdd
    runs = []
    for index, slew in enumerate(slews):
        events, stop = timeline(ramp(slew))
        benches = [table_bench(flop, f"l{number}", events, load) for number, load in enumerate(loads)]
        started = time.monotonic()
        data = sim.run(f"{stem}{index}", benches, stop, TABLE_STEP_NS)
        found = measure_table_run(flop, data, events, [b.name for b in benches], loads, vdd, leakage_watts)
        runs.append({"events": events, "benches": found})
        log(f"    {stem} slew {slew} ns: {len(benches)} benches, {time.monotonic() - started:.1f} s")
    return runs


def arc_tables(flop, runs, loads, vdd):
    """Liberty tables of the clock and clear arcs of every output"""
    shape = (len(runs), len(loads))
    arcs = []
    for data_pin, q, qn in flop.bits:
        clock = {pin: {key: np.zeros(shape) for key in ("cell_rise", "rise_transition", "cell_fall",
                                                        "fall_transition", "rise_power", "fall_power")}
                 for pin in (q, qn)}
        clear = {pin: {key: np.zeros(shape) for key in ("delay", "transition", "power")} for pin in (q, qn)}
        for i, run in enumerate(runs):
            for j, load_pf in enumerate(loads):
                bench = run["benches"][f"l{j}"]
                energy, edges = bench["energy"], bench["edges"]
                quiet = energy["clock_rise"]
                charged = len(flop.bits) * load_pf * 1e-12 * vdd * vdd
                shares = 2 * len(flop.bits)

                # Q rises at every sample of RISES and falls at the one clock edge after D fell
                for pin, rise_labels, fall_labels in ((q, RISES, ("fall",)), (qn, ("fall",), RISES)):
                    for key, labels in (("rise", rise_labels), ("fall", fall_labels)):
                        samples = [dict(edges[(pin, label)], label=label) for label in labels]
                        worst = slowest_sample(samples)
                        extra = energy[worst["label"]] - quiet - charged
                        clock[pin][f"cell_{key}"][i, j] = worst["delay"] * 1e9
                        clock[pin][f"{key}_transition"][i, j] = worst["slew"] * 1e9
                        clock[pin][f"{key}_power"][i, j] = extra / shares * 1e12

                # clear from either clock level, the slower one
                for pin in (q, qn):
                    samples = [dict(edges[(pin, label)], label=label) for label in CLEARS]
                    worst = slowest_sample(samples)
                    clear[pin]["delay"][i, j] = worst["delay"] * 1e9
                    clear[pin]["transition"][i, j] = worst["slew"] * 1e9
                    clear[pin]["power"][i, j] = (energy[worst["label"]] - charged) / shares * 1e12

        for pin in (q, qn):
            arcs.append({"related": flop.clock, "output": pin, "type": "rising_edge", "sense": "non_unate",
                         **{key: value.round(6).tolist() for key, value in clock[pin].items()}})
        arcs.append({"related": flop.clear, "output": q, "type": "clear", "sense": "positive_unate",
                     "cell_fall": clear[q]["delay"].round(6).tolist(),
                     "fall_transition": clear[q]["transition"].round(6).tolist(),
                     "fall_power": clear[q]["power"].round(6).tolist()})
        arcs.append({"related": flop.clear, "output": qn, "type": "preset", "sense": "negative_unate",
                     "cell_rise": clear[qn]["delay"].round(6).tolist(),
                     "rise_transition": clear[qn]["transition"].round(6).tolist(),
                     "rise_power": clear[qn]["power"].round(6).tolist()})
    return arcs


def pin_tables(flop, runs, vdd):
    """Energy of input edges that move no output, at the smallest load, and the input capacitances"""
    power = [{"pin": flop.clock, "rise_power": [], "fall_power": []}, {"pin": flop.clear, "rise_power": []}]
    for when in DATA_STATES:
        power += [{"pin": pin, "when": when.replace("CLK", flop.clock).replace("RESET_B", flop.clear),
                   "rise_power": [], "fall_power": []} for pin in flop.data]
    count = len(flop.bits)
    for run in runs:
        energy = run["benches"]["l0"]["energy"]
        for entry in power:
            pin, when = entry["pin"], entry.get("when")
            if pin == flop.clock:
                entry["rise_power"].append(energy["clock_rise"] * 1e12)
                entry["fall_power"].append(greatest([energy[label] for label in HELD_FALLS],
                                                    f"{pin} fall energy") * 1e12)
            elif pin == flop.clear:
                entry["rise_power"].append(
                    greatest([energy["release"], energy["release_high"]], f"{pin} rise energy") * 1e12)
            else:
                # every data pin moved at once, so each takes a share
                rise, fall = next(labels for key, labels in DATA_STATES.items()
                                  if key.replace("CLK", flop.clock).replace("RESET_B", flop.clear) == when)
                entry["rise_power"].append(energy[rise] / count * 1e12)
                entry["fall_power"].append(energy[fall] / count * 1e12)

    # Charge over swing at the smallest load and the second slew, the largest over the pin's edges while the
    # clear is released, and the range over all of them. A data pin takes less while the clear holds, because
    # its gate then moves no node.
    run = runs[1] if len(runs) > 1 else runs[0]
    charges = run["benches"]["l0"]["charges"]
    levels = {event.label: event for event in run["events"]}
    released = set()
    clear_level = INITIAL["clear"]
    for event in run["events"]:
        if event.pin == "clear":
            clear_level = event.level
        elif clear_level:
            released.add(event.label)
    capacitance = {}
    for pin in flop.inputs:
        found = {}
        for level, key, sign in ((1, "rise", 1), (0, "fall", -1)):
            values = [(sign * charge / vdd * 1e12, label) for (name, label), charge in charges.items()
                      if name == pin and levels[label].level == level]
            chosen = [value for value, label in values if pin == flop.clear or label in released]
            found[key] = round(greatest(chosen, f"{pin} {key} charge"), 6)
            everything = [value for value, _ in values]
            found[f"{key}_range"] = [round(min(everything), 6), round(greatest(everything, pin), 6)]
        capacitance[pin] = found
    pins = [{key: [round(v, 6) for v in value] if isinstance(value, list) else value for key, value in entry.items()}
            for entry in power]
    return pins, capacitance


def references(flop, runs):
    """Clock-to-Q and clear-to-Q delays of each bit at each slew, in ns, from single-load table runs"""
    found = {"rise": [], "fall": [], "clear_high": [], "clear_low": []}
    for run in runs:
        edges = run["benches"]["l0"]["edges"]
        found["rise"].append([max(edges[(q, label)]["delay"] for label in RISES) * 1e9 for _, q, _ in flop.bits])
        found["fall"].append([edges[(q, "fall")]["delay"] * 1e9 for _, q, _ in flop.bits])
        for label in CLEARS:
            found[label].append([edges[(q, label)]["delay"] * 1e9 for _, q, _ in flop.bits])
    return found


# constraint benches

@dataclass
class Check:
    """An output that must move to a rail in time, or stay at one"""
    output: str
    moves: bool
    # a moving output ends high, a still one stays high
    high: bool
    event: float
    reference: float
    begin: float


@dataclass
class Plan:
    """A bench before its times are fixed: edges relative to the tested edge at 0"""
    inputs: dict
    checks: list
    lead: float
    tail: float
    # time from an earlier clock edge, or the release of RESET_B, to the tested edge
    period: float = 0.0


def setup_hold_plan(flop, kinds, values, data_ramp, clock_ramp, reference, least=0.0):
    """Bit b runs kinds[b] at values[b] ns; the clock rises once to store a known level, then for the test"""
    high = clock_ramp + 1.0
    needs = [high + clock_ramp + MARGIN_NS]
    for kind, value in zip(kinds, values):
        if kind.startswith("setup"):
            needs.append(value + data_ramp / 2 + clock_ramp / 2 + MARGIN_NS)
        else:
            needs.append(high + clock_ramp / 2 + 2 * MARGIN_NS + 1.5 * data_ramp - value)
            needs.append(high + clock_ramp + MARGIN_NS + data_ramp + SETUP_ROOM_NS)
    period = max(needs + [least])
    prior = -period
    release = prior - clock_ramp / 2 - MARGIN_NS - RELEASE_NS / 2
    prepare = prior + high + clock_ramp / 2 + MARGIN_NS + data_ramp / 2
    inputs = {flop.clock: (0, [(prior, 1, clock_ramp), (prior + high, 0, clock_ramp), (0.0, 1, clock_ramp)]),
              flop.clear: (0, [(release, 1, RELEASE_NS)])}
    checks = []
    tail = clock_ramp / 2 + (1 + PUSH_OUT) * max(max(row) for row in reference.values())
    for (data_pin, q, _), kind, value in zip(flop.bits, kinds, values):
        rising = kind in ("setup_rise", "hold_fall")
        if kind == "setup_rise":
            inputs[data_pin] = (0, [(-value, 1, data_ramp)])
        elif kind == "setup_fall":
            inputs[data_pin] = (1, [(-value, 0, data_ramp)])
        elif kind == "hold_rise":
            inputs[data_pin] = (1, [(prepare, 0, data_ramp), (value, 1, data_ramp)])
        elif kind == "hold_fall":
            inputs[data_pin] = (0, [(prepare, 1, data_ramp), (value, 0, data_ramp)])
        else:
            raise CharError(f"unknown constraint {kind}")
        delay = reference[q][0 if rising else 1]
        checks.append(Check(q, True, rising, 0.0, delay, -clock_ramp / 2))
        if kind.startswith("hold"):
            tail = max(tail, value + data_ramp / 2 + delay)
    return Plan(inputs, checks, release - RELEASE_NS / 2, tail + MARGIN_NS, period)


def recovery_plan(flop, kind, value, clear_ramp, clock_ramp, reference, active=0):
    """RESET_B rises before (recovery) or after (removal) the clock edge, with D high

    A recovery holds D high on every bit, and a removal on the active bit alone. These are the slowest side
    states: the other bits' data nodes, falling as RESET_B rises, delay the internal clock a little, which
    helps a removal and hinders a recovery.
    """
    inputs = {flop.clock: (0, [(0.0, 1, clock_ramp)])}
    for number, pin in enumerate(flop.data):
        inputs[pin] = (1 if kind == "recovery" or number == active else 0, [])
    slowest = max(reference[q][0] for _, q, _ in flop.bits)
    if kind == "recovery":
        edge = -value
        tail = clock_ramp / 2 + (1 + PUSH_OUT) * slowest
        checks = [Check(q, True, True, 0.0, reference[q][0], -clock_ramp / 2) for _, q, _ in flop.bits]
    elif kind == "removal":
        edge = value
        tail = max(clock_ramp / 2, value + clear_ramp / 2) + 2 * slowest
        checks = [Check(q, False, False, 0.0, 0.0, -clock_ramp / 2) for _, q, _ in flop.bits]
    else:
        raise CharError(f"unknown constraint {kind}")
    inputs[flop.clear] = (0, [(edge, 1, clear_ramp)])
    lead = min(-clock_ramp / 2, edge - clear_ramp / 2) - MARGIN_NS
    return Plan(inputs, checks, lead, tail + MARGIN_NS, -lead)


def pulse_plan(flop, kind, value, pulse_ramp, prior_ramp, reference):
    """A pulse of width value on CLK (high or low) or on RESET_B (low, with CLK low or high)"""
    inputs = {pin: (1, []) for pin in flop.data}
    if kind == "clock_high":
        release = -pulse_ramp / 2 - MARGIN_NS - RELEASE_NS / 2
        inputs[flop.clock] = (0, [(0.0, 1, pulse_ramp), (value, 0, pulse_ramp)])
        checks = [Check(q, True, True, 0.0, reference[q]["rise"], -pulse_ramp / 2) for _, q, _ in flop.bits]
        slowest = max(reference[q]["rise"] for _, q, _ in flop.bits)
    elif kind == "clock_low":
        release = -value - pulse_ramp / 2 - MARGIN_NS - RELEASE_NS / 2
        inputs[flop.clock] = (1, [(-value, 0, pulse_ramp), (0.0, 1, pulse_ramp)])
        checks = [Check(q, True, True, 0.0, reference[q]["rise"], -value - pulse_ramp / 2)
                  for _, q, _ in flop.bits]
        slowest = max(reference[q]["rise"] for _, q, _ in flop.bits)
    elif kind in ("clear_low", "clear_high"):
        # store a 1 first, then pulse RESET_B low with CLK back low or still high
        slowest = max(reference[q][kind] for _, q, _ in flop.bits)
        stored = max(reference[q]["rise"] for _, q, _ in flop.bits)
        prior = -(pulse_ramp / 2 + MARGIN_NS + 2 * prior_ramp + stored + 1.0)
        clock = [(prior, 1, prior_ramp)]
        if kind == "clear_low":
            clock.append((prior + prior_ramp + stored + 0.5, 0, prior_ramp))
        inputs[flop.clock] = (0, clock)
        release = prior - prior_ramp / 2 - MARGIN_NS - RELEASE_NS / 2
        inputs[flop.clear] = (0, [(release, 1, RELEASE_NS), (0.0, 0, pulse_ramp), (value, 1, pulse_ramp)])
        checks = [Check(q, True, False, 0.0, reference[q][kind], -pulse_ramp / 2) for _, q, _ in flop.bits]
    else:
        raise CharError(f"unknown pulse {kind}")
    if kind.startswith("clock"):
        inputs[flop.clear] = (0, [(release, 1, RELEASE_NS)])
    tail = max(value, 0.0) + pulse_ramp / 2 + (1 + PUSH_OUT) * slowest + 1.0
    return Plan(inputs, checks, release - RELEASE_NS / 2, tail + MARGIN_NS, RELEASE_NS / 2 - release)


def judge(check, time, response, at, stop, vdd):
    """Whether one output did as its check asks; at is the time of the tested edge, in s"""
    begin = at + check.begin * 1e-9
    old = (0.0 if check.high else vdd) if check.moves else (vdd if check.high else 0.0)
    if check.moves:
        before = float(np.interp(begin, time, response))
        if abs(before - old) > END_SHARE * vdd:
            raise CharError(f"{check.output} stands at {before:.3g} V before the tested edge, not at {old:g} V")
        new = vdd - old
        try:
            crossed = waves.crossing(time, response, vdd / 2, check.high, begin, stop)
        except waves.WaveError:
            return False
        if crossed > at + (1 + PUSH_OUT) * check.reference * 1e-9:
            return False
        return abs(float(np.interp(stop, time, response)) - new) <= END_SHARE * vdd
    inside = (time >= begin) & (time <= stop)
    if inside.sum() < 2:
        raise CharError(f"{check.output}: no samples in the checked span")
    return bool(np.max(np.abs(response[inside] - old)) <= END_SHARE * vdd)


@dataclass
class Target:
    """One bisection: what it measures, and how its bench is planned for a trial value"""
    name: str
    group: tuple
    slot: int
    low: float
    high: float
    shifts: int = bisect.SHIFTS


@dataclass
class Start:
    """Where the constraint searches begin, and from what"""
    source: str
    # bisected values of an earlier run, and its clock-to-Q delay at the smallest slew to scale them by
    earlier: tuple | None = None
    # values of a Liberty of the same corner, each the passing end of its search's first bracket
    seeds: dict | None = None


def unquoted(value):
    return str(value).strip('"') if value is not None else None


def read_constraints(path, cell, constraint_slews):
    """Constraint tables of a cell in a Liberty file, in the form that Constraints.tables gives

    Gives None where the library has no such cell. A file that cannot be read, or a table that is missing,
    not finite or on another index, is an error.
    """
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharError(f"{path}: cannot read the Liberty ({error.strerror})") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CharError(f"{path}: cannot parse ({str(error).splitlines()[0] if str(error) else error!r})") from None
    groups = [group for group in library.get_groups("cell") if group.args and unquoted(group.args[0]) == cell]
    if not groups:
        return None
    if len(groups) > 1:
        raise CharError(f"{path}: {cell} is there {len(groups)} times")

    found = []
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = unquoted(timing.get("timing_type"))
            if kind not in {timing_type for timing_type, _ in SEED_TABLES.values()}:
                continue
            check = {"pin": unquoted(pin.args[0]), "related": unquoted(timing.get("related_pin")), "type": kind}
            for key in ("rise_constraint", "fall_constraint"):
                tables = timing.get_groups(key)
                if tables:
                    check[key] = constraint_values(path, f"{cell} {check['pin']} {kind} {key}", tables,
                                                   constraint_slews, kind == "min_pulse_width")
            found.append(check)
    return found


def constraint_values(path, what, tables, constraint_slews, pulse):
    """Values of one constraint table, checked against the constraint slews"""
    if len(tables) > 1:
        raise CharError(f"{path}: {what} is there {len(tables)} times")
    table = tables[0]
    count = len(constraint_slews)
    try:
        indices = [np.asarray(table.get_array(key), dtype=float).ravel()
                   for key in (("index_1",) if pulse else ("index_1", "index_2"))]
        values = np.asarray(table.get_array("values"), dtype=float)
    except Exception as error:
        raise CharError(f"{path}: {what} cannot be read ({error})") from None
    for index in indices:
        if index.shape != (count,) or not np.allclose(index, constraint_slews, rtol=1e-5, atol=0.0):
            raise CharError(f"{path}: {what} is indexed at {index.tolist()} ns, not at the constraint slews "
                            f"{list(constraint_slews)} ns")
    shape = (1, count) if pulse else (count, count)
    if values.shape != shape:
        raise CharError(f"{path}: {what} is {' by '.join(map(str, values.shape))}, not {' by '.join(map(str, shape))}")
    if not np.all(np.isfinite(values)):
        raise CharError(f"{path}: {what} holds a value that is not finite")
    return values[0].tolist() if pulse else values.tolist()


def seeds_of(flop, constraints, count):
    """Value of each search from constraint tables, keyed by the search's name

    The Liberty keeps only the greater of the two clear pulses, so both of them take it.
    """
    checks = {}
    for check in constraints:
        checks.setdefault((check["pin"], check["type"]), check)

    def entry(kind, pin, related, *at):
        timing_type, key = SEED_TABLES[kind]
        check = checks.get((pin, timing_type))
        if check is None or key not in check:
            raise CharError(f"{flop.cell}: no {key} of {timing_type} on {pin}")
        if check["related"] != related:
            raise CharError(f"{flop.cell}: {timing_type} on {pin} is related to {check['related']}, not {related}")
        value = check[key]
        for index in at:
            value = value[index]
        return float(value)

    seeds = {}
    for i in range(count):
        for j in range(count):
            for b, (data, _, _) in enumerate(flop.bits):
                for kind in KINDS:
                    seeds[f"{kind} ({i},{j}) bit {b}"] = entry(kind, data, flop.clock, i, j)
            for kind in ("recovery", "removal"):
                seeds[f"{kind} ({i},{j})"] = entry(kind, flop.clear, flop.clock, i, j)
        for kind in ("clock_high", "clock_low"):
            seeds[f"{kind} pulse ({i})"] = entry(kind, flop.clock, flop.clock, i)
        for kind in ("clear_low", "clear_high"):
            seeds[f"{kind} pulse ({i})"] = entry(kind, flop.clear, flop.clear, i)
    return seeds


def moved_entries(names, seeds, found):
    """Searches whose Liberty entry differs from its seed, as written to six digits"""
    return [name for name in names if number(found[name]) != number(seeds[name])]


class Constraints:
    """Every constraint of the cell, bisected together, one transient per step"""

    def __init__(self, sim, slews, reference, log=print, start=None):
        self.sim = sim
        self.flop = sim.flop
        self.slews = slews
        self.ramps = [ramp(slew) for slew in slews]
        self.reference = reference
        self.log = log
        self.targets = []
        self.steps = 0
        self._plan_targets()
        if start and start.earlier:
            self._start_from(*start.earlier)
        elif start and start.seeds:
            self._seed_from(start.seeds)

    def _seed_from(self, seeds):
        """Start each search on the bracket that ends at its value in a Liberty of this corner

        Where that value still passes and one resolution below it still fails, the search ends in one step on
        exactly that value. Where either end proves wrong, the bracket moves as a guessed one does.
        """
        for target in self.targets:
            if target.name not in seeds:
                raise CharError(f"the seed has no {target.name}")
            target.high = float(seeds[target.name])
            target.low = target.high - SEED_WIDTH_NS
            target.shifts = SEED_SHIFTS

    def _start_from(self, values, unit):
        """Start each search around the value of an earlier run, such as one on the schematic

        The values scale with the clock-to-Q delay at the smallest slew, unit in the earlier run, so that a
        typical run can start a slow one.
        """
        scale = max(max(row) for row in self.reference["rise"][:1]) / unit
        for target in self.targets:
            if target.name not in values:
                raise CharError(f"the earlier result has no {target.name}")
            value = float(values[target.name]) * scale
            half = START_HALF_NS + START_SHARE * abs(value)
            target.low, target.high = value - half, value + half

    def _bit_reference(self, index):
        return {q: (self.reference["rise"][index][b], self.reference["fall"][index][b])
                for b, (_, q, _) in enumerate(self.flop.bits)}

    def _plan_targets(self):
        count = len(self.slews)
        unit = max(max(row) for row in self.reference["rise"][:1])
        bits = len(self.flop.bits)
        # each grid point times one kind on each bit, so a cell needs a bit for every kind
        if bits < len(KINDS):
            raise CharError(f"{self.flop.cell}: {bits} bits time only {bits} of the {len(KINDS)} setup and hold "
                            "kinds at each grid point")
        for i in range(count):
            for j in range(count):
                data, clock = self.ramps[i], self.ramps[j]
                # bit b takes a kind that turns with the grid point, so each bit meets every kind
                for b in range(bits):
                    kind = KINDS[(b + i + j) % len(KINDS)]
                    low, high = self.bracket(kind, data, clock, unit)
                    self.targets.append(Target(f"{kind} ({i},{j}) bit {b}", ("setup_hold", i, j), b, low, high))
        for kind in ("recovery", "removal"):
            for i in range(count):
                for j in range(count):
                    low, high = self.bracket(kind, self.ramps[i], self.ramps[j], unit)
                    self.targets.append(Target(f"{kind} ({i},{j})", (kind, i, j), 0, low, high))
        for kind in ("clock_high", "clock_low", "clear_low", "clear_high"):
            for i in range(count):
                low, high = self.bracket(kind, self.ramps[i], 0.0, unit)
                self.targets.append(Target(f"{kind} pulse ({i})", (kind, i), 0, low, high))

    @staticmethod
    def bracket(kind, constrained_ramp, clock_ramp, unit):
        """First interval, in ns, around a guess; a wrong end moves it"""
        if kind not in GUESS:
            raise CharError(f"no first guess for {kind}")
        constant, slope, related, cross = (GUESS[kind] + (0.0, 0.0))[:4]
        centre = (constant * unit + slope * constrained_ramp + related * clock_ramp
                  + cross * constrained_ramp * clock_ramp)
        half = GUESS_HALF_NS + GUESS_SPREAD * (constrained_ramp + clock_ramp)
        return centre - half, centre + half

    def _plan(self, group, values, least=0.0):
        flop = self.flop
        kind = group[0]
        if kind == "setup_hold":
            _, i, j = group
            kinds = [KINDS[(b + i + j) % len(KINDS)] for b in range(len(flop.bits))]
            return setup_hold_plan(flop, kinds, values, self.ramps[i], self.ramps[j], self._bit_reference(j),
                                   least)
        if kind in ("recovery", "removal"):
            _, i, j = group
            return recovery_plan(flop, kind, values[0], self.ramps[i], self.ramps[j], self._bit_reference(j),
                                 (i + j) % len(flop.bits))
        _, i = group
        reference = {q: {key: self.reference[key][i][b] for key in ("rise", "clear_low", "clear_high")}
                     for b, (_, q, _) in enumerate(flop.bits)}
        return pulse_plan(flop, kind, values[0], self.ramps[i], self.ramps[0], reference)

    @staticmethod
    def run_key(group):
        """Benches that share a transient: those of one grid point, or the pulses of one slew"""
        if len(group) == 3:
            return f"g{group[1]}{group[2]}"
        return f"p{group[1]}"

    def verdict(self, target, passed):
        """A setup or hold bench judges its own bit; any other needs every bit, so the slowest bit decides"""
        if target.group[0] == "setup_hold":
            return passed[self.flop.bits[target.slot][1]]
        missing = [q for _, q, _ in self.flop.bits if q not in passed]
        if missing:
            raise CharError(f"{target.name}: {', '.join(missing)} not judged")
        return all(passed[q] for _, q, _ in self.flop.bits)

    def simulate(self, searches, wanted):
        """Outcomes of the wanted (search index, value) pairs, from one transient for each run key"""
        by_group = {}
        for index, value in wanted:
            by_group.setdefault(self.targets[index].group, {}).setdefault(index, []).append(value)
        members = {}
        for index, target in enumerate(self.targets):
            members.setdefault(target.group, []).append(index)

        # each group's copies, one for each value that a search of the group wants
        runs = {}
        for group, asked in by_group.items():
            copies = max(len(values) for values in asked.values())
            for copy in range(copies):
                slots = len(self.flop.bits) if group[0] == "setup_hold" else 1
                values = [0.0] * slots
                tested = []
                for index in members[group]:
                    target = self.targets[index]
                    if index in asked:
                        value = asked[index][min(copy, len(asked[index]) - 1)]
                        if copy < len(asked[index]):
                            tested.append((index, value))
                    else:
                        value = searches[index].passing
                    values[target.slot] = value
                runs.setdefault(self.run_key(group), []).append((group, values, tested))

        self.steps += 1
        outcomes = {}
        for key, entries in runs.items():
            started = time.monotonic()
            plans = [self._plan(group, values) for group, values, _ in entries]
            # give the benches of a run one period, so their first clock edges coincide too
            period = max(plan.period for plan in plans)
            plans = [self._plan(group, values, period) for group, values, _ in entries]
            at = max(-plan.lead for plan in plans) + 0.05
            stop = at + max(plan.tail for plan in plans)
            benches = [Bench(f"k{number}", {pin: (initial, shifted(edges, at))
                                            for pin, (initial, edges) in plan.inputs.items()}, self.sim.load_pf)
                       for number, plan in enumerate(plans)]
            data = self.sim.run(f"step{self.steps}_{key}", benches, stop, CHECK_STEP_NS, CHECK_OPTIONS)
            for bench, plan, (_, _, tested) in zip(benches, plans, entries):
                passed = {}
                for check in plan.checks:
                    response = data[f"v(o_{bench.name}_{check.output})".lower()]
                    passed[check.output] = judge(check, data["time"], response, at * 1e-9, stop * 1e-9,
                                                 self.sim.vdd)
                for index, value in tested:
                    outcomes[(index, value)] = self.verdict(self.targets[index], passed)
            self.log(f"    constraint step {self.steps} {key}: {len(benches)} benches, {stop:.1f} ns, "
                     f"{time.monotonic() - started:.1f} s")
        return outcomes

    def run(self):
        searches = [bisect.Search(target.name, target.low, target.high, limit=target.shifts)
                    for target in self.targets]
        bisect.run(searches, lambda wanted: self.simulate(searches, wanted))
        moved = [search.name for search in searches if search.shifts]
        self.log(f"    {len(searches)} searches in {max(search.steps for search in searches)} steps at most; "
                 f"{len(moved)} moved their first interval" + (f" ({', '.join(moved)})" if moved else ""))
        return {target.name: search.result() for target, search in zip(self.targets, searches)}

    def tables(self, found):
        """Constraint tables from the bisected values, in Liberty's form"""
        missing = [target.name for target in self.targets if target.name not in found]
        if missing:
            raise CharError(f"{self.flop.cell}: no value for {missing[0]} and {len(missing) - 1} more")
        count = len(self.slews)
        flop = self.flop
        grid = {kind: np.full((count, count), np.nan) for kind in KINDS + ("recovery", "removal")}
        for i in range(count):
            for j in range(count):
                for b in range(len(flop.bits)):
                    kind = KINDS[(b + i + j) % len(KINDS)]
                    grid[kind][i, j] = found[f"{kind} ({i},{j}) bit {b}"]
                for kind in ("recovery", "removal"):
                    grid[kind][i, j] = found[f"{kind} ({i},{j})"]
        pulses = {kind: [found[f"{kind} pulse ({i})"] for i in range(count)]
                  for kind in ("clock_high", "clock_low", "clear_low", "clear_high")}
        reset_low = [greatest([low, high], f"{flop.clear} pulse") for low, high in
                     zip(pulses["clear_low"], pulses["clear_high"])]

        def rounded(table):
            return np.asarray(table).round(6).tolist()

        constraints = []
        for pin in flop.data:
            constraints.append({"pin": pin, "related": flop.clock, "type": "setup_rising",
                                "rise_constraint": rounded(grid["setup_rise"]),
                                "fall_constraint": rounded(grid["setup_fall"])})
            constraints.append({"pin": pin, "related": flop.clock, "type": "hold_rising",
                                "rise_constraint": rounded(grid["hold_rise"]),
                                "fall_constraint": rounded(grid["hold_fall"])})
        constraints += [
            {"pin": flop.clear, "related": flop.clock, "type": "recovery_rising",
             "rise_constraint": rounded(grid["recovery"])},
            {"pin": flop.clear, "related": flop.clock, "type": "removal_rising",
             "rise_constraint": rounded(grid["removal"])},
            {"pin": flop.clock, "related": flop.clock, "type": "min_pulse_width",
             "rise_constraint": rounded(pulses["clock_high"]), "fall_constraint": rounded(pulses["clock_low"])},
            {"pin": flop.clear, "related": flop.clear, "type": "min_pulse_width",
             "fall_constraint": rounded(reset_low)},
        ]
        return constraints


def characterise(cell, pins, sequential, netlist, corner, grid, kit_root, folder, log=print, start=None,
                 constraints=True):
    """Every table, constraint, capacitance and leakage of a flip-flop cell, as a dict in Liberty units

    start, a Start, sets where each constraint search begins; without it every search starts at a guess.
    constraints=False leaves the constraints out, for a comparison that takes them from elsewhere; such a
    result holds no "constraints" and cannot be written as Liberty.
    """
    flop = Flop.of(cell, pins, sequential)
    folder = Path(folder)
    sim = Simulator(flop, netlist, corner, kit_root, folder, grid["loads_pf"][0])
    vdd = sim.vdd
    slews, loads, checks = grid["slews_ns"], grid["loads_pf"], grid["constraint_slews_ns"]
    name = f"{cell} at {corner['name']}"

    started = time.monotonic()
    log(f"[sprig] {name}: leakage")
    leakage = characterise_leakage(sim, loads[0], log)
    mean = float(np.mean([power for _, power in leakage]))
    log(f"[sprig] {name}: leakage done in {time.monotonic() - started:.1f} s")

    started = time.monotonic()
    log(f"[sprig] {name}: delay tables")
    runs = characterise_tables(sim, slews, loads, "table", mean, log)
    arcs = arc_tables(flop, runs, loads, vdd)
    pin_power, capacitance = pin_tables(flop, runs, vdd)
    log(f"[sprig] {name}: delay tables done in {time.monotonic() - started:.1f} s")

    started = time.monotonic()
    log(f"[sprig] {name}: reference delays at the constraint slews")
    reference_runs = characterise_tables(sim, checks, [sim.load_pf], "reference", mean, log)
    reference = references(flop, reference_runs)
    log(f"[sprig] {name}: reference delays done in {time.monotonic() - started:.1f} s")

    tables, found = None, None
    if constraints:
        started = time.monotonic()
        log(f"[sprig] {name}: constraints, starting from {start.source if start else 'first guesses'}")
        searches = Constraints(sim, checks, reference, log, start)
        found = searches.run()
        tables = searches.tables(found)
        if start and start.seeds:
            names = [target.name for target in searches.targets]
            written = seeds_of(flop, tables, len(checks))
            moved = moved_entries(names, start.seeds, written)
            log(f"    {len(names) - len(moved)} of {len(names)} searches kept their seed" +
                "".join(f"\n    moved {name}: {start.seeds[name]:.6f} to {written[name]:.6f} ns" for name in moved))
        log(f"[sprig] {name}: constraints done in {searches.steps} steps, {time.monotonic() - started:.1f} s")

    result = {
        "cell": cell,
        "corner": corner,
        "sequential": True,
        "slews_ns": slews,
        "loads_pf": loads,
        "constraint_slews_ns": checks,
        "criterion": CRITERION,
        "arcs": arcs,
        "pin_power": pin_power,
        "capacitance_pf": capacitance,
        "leakage_pw": [{"when": when_state(flop, state), "value": round(power * 1e12, 4)}
                       for state, power in leakage],
        "leakage_mean_pw": round(mean * 1e12, 4),
        "reference_ns": reference,
    }
    if constraints:
        result["constraints"] = tables
        result["bisected_ns"] = found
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
