"""Constraint searches of a flip-flop cell"""

import time
from dataclasses import dataclass

import numpy as np

from sprig.char import bisect, waves
from sprig.char.flop import Bench, greatest, ramp
from sprig.char.run import CharError

# A constraint holds where the output's delay is pushed out by at most PUSH_OUT of its delay with ample
# margin, and the output ends within END_SHARE of VDD from its new rail. A removal holds while every output
# stays within END_SHARE of VDD from its cleared rail. The kit's sg13g2_dfrbp_1 tables follow a push-out
# criterion as well, which places them short of the point where the wrong level is stored.
PUSH_OUT = bisect.THRESHOLD
END_SHARE = bisect.THRESHOLD
CRITERION = (f"constraints hold where clock-to-Q (or clear-to-Q) is pushed out by at most {PUSH_OUT:.0%} and "
             f"Q ends within {END_SHARE:.0%} of VDD from its rail; removal holds while Q stays within "
             f"{END_SHARE:.0%} of VDD from 0; searched to {bisect.RESOLUTION_NS * 1e3:g} ps")

# largest step of the constraint transients, in ns
STEP_NS = 0.5

# reset ramps outside the tested edges, the least quiet time around the tested edges, the time for a clear to
# act, and the gap between two segments, in ns
RELEASE_NS = 0.03
MARGIN_NS = 0.6
CLEAR_NS = 1.0
GAP_NS = 0.3
# time from the end of a data edge that sets up a hold bench to the start of the clock edge
SETUP_ROOM_NS = 1.0

KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")

# First guess of each constraint: the clock-to-Q delay at the smallest slew times the first number, plus the
# constrained and the clock ramp times the second and third, plus their product times the fourth. The numbers
# were fitted to the schematic at typ_1p20V_25C. A guess only sets where the search starts: an interval of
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

# Time constant by which a push-out grows as the tested edge moves, as a share of the clock-to-Q delay at the
# smallest slew. A search aims with it until it has two measured trials of its own. A sweep of the setup time
# at typ_1p20V_25C found 26 to 32 ps against a clock-to-Q of 284 ps.
TAU_SHARE = 0.1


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
    """One segment of a constraint transient: edges relative to the tested edge at 0, in ns

    Every segment starts and ends with the clock low and the clear released, so that segments follow each
    other in one transient. Its checks are judged from their begin to tail; the segment ends at end.
    """
    inputs: dict
    checks: list
    lead: float
    tail: float
    end: float


def store_level(kind):
    """Level that the clock edge before the test stores in a bit running kind"""
    return {"setup_rise": 0, "setup_fall": 1, "hold_rise": 1, "hold_fall": 0}[kind]


def setup_hold_plan(flop, tests, data_ramp, clock_ramp, reference):
    """Bit b runs tests[b] = (kind, value), or holds still where it is None

    The clock rises once to store a known level, then for the test, then falls again.
    """
    high = clock_ramp + 1.0
    needs = [high + clock_ramp + MARGIN_NS]
    for test in tests:
        if test is None:
            continue
        kind, value = test
        if kind.startswith("setup"):
            needs.append(value + data_ramp / 2 + clock_ramp / 2 + MARGIN_NS)
        else:
            needs.append(high + clock_ramp / 2 + 2 * MARGIN_NS + 1.5 * data_ramp - value)
            needs.append(high + clock_ramp + MARGIN_NS + data_ramp + SETUP_ROOM_NS)
    period = max(needs)
    prior = -period
    prepare = prior + high + clock_ramp / 2 + MARGIN_NS + data_ramp / 2
    lead = prior - clock_ramp / 2 - MARGIN_NS
    checks = []
    tail = clock_ramp / 2 + (1 + PUSH_OUT) * max(max(row) for row in reference.values())
    inputs = {}
    for (data_pin, q, _), test in zip(flop.bits, tests):
        if test is None:
            inputs[data_pin] = (0, [])
            continue
        kind, value = test
        rising = kind in ("setup_rise", "hold_fall")
        stored = store_level(kind)
        if kind == "setup_rise":
            inputs[data_pin] = (stored, [(-value, 1, data_ramp)])
        elif kind == "setup_fall":
            inputs[data_pin] = (stored, [(-value, 0, data_ramp)])
        elif kind == "hold_rise":
            inputs[data_pin] = (stored, [(prepare, 0, data_ramp), (value, 1, data_ramp)])
        elif kind == "hold_fall":
            inputs[data_pin] = (stored, [(prepare, 1, data_ramp), (value, 0, data_ramp)])
        else:
            raise CharError(f"unknown constraint {kind}")
        delay = reference[q][0 if rising else 1]
        checks.append(Check(q, True, rising, 0.0, delay, -clock_ramp / 2))
        if kind.startswith("hold"):
            tail = max(tail, value + data_ramp / 2 + delay)
    tail += MARGIN_NS
    fall = tail + clock_ramp / 2
    inputs[flop.clock] = (0, [(prior, 1, clock_ramp), (prior + high, 0, clock_ramp), (0.0, 1, clock_ramp),
                              (fall, 0, clock_ramp)])
    inputs[flop.clear] = (1, [])
    return Plan(inputs, checks, lead, tail, fall + clock_ramp / 2)


