"""Delay tables, pin figures and leakage of a flip-flop cell"""

import math
import time
from dataclasses import dataclass, field

import numpy as np

from sprig.char import waves
from sprig.char.flop import FALLBACK, Bench, greatest, ramp
from sprig.char.run import CharError, slowest

# Time after an edge that moves no output, and after one that moves an output: a base and a part that grows
# with the largest load on the instance, in ns and ns per pF. At slow_1p08V_125C the outputs take 1.9 ns from
# 20 to 80% at 0.3 pF, so 0.3 pF gets 9.3 ns, about five time constants past the 50% point.
QUIET_SETTLE_NS = 1.5
OUTPUT_SETTLE_NS = 1.5
OUTPUT_SETTLE_NS_PER_PF = 26.0

# Leakage is the mean power over the last LEAKAGE_SPAN_NS of a quiet LEAKAGE_STOP_NS, because nodes of the
# latches that only leakage drives take about 100 ns to settle after an edge. Steps of up to 5 ns serve there,
# since nothing but those nodes moves, with gear integration, because trapezoidal steps that long ring and
# gave currents of the wrong sign.
LEAKAGE_STOP_NS = 400.0
LEAKAGE_SPAN_NS = 20.0
LEAKAGE_STEP_NS = 5.0
RELEASE_NS = 0.03
END_SHARE = 0.10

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

# clock falls that leave the master latch as it was, since D equals the stored level
HELD_FALLS = ("clock_fall_a", "clock_fall_b", "clock_fall_c")
# data edges in each state of the other inputs, as Liberty's when
DATA_STATES = {"!CLK&RESET_B": ("data_rise", "data_fall"), "CLK&RESET_B": ("data_rise_high", "data_fall_high"),
               "!RESET_B": ("data_rise_clear", "data_fall_clear")}


@dataclass
class Event:
    label: str
    pin: str
    level: int
    # bits whose D moves, for a data edge, and bits whose outputs move
    data: list
    moves: list
    # 50% time, start and end of the ramp, and the end of the event's window, in ns
    centre: float = 0.0
    start: float = 0.0
    end: float = 0.0
    until: float = 0.0


# edges that only the pin figures need, left out of every instance but the first of a slew
PIN_ONLY = ("clock_rise", "clock_fall_c", "data_fall_high", "data_rise_high", "data_fall_clear", "data_rise_clear")


def sequence(flop, full=True):
    """Input edges in order: CLK, RESET_B and every D start at 0, 0 and 1

    The clock arcs are timed with every bit moving. Each clear arc is timed with one group of bits moving and
    the others holding Q low, and the clear of every bit at once is kept for the datasheet. Without full, the
    edges that only the pin figures need are left out.
    """
    every = list(range(len(flop.bits)))
    steps = [
        ("release", "clear", 1, [], []),
        ("rise_a", "clock", 1, [], every),
        ("clock_fall_a", "clock", 0, [], []),
        ("data_fall", "data", 0, every, []),
        ("fall", "clock", 1, [], every),
        ("clock_fall_b", "clock", 0, [], []),
        ("clock_rise", "clock", 1, [], []),
        ("clock_fall_c", "clock", 0, [], []),
        ("data_rise", "data", 1, every, []),
        ("rise_b", "clock", 1, [], every),
        ("data_fall_high", "data", 0, every, []),
        ("data_rise_high", "data", 1, every, []),
        ("clear_all", "clear", 0, [], every),
        ("clock_fall_d", "clock", 0, [], []),
    ]
    high = list(every)
    for number, group in enumerate(flop.groups()):
        # set D to the group's pattern while the clear holds
        falling = [bit for bit in high if bit not in group]
        rising = [bit for bit in group if bit not in high]
        if falling:
            steps.append((f"pattern_fall_{number}", "data", 0, falling, []))
        if rising:
            steps.append((f"pattern_rise_{number}", "data", 1, rising, []))
        high = list(group)
        steps += [
            (f"release_{number}", "clear", 1, [], []),
            (f"set_{number}", "clock", 1, [], group),
            (f"clear_high_{number}", "clear", 0, [], group),
            (f"release_high_{number}", "clear", 1, [], []),
            (f"clock_fall_{number}", "clock", 0, [], []),
            (f"rise_c_{number}", "clock", 1, [], group),
            (f"clock_fall_c_{number}", "clock", 0, [], []),
            (f"clear_low_{number}", "clear", 0, [], group),
        ]
    steps += [("data_fall_clear", "data", 0, high, []), ("data_rise_clear", "data", 1, every, [])]
    return steps if full else [step for step in steps if step[0] not in PIN_ONLY]


