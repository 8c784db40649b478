"""ngspice deck for one cell at one corner"""

import os
from dataclasses import dataclass
from pathlib import Path

from sprig.char import arcs as arcs_module
from sprig.logic import Expression, states

MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ["psp103.osdi", "psp103_nqs.osdi"]
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}

# Use trapezoidal integration with a tight reltol. With reltol 1e-3, a fast output edge under a slow input
# ramp got too few time points, and its slew read 7% high against a run with steps of at most 10 ps.
OPTIONS = "method=trap trtol=1 chgtol=1e-15 reltol=1e-4 klu"

# time steps
STEP_NS = 0.05
LARGEST_STEP_NS = 1.0

# circuit of the static instances, which the session loads after the transients
STATIC = "static.cir"

# current drawn from a high output to find its source
PROBE_UA = 1.0

# a straight ramp spans the 20 to 80% slew divided by this share of the swing
SLEW_SHARE = 0.6


class DeckError(Exception):
    pass


@dataclass
class Instance:
    name: str
    related: str
    # every other free input, and the paired input against its leader
    side: dict
    load: int
    # (arc index, side index) of each arc measured here
    members: list
    outputs: list
    paired: str | None = None


def ports(netlist, cell):
    """Port order of the cell's .subckt line in the extracted netlist"""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError:
        raise DeckError(f"{netlist}: extracted netlist not found") from None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise DeckError(f"{netlist}: no .subckt {cell}")


def ramp_ns(slew_ns):
    return slew_ns / SLEW_SHARE


def timing(slew_ns, settle_ns):
    """Rising edge start, falling edge start and stop time, in ns"""
    ramp = ramp_ns(slew_ns)
    rise = 0.05
    fall = rise + ramp + settle_ns
    stop = fall + ramp + settle_ns
    return rise, fall, stop