def recovery_plan(flop, kind, value, clear_ramp, clock_ramp, reference, active=0):
    """RESET_B is pulled low, then rises before (recovery) or after (removal) the clock edge, with D high

    A recovery holds D high on every bit, and a removal on the active bit alone. These are the slowest side
    states: the other bits' data nodes, falling as RESET_B rises, delay the internal clock a little, which
    helps a removal and hinders a recovery.
    """
    inputs = {}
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
    tested = min(-clock_ramp / 2, edge - clear_ramp / 2) - MARGIN_NS
    pulled = tested - CLEAR_NS
    inputs[flop.clear] = (1, [(pulled, 0, RELEASE_NS), (edge, 1, clear_ramp)])
    tail += MARGIN_NS
    fall = tail + clock_ramp / 2
    inputs[flop.clock] = (0, [(0.0, 1, clock_ramp), (fall, 0, clock_ramp)])
    return Plan(inputs, checks, pulled - RELEASE_NS - MARGIN_NS, tail, fall + clock_ramp / 2)


def pulse_plan(flop, kind, value, pulse_ramp, prior_ramp, reference):
    """A pulse of width value on CLK (high or low) or on RESET_B (low, with CLK low or high)"""
    inputs = {pin: (1, []) for pin in flop.data}
    stored = max(reference[q]["rise"] for _, q, _ in flop.bits)
    if kind == "clock_high":
        release = -pulse_ramp / 2 - MARGIN_NS
        clock = [(0.0, 1, pulse_ramp), (value, 0, pulse_ramp)]
        clear = [(release - CLEAR_NS, 0, RELEASE_NS), (release, 1, RELEASE_NS)]
        checks = [Check(q, True, True, 0.0, reference[q]["rise"], -pulse_ramp / 2) for _, q, _ in flop.bits]
        slowest = stored
    elif kind == "clock_low":
        # clear with the clock high, so that the low pulse alone opens the master
        release = -value - pulse_ramp / 2 - MARGIN_NS
        raised = release - CLEAR_NS / 2
        clock = [(raised, 1, RELEASE_NS), (-value, 0, pulse_ramp), (0.0, 1, pulse_ramp)]
        clear = [(raised - CLEAR_NS / 2, 0, RELEASE_NS), (release, 1, RELEASE_NS)]
        checks = [Check(q, True, True, 0.0, reference[q]["rise"], -value - pulse_ramp / 2) for _, q, _ in flop.bits]
        slowest = stored
    elif kind in ("clear_low", "clear_high"):
        # store a 1 first, then pulse RESET_B low with CLK back low or still high
        slowest = max(reference[q][kind] for _, q, _ in flop.bits)
        prior = -(pulse_ramp / 2 + MARGIN_NS + 2 * prior_ramp + stored + 1.0)
        clock = [(prior, 1, prior_ramp)]
        if kind == "clear_low":
            clock.append((prior + prior_ramp + stored + 0.5, 0, prior_ramp))
        release = prior - prior_ramp / 2 - MARGIN_NS
        clear = [(release - CLEAR_NS, 0, RELEASE_NS), (release, 1, RELEASE_NS), (0.0, 0, pulse_ramp),
                 (value, 1, pulse_ramp)]
        checks = [Check(q, True, False, 0.0, reference[q][kind], -pulse_ramp / 2) for _, q, _ in flop.bits]
    else:
        raise CharError(f"unknown pulse {kind}")
    tail = max(value, 0.0) + pulse_ramp / 2 + (1 + PUSH_OUT) * slowest + 1.0 + MARGIN_NS
    end = tail
    if kind != "clock_high" and kind != "clear_low":
        clock.append((tail + pulse_ramp / 2, 0, pulse_ramp))
        end = tail + pulse_ramp
    inputs[flop.clock] = (0, clock)
    inputs[flop.clear] = (1, clear)
    return Plan(inputs, checks, clear[0][0] - RELEASE_NS - MARGIN_NS, tail, end)