def timeline(flop, ramp_ns, largest_pf, full=True):
    """Events of the table sequence at one ramp and largest load, and the stop time"""
    events = []
    start = 0.1
    settle = OUTPUT_SETTLE_NS + OUTPUT_SETTLE_NS_PER_PF * largest_pf
    for label, pin, level, data, moves in sequence(flop, full):
        event = Event(label, pin, level, data, moves, start + ramp_ns / 2, start, start + ramp_ns)
        event.until = event.end + (settle if moves else QUIET_SETTLE_NS)
        events.append(event)
        start = event.until
    return events, events[-1].until


def rises(flop, bit):
    """Events at which the bit's Q rises on a clock edge"""
    labels = ["rise_a", "rise_b"]
    for number, group in enumerate(flop.groups()):
        if bit in group:
            labels += [f"set_{number}", f"rise_c_{number}"]
    return labels


def clears(flop, bit):
    for number, group in enumerate(flop.groups()):
        if bit in group:
            return [f"clear_high_{number}", f"clear_low_{number}"]
    raise CharError(f"{flop.cell}: bit {bit} is in no group")


def clear_state(flop, bit):
    """Words for the Liberty and the datasheet: which bits move with the bit's clear"""
    group = next(group for group in flop.groups() if bit in group)
    others = [flop.bits[b][1] for b in range(len(flop.bits)) if b not in group]
    moving = [flop.bits[b][1] for b in group]
    text = f"timed with {' and '.join(moving)} clearing"
    if others:
        text += f" and {', '.join(others)} already low"
    return text


def layout(flop, loads):
    """Loads of each instance at each slew, as the load index of every bit

    The bits of one instance carry different loads, so that a few instances hold the whole grid. Within an
    instance the loads turn with the slew, so that every bit carries several of them. The last instance repeats
    its largest load where the grid runs out.
    """
    bits = len(flop.bits)
    count = math.ceil(len(loads) / bits)
    plans = []
    for instance in range(count):
        own = list(range(instance * bits, min((instance + 1) * bits, len(loads))))
        own += [own[-1]] * (bits - len(own))
        plans.append(own)
    return plans


def loads_at(plan, slew_index):
    bits = len(plan)
    return [plan[(bit + slew_index) % bits] for bit in range(bits)]


def table_bench(flop, name, events, bit_loads, loads):
    inputs = {flop.clock: (0, []), flop.clear: (0, [])}
    inputs.update({data: (1, []) for data in flop.data})
    length = events[0].end - events[0].start
    for event in events:
        if event.pin == "data":
            pins = [flop.data[bit] for bit in event.data]
        else:
            pins = [getattr(flop, event.pin)]
        for pin in pins:
            inputs[pin][1].append((event.centre, event.level, length))
    per_pin = {}
    for bit, (_, q, qn) in enumerate(flop.bits):
        per_pin[q] = per_pin[qn] = loads[bit_loads[bit]]
    return Bench(name, inputs, per_pin, currents=True)


def window_energy(data, name, event, vdd, leakage_watts):
    """Supply energy over an event's window, less leakage, in J"""
    start, until = event.start * 1e-9, event.until * 1e-9
    return vdd * -waves.integral(data["time"], data[f"i(vd_{name})"], start, until) - leakage_watts * (until - start)


def input_charge(data, name, pin, event):
    """Charge that the pin's source gives over the event's window, in C"""
    return -waves.integral(data["time"], data[f"i(v_{name}_{pin})".lower()], event.start * 1e-9, event.until * 1e-9)


def edge_figures(data, name, pin, event, rising, vdd):
    """Delay and slew of one output at one event, in s, after checking that it settled"""
    response = data[f"v(o_{name}_{pin})".lower()]
    time_ = data["time"]
    waves.settled(time_, response, vdd if rising else 0.0, vdd, event.until * 1e-9)
    stop = event.until * 1e-9
    crossed = waves.crossing(time_, response, vdd / 2, rising, event.start * 1e-9, stop)
    low = waves.crossing(time_, response, 0.2 * vdd, rising, event.start * 1e-9, stop)
    high = waves.crossing(time_, response, 0.8 * vdd, rising, event.start * 1e-9, stop)
    return crossed - event.centre * 1e-9, abs(high - low)


