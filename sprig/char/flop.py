"""Flip-flop benches for ngspice"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sprig.char import deck as deck_module
from sprig.char import waves
from sprig.char.run import CharError, run_ngspice

# Use trapezoidal integration with a tight truncation error. Against a run with reltol 1e-4 and 10 ps steps it
# kept every delay of the table sequence within 0.8 ps and every slew within 1.3 ps, closer than gear with the
# same tolerances, in three quarters of the time. The charge tolerance stays below the default 10 fC, because a
# 1 fF load holds only 1.2 fC and the default let the step pass over a whole output edge.
OPTIONS = "method=trap trtol=1 chgtol=1e-15 reltol=1e-3 klu"

# Run a deck again with gear integration where the trapezoidal one stops on a time step too small, as it did
# once on a 0.3 pF output at the slowest ramp. The same deck fails the same way, so the result stays repeatable.
FALLBACK = "method=gear trtol=1 chgtol=1e-15 reltol=1e-3 klu"

# largest transient step, in ns; the ramps' breakpoints still force small steps at every edge
STEP_NS = 0.5


def ramp(slew_ns):
    return deck_module.ramp_ns(slew_ns)


def greatest(values, what):
    """The largest of values, which must all be finite"""
    if not values:
        raise CharError(f"{what}: no value")
    for value in values:
        if value is None or not np.isfinite(value):
            raise CharError(f"{what}: {value} is not a number")
    return max(values)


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

    def groups(self):
        """Bits that a clear arc moves together: half the bits at a time, or one bit of a smaller cell"""
        size = max(1, len(self.bits) // 2)
        return [list(range(start, min(start + size, len(self.bits)))) for start in range(0, len(self.bits), size)]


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


@dataclass
class Bench:
    """One instance of the cell, its sources given as (initial level, edges) with times in ns

    loads_pf gives the load of each output, or a single value for all of them.
    """
    name: str
    inputs: dict
    loads_pf: dict | float
    currents: bool = False

    def load(self, pin):
        return self.loads_pf[pin] if isinstance(self.loads_pf, dict) else self.loads_pf


def bench_lines(cell, ports, bench, outputs, vdd):
    nets = {"VSS": "0", "VDD": f"d_{bench.name}"}
    lines = [f"vd_{bench.name} d_{bench.name} 0 {vdd}"]
    for pin, (initial, edges) in bench.inputs.items():
        nets[pin] = f"i_{bench.name}_{pin}"
        lines.append(f"v_{bench.name}_{pin} i_{bench.name}_{pin} 0 {pwl_text(pwl(initial, edges), vdd)}")
    for pin in outputs:
        nets[pin] = f"o_{bench.name}_{pin}"
        lines.append(f"c_{bench.name}_{pin} o_{bench.name}_{pin} 0 {bench.load(pin)}p")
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

    def __init__(self, flop, netlist, corner, kit_root, folder):
        self.flop = flop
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
        self.runs = 0
        # decks that ran again with gear integration
        self.fallbacks = []

    def deck(self, stem, benches, stop_ns, step_ns, options=OPTIONS):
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

    def run(self, stem, benches, stop_ns, step_ns=STEP_NS, options=OPTIONS):
        text, columns = self.deck(stem, benches, stop_ns, step_ns, options)
        self.runs += 1
        try:
            run_ngspice(self.folder, text, self.kit_root, stem=stem)
        except CharError as error:
            if "timestep too small" not in str(error).lower():
                raise
            self.fallbacks.append(stem)
            text, columns = self.deck(stem, benches, stop_ns, step_ns, FALLBACK)
            run_ngspice(self.folder, text, self.kit_root, stem=stem)
        return waves.read(self.folder / f"{stem}.txt", columns)
