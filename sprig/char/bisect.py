"""Bisection of timing constraints"""

from dataclasses import dataclass, field

# the interval, in ns, at which a search has converged
RESOLUTION_NS = 0.002

# times that a bracket may move when one of its ends proves wrong, and steps in all
SHIFTS = 4
STEPS = 24


class BisectError(Exception):
    pass


@dataclass
class Search:
    """Least value that passes, for a check that passes at every larger value

    Until both ends are known, the search tests them; after that it tests the midpoint.
    """

    name: str
    low: float
    high: float
    passing: float | None = None
    failing: float | None = None
    shifts: int = 0
    steps: int = 0
    limit: int = SHIFTS
    history: list = field(default_factory=list)

    @property
    def done(self):
        return (self.passing is not None and self.failing is not None
                and self.passing - self.failing <= RESOLUTION_NS + 1e-12)

    def trials(self):
        """Values to simulate in the next step"""
        if self.done:
            return []
        if self.passing is None and self.failing is None:
            return [self.low, self.high]
        if self.passing is None:
            return [self.high]
        if self.failing is None:
            return [self.low]
        return [(self.passing + self.failing) / 2]

    def record(self, outcomes):
        """Take the pass or fail of each value that trials gave"""
        self.steps += 1
        if self.steps > STEPS:
            raise BisectError(f"{self.name}: no convergence to {RESOLUTION_NS * 1e3:g} ps in {STEPS} steps")
        for value, passed in outcomes.items():
            self.history.append((value, passed))
        width = self.high - self.low
        for value, passed in sorted(outcomes.items()):
            if passed and (self.failing is not None and value <= self.failing):
                raise BisectError(f"{self.name}: passes at {value:.4f} ns but failed at {self.failing:.4f} ns")
            if not passed and (self.passing is not None and value >= self.passing):
                raise BisectError(f"{self.name}: fails at {value:.4f} ns but passed at {self.passing:.4f} ns")
            if passed:
                self.passing = value if self.passing is None else min(self.passing, value)
            else:
                self.failing = value if self.failing is None else max(self.failing, value)

        # move the bracket past an end that proved wrong, twice as wide each time
        if self.failing is None:
            self._shift("never fails")
            self.high, self.low = self.low, self.low - 2 * width
        elif self.passing is None:
            self._shift("never passes")
            self.low, self.high = self.high, self.high + 2 * width

    def _shift(self, reason):
        self.shifts += 1
        if self.shifts > self.limit:
            tried = ", ".join(f"{value:.4f}" for value, _ in self.history)
            raise BisectError(f"{self.name}: {reason} (tried {tried} ns)")

    def result(self):
        if not self.done:
            raise BisectError(f"{self.name}: undecided between {self.failing} and {self.passing} ns")
        return self.passing


def run(searches, simulate):
    """Bisect every search at once; simulate takes {(search index, value)} and gives {(index, value): passed}"""
    for _ in range(STEPS + 2 * SHIFTS + 1):
        wanted = [(index, value) for index, search in enumerate(searches) for value in search.trials()]
        if not wanted:
            return [search.result() for search in searches]
        outcomes = simulate(wanted)
        for index, search in enumerate(searches):
            values = search.trials()
            if not values:
                continue
            missing = [value for value in values if (index, value) not in outcomes]
            if missing:
                raise BisectError(f"{search.name}: no outcome for {missing[0]:.4f} ns")
            search.record({value: outcomes[(index, value)] for value in values})
    undecided = [search.name for search in searches if not search.done]
    raise BisectError(f"undecided after {STEPS} steps: {', '.join(undecided)}")