def moved_pins(flop, event):
    """Input pins that an event moves"""
    if event.pin == "data":
        return [flop.data[bit] for bit in event.data]
    return [getattr(flop, event.pin)]


@dataclass
class Run:
    """One instance of one table transient: its events, loads and what was measured"""
    slew_index: int
    events: list
    bit_loads: list
    energy: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)
    charges: dict = field(default_factory=dict)


def measure_run(flop, data, name, run, loads, vdd, leakage_watts):
    """Edges, energies and charges of one instance"""
    by_label = {event.label: event for event in run.events}
    run.energy = {event.label: window_energy(data, name, event, vdd, leakage_watts) for event in run.events}
    for bit, (_, q, qn) in enumerate(flop.bits):
        labels = [(label, True) for label in rises(flop, bit)] + [("fall", False)]
        labels += [(label, False) for label in clears(flop, bit)] + [("clear_all", False)]
        for label, q_rises in labels:
            for pin, rising in ((q, q_rises), (qn, not q_rises)):
                try:
                    delay, slew = edge_figures(data, name, pin, by_label[label], rising, vdd)
                except waves.WaveError as error:
                    raise CharError(f"{flop.cell}: {pin} at {label}, load {loads[run.bit_loads[bit]]} pF: "
                                    f"{error}") from None
                run.edges[(pin, label)] = {"delay": delay, "slew": slew}
    for event in run.events:
        for pin in moved_pins(flop, event):
            run.charges[(pin, event.label)] = input_charge(data, name, pin, event)


def characterise_tables(sim, slews, loads, leakage_watts, log=print):
    """Every instance of every slew, measured"""
    flop, vdd = sim.flop, sim.vdd
    plans = layout(flop, loads)
    runs = []
    for index, slew in enumerate(slews):
        for number, plan in enumerate(plans):
            bit_loads = loads_at(plan, index)
            events, stop = timeline(flop, ramp(slew), max(loads[j] for j in bit_loads), full=not number)
            bench = table_bench(flop, "t", events, bit_loads, loads)
            started = time.monotonic()
            data = sim.run(f"table{index}_{number}", [bench], stop)
            run = Run(index, events, bit_loads)
            measure_run(flop, data, "t", run, loads, vdd, leakage_watts)
            runs.append(run)
            log(f"    table slew {slew} ns, loads {', '.join(str(loads[j]) for j in bit_loads)} pF: "
                f"{time.monotonic() - started:.1f} s")
    return runs


def samples_at(flop, runs, slew_index, load_index, pin, labels_of, loads, vdd):
    """Every sample of one output's edge at one grid point, over the bits that carried that load"""
    found = []
    quiet = next(run.energy["clock_rise"] for run in runs
                 if run.slew_index == slew_index and "clock_rise" in run.energy)
    for run in runs:
        if run.slew_index != slew_index:
            continue
        for bit, (_, q, qn) in enumerate(flop.bits):
            if run.bit_loads[bit] != load_index:
                continue
            name = pin.replace("{q}", q).replace("{qn}", qn)
            for label, clock_edge in labels_of(bit):
                event = next(e for e in run.events if e.label == label)
                charged = sum(loads[run.bit_loads[b]] for b in event.moves) * 1e-12 * vdd * vdd
                extra = run.energy[label] - (quiet if clock_edge else 0.0) - charged
                found.append(dict(run.edges[(name, label)], label=label, bit=bit,
                                  energy=extra / (2 * len(event.moves))))
    if not found:
        raise CharError(f"{flop.cell}: no sample of {pin} at slew {slew_index}, load {load_index}")
    return found