class Deck:
    """shared: the outputs do not load each other, so one instance times every output at one load"""

    def __init__(self, cell, pins, functions, netlist, arcs, corner, grid, kit_root, pairs=None, shared=False):
        self.cell = cell
        self.netlist = Path(netlist)
        self.ports = ports(netlist, cell)
        self.inputs = [pin for pin, kind in pins.items() if kind == "INPUT"]
        self.outputs = [pin for pin, kind in pins.items() if kind == "OUTPUT"]
        for pin in pins:
            if pin not in self.ports:
                raise DeckError(f"{netlist}: {cell} has no port {pin}")
        self.arcs = arcs
        self.pairs = pairs or {}
        self.free = arcs_module.independent(self.inputs, self.pairs)
        self.corner = corner
        self.grid = grid
        self.kit_root = Path(kit_root)
        if corner["process"] not in SECTIONS:
            raise DeckError(f"corner {corner['name']}: no model section for process {corner['process']!r}")

        # side states to simulate for each related input, each with the arcs that it times
        configs = []
        for related in self.free:
            needs = [(index, number, side) for index, arc in enumerate(arcs) if arc.related == related
                     and arc.mirror_of is None for number, side in enumerate(arc.sides)]
            others = [pin for pin in self.free if pin != related]
            if shared:
                configs += self._cover(related, others, needs)
            else:
                for index, number, side in needs:
                    configs.append((related, {pin: side.get(pin, 0) for pin in others}, [(index, number)]))

        # one instance for each configuration and load
        self.instances = []
        for count, (related, side, members) in enumerate(configs):
            outputs = sorted({arcs[index].output for index, _ in members}, key=self.outputs.index)
            for load in range(len(grid["loads_pf"])):
                self.instances.append(Instance(f"c{count}l{load}", related, side, load, members, outputs,
                                               self.pairs.get(related)))
        self.shared = shared
        self.leakage_states = [arcs_module.legal(state, self.pairs) for state in states(self.free)]

        # one probe for each state and high output, to tell whether the supply or an input holds it up
        self.probes = []
        for index, state in enumerate(self.leakage_states):
            for output in self.outputs:
                if Expression(functions[output]).value(state):
                    self.probes.append((index, state, output))

    @staticmethod
    def _cover(related, others, needs):
        """Few full side states that hold every needed side state, each timing all arcs it holds"""
        configs = []
        left = list(needs)
        while left:
            best = None
            for state in states(others):
                held = [(i, n) for i, n, side in left if all(state[p] == v for p, v in side.items())]
                if best is None or len(held) > len(best[1]):
                    best = (state, held)
            configs.append((related, best[0], best[1]))
            left = [(i, n, side) for i, n, side in left if (i, n) not in best[1]]
        return configs

    def _call(self, name, nets):
        return f"x{name} " + " ".join(nets[port] for port in self.ports) + f" {self.cell}"

    def _instance(self, instance):
        nets = {"VSS": "0", "VDD": f"d_{instance.name}"}
        full = arcs_module.legal(instance.side, self.pairs)
        for pin in self.inputs:
            if pin == instance.related:
                nets[pin] = f"i_{instance.name}"
            elif pin == instance.paired:
                nets[pin] = f"j_{instance.name}"
            else:
                nets[pin] = "hi" if full[pin] else "0"
        for pin in self.outputs:
            nets[pin] = f"o_{instance.name}_{pin}"
        lines = [
            f"vd_{instance.name} d_{instance.name} 0 {{vdd}}",
            f"vi_{instance.name} i_{instance.name} 0 pwl(0 0 {{rise}} 0 {{rise+ramp}} {{vdd}} "
            f"{{fall}} {{vdd}} {{fall+ramp}} 0)",
            self._call(instance.name, nets),
        ]
        if instance.paired:
            lines.append(f"vj_{instance.name} j_{instance.name} 0 pwl(0 {{vdd}} {{rise}} {{vdd}} {{rise+ramp}} 0 "
                         f"{{fall}} 0 {{fall+ramp}} {{vdd}})")
        small = self.grid["loads_pf"][0]
        for pin in self.outputs:
            load = self.grid["loads_pf"][instance.load] if pin in instance.outputs else small
            lines.append(f"c_{instance.name}_{pin} o_{instance.name}_{pin} 0 {load}p")
        return lines

    def _static(self, name, state):
        # give the high inputs a source of their own, because an off gate leaks through them too
        nets = {"VSS": "0", "VDD": f"d_{name}"}
        for pin in self.inputs:
            nets[pin] = f"h_{name}" if state[pin] else "0"
        for pin in self.outputs:
            nets[pin] = f"o_{name}_{pin}"
        return [f"vd_{name} d_{name} 0 {{vdd}}", f"vh_{name} h_{name} 0 {{vdd}}", self._call(name, nets)]

    def _leakage(self, index, state):
        return self._static(f"q{index}", state)

    def _probe(self, index, state, output):
        # pull a small current out of the high output, and see which source gives it
        name = f"p{index}{output}"
        return self._static(name, state) + [f"is_{name} o_{name}_{output} 0 {PROBE_UA}u"]

    def leakage_columns(self):
        columns = []
        for index in range(len(self.leakage_states)):
            columns += [f"i(vd_q{index})", f"i(vh_q{index})"]
        for index, _, output in self.probes:
            columns += [f"i(vd_p{index}{output})"]
        return columns

    def columns(self):
        """Vectors written for each slew, after the time column"""
        vectors = [f"v(i_{self.instances[0].name})"]
        for instance in self.instances:
            vectors += [f"v(o_{instance.name}_{output})" for output in instance.outputs]
            vectors += [f"i(vd_{instance.name})", f"i(vi_{instance.name})"]
            if instance.paired:
                vectors.append(f"i(vj_{instance.name})")
        return vectors

    def _header(self, title):
        corner = self.corner
        return [
            title,
            f".lib {self.kit_root / MODELS} {SECTIONS[corner['process']]}",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}",
            f".include {self.netlist.resolve()}",
            f".option {OPTIONS}",
        ]

    def static_text(self):
        """Leakage and probe instances, a circuit of their own so that the transients leave them out"""
        lines = self._header(f"static instances of {self.cell} at {self.corner['name']}")
        for index, state in enumerate(self.leakage_states):
            lines += self._leakage(index, state)
        for probe in self.probes:
            lines += self._probe(*probe)
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def text(self):
        slews = self.grid["slews_ns"]
        settle = self.grid["settle_ns"]
        rise, fall, _ = timing(slews[0], settle)
        lines = self._header(f"characterisation of {self.cell} at {self.corner['name']}")
        lines += [f".param ramp={ramp_ns(slews[0])}n rise={rise}n fall={fall}n", "vhi hi 0 {vdd}"]

        # arc instances
        for instance in self.instances:
            lines += self._instance(instance)

        # one transient for each input slew
        lines += [".control", "set wr_singlescale", "set wr_vecnames"]
        vectors = " ".join(self.columns())
        for index, slew in enumerate(slews):
            rise, fall, stop = timing(slew, settle)
            if index:
                lines += [f"alterparam ramp={ramp_ns(slew)}n", f"alterparam fall={fall}n", "reset"]
            lines += [f"tran {STEP_NS}n {stop}n 0 {LARGEST_STEP_NS}n", f"wrdata slew{index}.txt {vectors}"]

        # leakage in every state from the static circuit
        lines += [f"source {STATIC}", "op", "wrdata leakage.txt " + " ".join(self.leakage_columns())]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"


def spiceinit(kit_root):
    """Run folder settings: one thread, the kit's compiled device models"""
    folder = Path(kit_root) / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {folder / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def environment():
    return dict(os.environ, OMP_NUM_THREADS="1")