def judge(check, time_, response, at, stop, vdd):
    """Whether one output did as its check asks, and by how much: (passed, measure)

    at is the time of the tested edge, in s. The measure of a moving output is its push-out as a share of its
    reference delay, that of a still one its largest excursion as a share of VDD; it is None where a moving
    output never crossed half of VDD or ended away from its rail.
    """
    begin = at + check.begin * 1e-9
    old = (0.0 if check.high else vdd) if check.moves else (vdd if check.high else 0.0)
    if check.moves:
        before = float(np.interp(begin, time_, response))
        if abs(before - old) > END_SHARE * vdd:
            raise CharError(f"{check.output} stands at {before:.3g} V before the tested edge, not at {old:g} V")
        new = vdd - old
        try:
            crossed = waves.crossing(time_, response, vdd / 2, check.high, begin, stop)
        except waves.WaveError:
            return False, None
        if abs(float(np.interp(stop, time_, response)) - new) > END_SHARE * vdd:
            return False, None
        measure = (crossed - at) / (check.reference * 1e-9) - 1
        return measure <= PUSH_OUT, measure
    inside = (time_ >= begin) & (time_ <= stop)
    if inside.sum() < 2:
        raise CharError(f"{check.output}: no samples in the checked span")
    measure = float(np.max(np.abs(response[inside] - old))) / vdd
    return measure <= END_SHARE, measure


def combine(outcomes):
    """One verdict from the outputs that a shared check judges: every one must pass, and the worst measures"""
    passed = all(outcome[0] for outcome in outcomes)
    measures = [outcome[1] for outcome in outcomes]
    if any(measure is None for measure in measures):
        return passed, None
    return passed, max(measures)


def concatenate(flop, plans):
    """The plans one after another in one set of sources; gives the inputs, each plan's time 0 and the stop

    The transient opens with the clear held and every D low. A data level that differs from the last one at
    a segment's start is set at the start of the gap before it.
    """
    levels = {flop.clock: 0, flop.clear: 0}
    levels.update({pin: 0 for pin in flop.data})
    inputs = {pin: (level, []) for pin, level in levels.items()}
    inputs[flop.clear][1].append((0.1, 1, RELEASE_NS))
    levels[flop.clear] = 1
    start = 0.1 + GAP_NS
    zeros = []
    for plan in plans:
        at = start - plan.lead
        for pin in levels:
            initial, edges = plan.inputs.get(pin, (levels[pin], []))
            if initial != levels[pin]:
                if pin not in flop.data:
                    raise CharError(f"a segment starts with {pin} at {initial}, not at {levels[pin]}")
                inputs[pin][1].append((start - GAP_NS / 2, initial, RELEASE_NS))
            level = initial
            for centre, target, length in edges:
                inputs[pin][1].append((at + centre, target, length))
                level = target
            levels[pin] = level
        if levels[flop.clock] != 0 or levels[flop.clear] != 1:
            raise CharError("a segment ends with the clock high or the clear held")
        zeros.append(at)
        start = at + plan.end + GAP_NS
    return inputs, zeros, start


@dataclass
class Target:
    """One search: what it measures, and where its bench is planned for a trial value"""
    name: str
    group: tuple
    slot: int
    low: float
    high: float