def arc_tables(flop, runs, slews, loads, vdd):
    """Liberty tables of the clock and clear arcs, one table for all bits, and the all-bits clear"""
    shape = (len(slews), len(loads))
    keys = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
    clock = {pin: {key: np.zeros(shape) for key in keys} for pin in ("{q}", "{qn}")}
    clear = {pin: {key: np.zeros(shape) for key in ("delay", "transition", "power")} for pin in ("{q}", "{qn}")}
    together = {pin: {key: np.zeros(shape) for key in ("delay", "transition")} for pin in ("{q}", "{qn}")}

    def rising(bit):
        return [(label, True) for label in rises(flop, bit)]

    def falling(bit):
        return [("fall", True)]

    def clearing(bit):
        return [(label, False) for label in clears(flop, bit)]

    def all_bits(bit):
        return [("clear_all", False)]

    for i in range(len(slews)):
        for j in range(len(loads)):
            for pin, rise_labels, fall_labels in (("{q}", rising, falling), ("{qn}", falling, rising)):
                for key, labels_of in (("rise", rise_labels), ("fall", fall_labels)):
                    worst = slowest(samples_at(flop, runs, i, j, pin, labels_of, loads, vdd))
                    clock[pin][f"cell_{key}"][i, j] = worst["delay"] * 1e9
                    clock[pin][f"{key}_transition"][i, j] = worst["slew"] * 1e9
                    clock[pin][f"{key}_power"][i, j] = worst["energy"] * 1e12
            for pin in ("{q}", "{qn}"):
                worst = slowest(samples_at(flop, runs, i, j, pin, clearing, loads, vdd))
                clear[pin]["delay"][i, j] = worst["delay"] * 1e9
                clear[pin]["transition"][i, j] = worst["slew"] * 1e9
                clear[pin]["power"][i, j] = worst["energy"] * 1e12
                worst = slowest(samples_at(flop, runs, i, j, pin, all_bits, loads, vdd))
                together[pin]["delay"][i, j] = worst["delay"] * 1e9
                together[pin]["transition"][i, j] = worst["slew"] * 1e9

    def rounded(table):
        return table.round(6).tolist()

    arcs = []
    for bit, (_, q, qn) in enumerate(flop.bits):
        for pin, key in ((q, "{q}"), (qn, "{qn}")):
            arcs.append({"related": flop.clock, "output": pin, "type": "rising_edge", "sense": "non_unate",
                         **{name: rounded(value) for name, value in clock[key].items()}})
        note = clear_state(flop, bit)
        arcs.append({"related": flop.clear, "output": q, "type": "clear", "sense": "positive_unate", "note": note,
                     "cell_fall": rounded(clear["{q}"]["delay"]),
                     "fall_transition": rounded(clear["{q}"]["transition"]),
                     "fall_power": rounded(clear["{q}"]["power"])})
        arcs.append({"related": flop.clear, "output": qn, "type": "preset", "sense": "negative_unate", "note": note,
                     "cell_rise": rounded(clear["{qn}"]["delay"]),
                     "rise_transition": rounded(clear["{qn}"]["transition"]),
                     "rise_power": rounded(clear["{qn}"]["power"])})
    every = {"q_fall": rounded(together["{q}"]["delay"]), "q_fall_transition": rounded(together["{q}"]["transition"]),
             "qn_rise": rounded(together["{qn}"]["delay"]),
             "qn_rise_transition": rounded(together["{qn}"]["transition"])}
    return arcs, every


