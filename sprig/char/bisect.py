"""Search of timing constraints"""

import math
from dataclasses import dataclass, field

# the interval, in ns, at which a search has converged
RESOLUTION_NS = 0.002

# times that a bracket may move when one of its ends proves wrong, and steps in all
SHIFTS = 4
STEPS = 24

# A trial's measure is the share by which its output was late or disturbed; the check passes up to THRESHOLD.
# Measures below FLOOR carry no slope, because they are lost in the simulator's noise.
THRESHOLD = 0.10
FLOOR = 0.002


class BisectError(Exception):
    pass


@dataclass
class Search:
    """Least value that passes, for a check that passes at every larger value

    The search first tests the ends of its bracket. From then on it aims at the value where the measure
    crosses THRESHOLD, on a straight line through the logarithms of the two measures nearest to it (or through
    one, with the slope of tau), and tests a pair one resolution apart around that value, so that one step can
    prove both sides. Where no line can be
    drawn, or once two aimed steps have left the search open, it moves the bracket past an end that proved
    wrong, or tests the midpoint of the interval.
    """

    name: str
    low: float
    high: float
    passing: float | None = None
    failing: float | None = None
    shifts: int = 0
    steps: int = 0
    limit: int = SHIFTS
    # aimed steps that did not end the search; after two of them the search only halves
    misses: int = 0
    # time constant of the measure's growth, in ns, for an aim from a single measured trial
    tau: float = 0.0
    history: list = field(default_factory=list)

    def __post_init__(self):
        if self.history:
            self._settle()

    def _settle(self):
        """Keep the highest fail, and the least pass above it

        Near its boundary a check can pass at a value and fail a step above it, as ngspice's time steps move.
        The fail then wins, so that the value found stays on the safe side.
        """
        fails = [value for value, passed, _ in self.history if not passed]
        self.failing = max(fails) if fails else None
        passes = [value for value, passed, _ in self.history
                  if passed and (self.failing is None or value > self.failing)]
        self.passing = min(passes) if passes else None

    @property
    def done(self):
        return (self.passing is not None and self.failing is not None
                and self.passing - self.failing <= RESOLUTION_NS + 1e-12)

    def aim(self):
        """Value at which the measure reaches THRESHOLD, and whether two trials gave it, or (None, False)

        Two measured trials give a straight line through the logarithms of their measures. A single one takes
        the time constant tau as its slope, where the search has one.
        """
        measured = [(value, math.log(measure)) for value, _, measure in self.history
                    if measure is not None and measure > FLOOR]
        target = math.log(THRESHOLD)
        measured.sort(key=lambda point: (abs(point[1] - target), point[0]))
        if not measured:
            return None, False
        v1, y1 = measured[0]
        v2, y2 = next(((v, y) for v, y in measured[1:] if v != v1), (None, None))
        if v2 is None or y1 == y2:
            return (v1 + self.tau * (y1 - target), False) if self.tau > 0 else (None, False)
        slope = (y2 - y1) / (v2 - v1)
        # a measure grows as the value shrinks; anything else is noise
        if slope >= 0:
            return None, False
        return v1 + (target - y1) / slope, True

    def trials(self):
        """Values to simulate in the next step"""
        return self._next()[0]

    def _next(self):
        """The next values, and whether they were aimed"""
        if self.done:
            return [], False
        if not self.history:
            return [self.low, self.high], False
        aimed, sure = (None, False) if self.misses >= 2 else self.aim()
        if aimed is not None:
            found = self.pair(aimed) if sure else self.single(aimed)
            if found:
                return found, True
        width = self.high - self.low
        if self.passing is None:
            return [self.high if self.failing is None or self.high > self.failing else self.failing + width], False
        if self.failing is None:
            return [self.low if self.low < self.passing else self.passing - width], False
        return [(self.passing + self.failing) / 2], False

    def limits(self):
        """The open interval that a next trial may take"""
        reach = 4 * (self.high - self.low)
        lowest = self.failing if self.failing is not None else self.low - reach
        highest = self.passing if self.passing is not None else self.high + reach
        return lowest, highest

    def pair(self, aimed):
        """Two values one resolution apart around the aimed value, inside the known interval"""
        lowest, highest = self.limits()
        if highest - lowest <= 3 * RESOLUTION_NS:
            return []
        upper = min(max(aimed + RESOLUTION_NS / 2, lowest + RESOLUTION_NS), highest)
        lower = upper - RESOLUTION_NS
        return [value for value in (lower, upper) if value not in (self.passing, self.failing)]

    def single(self, aimed):
        """The aimed value alone, where it lies well inside the known interval"""
        lowest, highest = self.limits()
        if lowest + RESOLUTION_NS < aimed < highest - RESOLUTION_NS:
            return [aimed]
        return []

    def record(self, outcomes):
        """Take the pass or fail of each value that trials gave, as passed or (passed, measure)"""
        self.steps += 1
        if self.steps > STEPS:
            tried = ", ".join(f"{value:.4f} {'pass' if passed else 'fail'}" for value, passed, _ in self.history)
            raise BisectError(f"{self.name}: no convergence to {RESOLUTION_NS * 1e3:g} ps in {STEPS} steps "
                              f"(tried {tried} ns)")
        width = self.high - self.low
        aimed = self._next()[1]
        for value, outcome in sorted(outcomes.items()):
            passed, measure = outcome if isinstance(outcome, tuple) else (outcome, None)
            self.history.append((value, passed, measure))
        self._settle()

        # two aimed steps that did not end the search hand the rest of it to halving
        if aimed and not self.done:
            self.misses += 1

        # move the bracket past an end that proved wrong, twice as wide each time
        if aimed:
            return
        if self.failing is None:
            self._shift("never fails")
            self.high, self.low = self.low, self.low - 2 * width
        elif self.passing is None:
            self._shift("never passes")
            self.low, self.high = self.high, self.high + 2 * width

    def _shift(self, reason):
        self.shifts += 1
        if self.shifts > self.limit:
            tried = ", ".join(f"{value:.4f}" for value, _, _ in self.history)
            raise BisectError(f"{self.name}: {reason} (tried {tried} ns)")

    def result(self):
        if not self.done:
            raise BisectError(f"{self.name}: undecided between {self.failing} and {self.passing} ns")
        return self.passing


def run(searches, simulate):
    """Run every search at once; simulate takes {(search index, value)} and gives {(index, value): outcome}"""
    for _ in range(STEPS + 2 * SHIFTS + 1):
        asked = {index: search.trials() for index, search in enumerate(searches)}
        wanted = [(index, value) for index, values in asked.items() for value in values]
        if not wanted:
            return [search.result() for search in searches]
        outcomes = simulate(wanted)
        for index, search in enumerate(searches):
            values = asked[index]
            if not values:
                continue
            missing = [value for value in values if (index, value) not in outcomes]
            if missing:
                raise BisectError(f"{search.name}: no outcome for {missing[0]:.4f} ns")
            search.record({value: outcomes[(index, value)] for value in values})
    undecided = [search.name for search in searches if not search.done]
    raise BisectError(f"undecided after {STEPS} steps: {', '.join(undecided)}")