class Constraints:
    """Every constraint of the cell, searched together, one transient per step"""

    def __init__(self, sim, slews, reference, load_pf, log=print):
        self.sim = sim
        self.flop = sim.flop
        self.slews = slews
        self.ramps = [ramp(slew) for slew in slews]
        self.reference = reference
        self.load_pf = load_pf
        self.log = log
        self.targets = []
        self.steps = 0
        self.segments = 0
        self._plan_targets()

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

    def _plan(self, group, values):
        flop = self.flop
        kind = group[0]
        if kind == "setup_hold":
            _, i, j = group
            tests = [None if value is None else (KINDS[(b + i + j) % len(KINDS)], value)
                     for b, value in enumerate(values)]
            return setup_hold_plan(flop, tests, self.ramps[i], self.ramps[j], self._bit_reference(j))
        if kind in ("recovery", "removal"):
            _, i, j = group
            return recovery_plan(flop, kind, values[0], self.ramps[i], self.ramps[j], self._bit_reference(j),
                                 (i + j) % len(flop.bits))
        _, i = group
        reference = {q: {key: self.reference[key][i][b] for key in ("rise", "clear_low", "clear_high")}
                     for b, (_, q, _) in enumerate(flop.bits)}
        return pulse_plan(flop, kind, values[0], self.ramps[i], self.ramps[0], reference)

    def segments_of(self, wanted):
        """Segments for the wanted (search index, value) pairs: (group, values by slot, tested pairs)

        The bits of a setup and hold segment carry the searches of one grid point, and a bit whose search
        asks nothing more holds still. Every other segment carries one trial.
        """
        by_group = {}
        for index, value in wanted:
            by_group.setdefault(self.targets[index].group, {}).setdefault(index, []).append(value)
        found = []
        for group, asked in by_group.items():
            if group[0] != "setup_hold":
                for index, values in asked.items():
                    found += [(group, [value], [(index, value)]) for value in values]
                continue
            copies = max(len(values) for values in asked.values())
            for copy in range(copies):
                values = [None] * len(self.flop.bits)
                tested = []
                for index, trials in asked.items():
                    if copy < len(trials):
                        values[self.targets[index].slot] = trials[copy]
                        tested.append((index, trials[copy]))
                found.append((group, values, tested))
        return found

    def verdict(self, target, outcomes):
        """A setup or hold trial judges its own bit; any other needs every bit, so the slowest bit decides"""
        if target.group[0] == "setup_hold":
            return outcomes[self.flop.bits[target.slot][1]]
        missing = [q for _, q, _ in self.flop.bits if q not in outcomes]
        if missing:
            raise CharError(f"{target.name}: {', '.join(missing)} not judged")
        return combine([outcomes[q] for _, q, _ in self.flop.bits])

    def simulate(self, wanted):
        """Outcomes of the wanted (search index, value) pairs, from one transient with a segment for each"""
        segments = self.segments_of(wanted)
        plans = [self._plan(group, values) for group, values, _ in segments]
        inputs, zeros, stop = concatenate(self.flop, plans)
        self.steps += 1
        self.segments += len(plans)
        started = time.monotonic()
        data = self.sim.run(f"step{self.steps}", [Bench("k", inputs, self.load_pf)], stop, STEP_NS)
        outcomes = {}
        for (_, _, tested), plan, at in zip(segments, plans, zeros):
            found = {}
            for check in plan.checks:
                response = data[f"v(o_k_{check.output})".lower()]
                found[check.output] = judge(check, data["time"], response, at * 1e-9, (at + plan.tail) * 1e-9,
                                            self.sim.vdd)
            for index, value in tested:
                outcomes[(index, value)] = self.verdict(self.targets[index], found)
        self.log(f"    constraint step {self.steps}: {len(plans)} segments, {stop:.1f} ns, "
                 f"{time.monotonic() - started:.1f} s")
        return outcomes

    def run(self):
        # a removal's measure jumps from no glitch to a full swing, so it gets no time constant
        unit = max(max(row) for row in self.reference["rise"][:1])
        searches = [bisect.Search(target.name, target.low, target.high,
                                  tau=0.0 if target.group[0] == "removal" else TAU_SHARE * unit)
                    for target in self.targets]
        bisect.run(searches, self.simulate)
        moved = [search.name for search in searches if search.shifts]
        self.log(f"    {len(searches)} searches in {max(search.steps for search in searches)} steps at most, "
                 f"{self.segments} segments; {len(moved)} moved their first interval"
                 + (f" ({', '.join(moved)})" if moved else ""))
        return {target.name: search.result() for target, search in zip(self.targets, searches)}

    def tables(self, found):
        """Constraint tables from the searched values, in Liberty's form"""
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