def pin_tables(flop, runs, slews, vdd):
    """Energy of input edges that move no output, and the input capacitances, from the first instance"""
    by_slew = {}
    for run in runs:
        by_slew.setdefault(run.slew_index, run)
    if sorted(by_slew) != list(range(len(slews))):
        raise CharError(f"{flop.cell}: table runs missing for some slews")

    power = [{"pin": flop.clock, "rise_power": [], "fall_power": []}, {"pin": flop.clear, "rise_power": []}]
    for when in DATA_STATES:
        power += [{"pin": pin, "when": when.replace("CLK", flop.clock).replace("RESET_B", flop.clear),
                   "rise_power": [], "fall_power": []} for pin in flop.data]
    releases = [event.label for event in by_slew[0].events if event.pin == "clear" and event.level == 1]
    for index in range(len(slews)):
        run = by_slew[index]
        energy = run.energy
        counts = {event.label: len(event.data) for event in run.events}
        for entry in power:
            pin, when = entry["pin"], entry.get("when")
            if pin == flop.clock:
                entry["rise_power"].append(energy["clock_rise"] * 1e12)
                entry["fall_power"].append(greatest([energy[label] for label in HELD_FALLS],
                                                    f"{pin} fall energy") * 1e12)
            elif pin == flop.clear:
                entry["rise_power"].append(greatest([energy[label] for label in releases],
                                                    f"{pin} rise energy") * 1e12)
            else:
                # several data pins moved at once, so each takes a share
                rise, fall = next(labels for key, labels in DATA_STATES.items()
                                  if key.replace("CLK", flop.clock).replace("RESET_B", flop.clear) == when)
                entry["rise_power"].append(energy[rise] / counts[rise] * 1e12)
                entry["fall_power"].append(energy[fall] / counts[fall] * 1e12)

    # Charge over swing at the second slew, the largest over the pin's edges while the clear is released, and
    # the range over all of them. A data pin takes less while the clear holds, because its gate then moves no
    # node. Output loads do not reach the inputs, so the first instance serves.
    run = by_slew[1] if len(slews) > 1 else by_slew[0]
    levels = {event.label: event for event in run.events}
    released = set()
    clear_level = 0
    for event in run.events:
        if event.pin == "clear":
            clear_level = event.level
        elif clear_level:
            released.add(event.label)
    capacitance = {}
    for pin in flop.inputs:
        found = {}
        for level, key, sign in ((1, "rise", 1), (0, "fall", -1)):
            values = [(sign * charge / vdd * 1e12, label) for (name, label), charge in run.charges.items()
                      if name == pin and levels[label].level == level]
            chosen = [value for value, label in values if pin == flop.clear or label in released]
            found[key] = round(greatest(chosen, f"{pin} {key} charge"), 6)
            everything = [value for value, _ in values]
            found[f"{key}_range"] = [round(min(everything), 6), round(greatest(everything, pin), 6)]
        capacitance[pin] = found
    pins = [{key: [round(v, 6) for v in value] if isinstance(value, list) else value for key, value in entry.items()}
            for entry in power]
    return pins, capacitance


def references(flop, arcs, slews, constraint_slews):
    """Clock-to-Q and clear-to-Q at the smallest load, in ns, for each constraint slew and bit

    A constraint slew between two table slews takes the straight line between their entries.
    """
    def at(table, slew):
        column = [row[0] for row in table]
        if not slews[0] - 1e-9 <= slew <= slews[-1] + 1e-9:
            raise CharError(f"constraint slew {slew} ns lies outside the table's slews")
        return float(np.interp(slew, slews, column))

    found = {"rise": [], "fall": [], "clear_high": [], "clear_low": []}
    by_output = {}
    for arc in arcs:
        by_output.setdefault((arc["output"], arc["type"]), arc)
    for slew in constraint_slews:
        for key in found:
            row = []
            for _, q, _ in flop.bits:
                if key == "rise":
                    row.append(at(by_output[(q, "rising_edge")]["cell_rise"], slew))
                elif key == "fall":
                    row.append(at(by_output[(q, "rising_edge")]["cell_fall"], slew))
                else:
                    row.append(at(by_output[(q, "clear")]["cell_fall"], slew))
            found[key].append(row)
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
    data = sim.run("leakage", benches, LEAKAGE_STOP_NS, LEAKAGE_STEP_NS, FALLBACK)
    found = []
    inside = data["time"] >= (LEAKAGE_STOP_NS - LEAKAGE_SPAN_NS) * 1e-9
    if inside.sum() < 2:
        raise CharError(f"{flop.cell}: too few samples for leakage")
    for bench, state in zip(benches, LEAKAGE_STATES):
        for _, q, _ in flop.bits:
            level = float(np.mean(data[f"v(o_{bench.name}_{q})".lower()][inside]))
            if abs(level - state["q"] * vdd) > END_SHARE * vdd:
                raise CharError(f"{flop.cell}: {q} stands at {level:.3g} V in leakage state {state}")
        current = data[f"i(vd_{bench.name})"].copy()
        high = {flop.clock: state["clock"], flop.clear: state["clear"]}
        high.update({pin: state["data"] for pin in flop.data})
        for pin, level in high.items():
            if level:
                current = current + data[f"i(v_{bench.name}_{pin})".lower()]
        start = (LEAKAGE_STOP_NS - LEAKAGE_SPAN_NS) * 1e-9
        mean = waves.integral(data["time"], current, start, LEAKAGE_STOP_NS * 1e-9) / (LEAKAGE_SPAN_NS * 1e-9)
        found.append((state, float(-mean * vdd)))
    log(f"    leakage: {len(benches)} states, {time.monotonic() - started:.1f} s")
    return found
