"""Table 1 vectors on the routed adder"""

import json
import math
import re
import resource
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sprig import ROOT
from sprig.char import deck as deck_module
from sprig.char import run as char_run
from sprig.char import waves

BLOCK = "csla16_central"
WIDTH = 16
FLOP = "sp_dfrbp4_1"

# number, A, B, CI
VECTORS = [
    (1, 0xFFFF, 0x0000, 1),
    (2, 0x0000, 0xFFFF, 1),
    (3, 0xFFFF, 0x0001, 0),
    (4, 0xFFFF, 0x0800, 0),
    (5, 0x0800, 0xFFFF, 0),
    (6, 0xA800, 0x5000, 0),
]

# vector whose rising carry_out is timed against OpenSTA. In vector 2 (A = 0000, B = FFFF, CI = 1) the carry
# of bits 0 and 1 rises through CO2 and passes every stage multiplexer on its select, which is the path below.
STA_VECTOR = 2
STA_PATH = ("[list -rise_through [get_pins {b_reg0/Q0 b_reg0/Q1}] -rise_through [get_pins dca1/CO2] "
            "-rise_through [get_pins cmux0/X] " + " ".join(f"-rise_through [get_pins cmux{stage}/S]"
                                                           for stage in range(1, 5)) + "]")
STA_MISS_RATIO = 1.25

KIT_MODELS = ["libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v", "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
SPRIG_LIBERTY = "sprig_{corner}.lib"
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}

# transient timing in ns: reset released, inputs set, launching CLK edge. The launch waits for the RESET_B
# nets inside the block, because each is driven by one sg13g2_buf_1 (input34, place55) with six or seven
# registers on it and reaches 90% of the supply about 2 ns after the port.
RESET_NS = 0.05
INPUTS_NS = 0.15
LAUNCH_NS = 2.3
# share of the supply that every RESET_B pin must have reached at the launch
RELEASED = 0.9
RAMP_NS = 0.02
# first run, which ends where its capture edge would come, late enough for any sum to settle
LONG_PERIOD_NS = 3.0
# time after the capture edge at which Q is read; the clock tree and clock-to-Q of s_reg3 take about 0.6 ns
READ_NS = 0.8
# Keep the characterisation's reltol and chgtol but leave trtol at its default of 7 and allow 100 ps steps.
# On vector 3, trtol 7 with 50 ps steps moved the CO delay by 0.1 ps against trtol 1 with 10 ps steps, at
# 57% of the CPU time.
STEP_NS = 0.01
LARGEST_STEP_NS = 0.1
OPTIONS = "method=trap chgtol=1e-15 reltol=1e-4 klu"
OUTPUT_LOAD_PF = 0.01

# share of CI that the command may take, reported beside its cost
BUDGET_CORE_MINUTES = 15


class VectorError(Exception):
    pass


def expected(a, b, ci):
    """(CO, S) of A + B + CI"""
    total = a + b + ci
    return total >> WIDTH, total & (1 << WIDTH) - 1


def result_text(co, s):
    return f"{co} {s:04X}"


def check_result(model, number, result, want):
    if result != want:
        raise VectorError(f"{model}, vector {number}: {result_text(*result)}, expected {result_text(*want)}")


def progress(text):
    print(f"[vectors] {text}", flush=True)


def cpu_seconds():
    """CPU time of the children waited for, ngspice, Magic, Icarus and OpenSTA among them"""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


# routed netlist

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def instances(text):
    """{instance: (cell, {pin: net})} of a flat structural Verilog module"""
    body = text.split(");", 1)[1] if ");" in text else text
    found = {}
    for cell, name, pins in INSTANCE.findall(body):
        if cell in ("input", "output", "wire", "module", "assign"):
            continue
        found[name.lstrip("\\").strip()] = (cell, {pin: net.replace("\\", "").strip()
                                                   for pin, net in CONNECTION.findall(pins)})
    return found


@dataclass
class Bit:
    """One of the 17 result bits: its net at the capture register's D pin and the net of that register's Q"""
    name: str
    data: str
    output: str


def result_bits(netlist):
    """S[0..15] from s_reg0..3 and CO from carry_reg D1/Q1, in that order"""
    path = Path(netlist)
    try:
        found = instances(path.read_text())
    except OSError:
        raise VectorError(f"{path}: routed netlist not found") from None
    bits = []
    for index in range(WIDTH):
        register = f"s_reg{index // 4}"
        bits.append(_bit(found, path, f"S[{index}]", register, index % 4))
    bits.append(_bit(found, path, "CO", "carry_reg", 1))
    return bits


def reset_nets(netlist):
    """Nets on the RESET_B pins of the registers, which the launch must find released"""
    path = Path(netlist)
    try:
        found = instances(path.read_text())
    except OSError:
        raise VectorError(f"{path}: routed netlist not found") from None
    nets = sorted({pins.get("RESET_B", "") for cell, pins in found.values() if cell == FLOP})
    if not nets or "" in nets:
        raise VectorError(f"{path}: a {FLOP} has no net on RESET_B")
    return nets


def _bit(found, path, name, register, index):
    if register not in found or found[register][0] != FLOP:
        raise VectorError(f"{path}: no {FLOP} {register}")
    pins = found[register][1]
    data, output = pins.get(f"D{index}"), pins.get(f"Q{index}")
    if not data or not output:
        raise VectorError(f"{path}: {register} has no net on D{index} or Q{index}")
    return Bit(name, data, output)


# gate level

TESTBENCH = """\
// written by sprig vectors table1
`timescale 1ns/1ps
module table1;
  reg CLK = 0, RESET_B = 0, CI = 0;
  reg [15:0] A = 0, B = 0;
  wire [15:0] S;
  wire CO;

  {block} dut (.CLK(CLK), .RESET_B(RESET_B), .A(A), .B(B), .CI(CI), .S(S), .CO(CO));

  task apply(input integer number, input [15:0] a, input [15:0] b, input ci);
    begin
      // clear every register
      CLK = 0; A = 0; B = 0; CI = 0; RESET_B = 0;
      #10 RESET_B = 1;
      #10 A = a; B = b; CI = ci;

      // launch, then capture
      #10 CLK = 1;
      #10 CLK = 0;
      #10 CLK = 1;
      #10 CLK = 0;
      $display("vector %0d %b %h", number, CO, S);
    end
  endtask

  initial begin
{calls}
    $display("done");
    $finish;
  end
endmodule
"""


def testbench(block=BLOCK, vectors=VECTORS):
    calls = "\n".join(f"    apply({number}, 16'h{a:04X}, 16'h{b:04X}, 1'b{ci});" for number, a, b, ci in vectors)
    return TESTBENCH.format(block=block, calls=calls)


def parse_icarus(text, vectors=VECTORS):
    """{vector: (CO, S)} from the testbench's lines; every vector and the closing line must be there"""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "vector":
            try:
                number, co, s = int(words[1]), int(words[2], 2), int(words[3], 16)
            except ValueError:
                raise VectorError(f"Icarus printed an unknown value: {line.strip()}") from None
            found[number] = (co, s)
    missing = [str(number) for number, *_ in vectors if number not in found]
    if missing:
        raise VectorError(f"Icarus printed no result for vector {', '.join(missing)}")
    if "done" not in text.split():
        raise VectorError("the Icarus run stopped before its last vector")
    return found


def run_icarus(netlist, models, folder, kit_root):
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "table1_tb.v"
    bench.write_text(testbench())
    kit = [str(Path(kit_root) / model) for model in KIT_MODELS]
    for path in [Path(netlist), Path(models)] + [Path(model) for model in kit]:
        if not path.is_file():
            raise VectorError(f"{path}: not found")
    # take the path delays of the specify blocks; Icarus does not support their timing checks
    command = ["iverilog", "-g2012", "-gspecify", "-o", str(folder / "table1.vvp"), str(bench), str(netlist),
               str(models)] + kit
    log = folder / "icarus.log"
    with log.open("w") as handle:
        for step in (command, ["vvp", "-n", str(folder / "table1.vvp")]):
            try:
                result = subprocess.run(step, stdout=handle, stderr=subprocess.STDOUT, timeout=600)
            except FileNotFoundError:
                raise VectorError(f"{step[0]} is not on PATH") from None
            except subprocess.TimeoutExpired:
                raise VectorError(f"{step[0]} ran past 600 s") from None
            if result.returncode:
                raise VectorError(f"{log}: {step[0]} failed with exit status {result.returncode}")
    return parse_icarus(log.read_text(errors="replace"))


# extraction

MAGIC_SCRIPT = """\
# written by sprig vectors table1
gds readonly true
gds read {kit_gds}
{sprig_gds}
lef read {tech_lef}
def read {def_path} -labels
load {block}
select top cell
extract path {folder}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {folder} -o {spice}
quit -noprompt
"""


def run_magic(def_path, gds_paths, folder, kit_root, block=BLOCK):
    """Magic netlist of the routed block with wiring capacitance to ground and between nets"""
    kit_root = Path(kit_root)
    folder.mkdir(parents=True, exist_ok=True)
    for path in [Path(def_path), kit_root / KIT_GDS, kit_root / MAGICRC] + list(gds_paths):
        if not Path(path).is_file():
            raise VectorError(f"{path}: not found")
    spice = folder / f"{block}.magic.spice"
    if spice.exists():
        spice.unlink()
    script = MAGIC_SCRIPT.format(kit_gds=kit_root / KIT_GDS, tech_lef=kit_root / KIT_TECH_LEF,
                                 sprig_gds="\n".join(f"gds read {Path(path).resolve()}" for path in gds_paths),
                                 def_path=Path(def_path).resolve(), block=block, folder=folder.resolve(),
                                 spice=spice.resolve())
    (folder / "extract.tcl").write_text(script)
    command = ["magic", "-rcfile", str(kit_root / MAGICRC), "-dnull", "-noconsole", "extract.tcl"]
    with (folder / "magic.log").open("w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=1800)
        except FileNotFoundError:
            raise VectorError("magic is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise VectorError(f"{folder}: magic ran past 1800 s") from None
    if result.returncode or not spice.is_file():
        raise VectorError(f"{folder / 'magic.log'}: Magic wrote no netlist (exit status {result.returncode})")
    return spice


def node(name):
    """A Magic node name that ngspice and its control language read as one word"""
    name = name.replace("\\", "").replace("[", "_").replace("]", "").replace("#", "_h")
    return name.replace("/", ".")


def clean_netlist(text, block=BLOCK):
    """Magic's SPICE with plain node names, the extracted-device model flag, and no zero capacitors

    pre_layout=0 is set on every MOS, as signoff does for the cells, because the wiring capacitance is drawn.
    """
    lines, names = [], {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        head = words[0].lower()
        if head.startswith("c") and len(words) == 4:
            if farads(words[3]) == 0:
                continue
        if head.startswith("x") and len(words) > 5 and re.fullmatch(r"sg13_lv_[np]mos", words[5]):
            words.append("pre_layout=0")
        if head in (".subckt", ".ends") or head.startswith(("x", "c", "r")):
            for word in words[1:]:
                if names.setdefault(node(word), word) != word and "=" not in word:
                    raise VectorError(f"nodes {names[node(word)]} and {word} would both be called {node(word)}")
            words = [words[0]] + [node(word) if "=" not in word else word for word in words[1:]]
        lines.append(" ".join(words))
    if not any(re.match(rf"\.subckt {block}\b", line, re.I) for line in lines):
        raise VectorError(f"the extracted netlist holds no .subckt {block}")
    lines, dropped = drop_floating(lines, block)
    return "\n".join(lines) + "\n", dropped


def drop_floating(lines, block=BLOCK):
    """Remove the block's capacitors to nodes that reach no device, such as the metal of fill cells

    Such a node only floats between capacitors, which leaves ngspice's operating point singular.
    Returns the lines and (nodes, capacitors, femtofarads) removed.
    """
    start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt {block}\b", line, re.I))
    stop = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    connected = set(lines[start].split()[2:])
    for line in lines[start + 1:stop]:
        words = line.split()
        if words and not words[0].lower().startswith("c"):
            connected.update(word for word in words[1:] if "=" not in word)
    kept, nodes, count, total = [], set(), 0, 0.0
    for index, line in enumerate(lines):
        words = line.split()
        if start < index < stop and words and words[0].lower().startswith("c"):
            loose = [word for word in words[1:3] if word not in connected and word != "0"]
            if loose:
                nodes.update(loose)
                count += 1
                total += farads(words[3]) * 1e15
                continue
        kept.append(line)
    return kept, (len(nodes), count, round(total, 3))


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = re.fullmatch(r"(-?[0-9.]+(?:e-?\d+)?)([fpnum]?)f?", text.lower())
    if not match:
        raise VectorError(f"capacitor value {text!r} cannot be read")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def subckt_ports(text, block=BLOCK):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == block:
            return words[2:]
    raise VectorError(f"the extracted netlist holds no .subckt {block}")


def check_nodes(text, bits, block=BLOCK):
    """Every result net of the routed netlist must appear as a node of the extracted block"""
    body = text.split(f".subckt {block}", 1)[-1]
    nodes = set(body.split())
    missing = [bit.data for bit in bits if node(bit.data) not in nodes]
    missing += [bit.output for bit in bits if node(bit.output) not in nodes]
    if missing:
        raise VectorError(f"the extracted block has no net {', '.join(missing)}: DEF names did not survive")


# transistor level

def deck(vector, period_ns, netlist, ports, bits, resets, corner, kit_root, captures=True, nodeset=None,
         analysis="tran", options=OPTIONS, largest_step_ns=LARGEST_STEP_NS, block=BLOCK):
    """The deck of one vector; without captures it stops where the capture edge would come

    The analysis op writes the operating point at time 0 to op.raw, which is the same for every vector
    because every source starts at 0.
    """
    number, a, b, ci = vector
    capture = LAUNCH_NS + period_ns
    stop = capture + READ_NS if captures else capture
    lines = [
        f"table 1 vector {number} of {block}, clock period {period_ns:g} ns",
        f".lib {Path(kit_root) / deck_module.MODELS} {deck_module.SECTIONS[corner['process']]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".include {Path(netlist).resolve()}",
        f".option {options}",
    ]
    if nodeset:
        lines.append(f".include {Path(nodeset).resolve()}")
    lines += [
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
    ]

    # clear the registers, then set the inputs
    lines.append(f"vreset RESET_B 0 pwl(0 0 {RESET_NS:.4f}n 0 {RESET_NS + RAMP_NS:.4f}n {{vdd}})")
    values = {f"A[{bit}]": a >> bit & 1 for bit in range(WIDTH)}
    values |= {f"B[{bit}]": b >> bit & 1 for bit in range(WIDTH)}
    values["CI"] = ci
    for port, value in values.items():
        name = node(port)
        lines.append(f"vin_{name} {name} 0 pwl(0 0 {INPUTS_NS:.4f}n 0 {INPUTS_NS + RAMP_NS:.4f}n "
                     f"{'{vdd}' if value else 0})")

    # launch and capture
    fall = LAUNCH_NS + period_ns / 2
    edges = [(0, 0), (LAUNCH_NS, 0), (LAUNCH_NS + RAMP_NS, "{vdd}"), (fall, "{vdd}"), (fall + RAMP_NS, 0)]
    if captures:
        edges += [(capture, 0), (capture + RAMP_NS, "{vdd}")]
    lines.append("vclk CLK 0 pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in edges) + ")")

    # output loads as in the SDC
    for port in ports:
        if port.startswith("S_") or port == "CO":
            lines.append(f"cload_{port} {port} 0 {OUTPUT_LOAD_PF}p")
    lines.append(f"xblock {' '.join(ports)} {block}")

    columns = ["v(CLK)"] + [f"v(xblock.{node(bit.data)})" for bit in bits]
    columns += [f"v(xblock.{node(bit.output)})" for bit in bits]
    columns += [f"v(xblock.{node(net)})" for net in resets]
    if analysis == "op":
        lines += [".control", "op", "set filetype=ascii", "write op.raw", "rusage all", ".endc", ".end"]
    else:
        lines += [".control", "set wr_singlescale", "set wr_vecnames",
                  f"tran {STEP_NS}n {stop:.4f}n 0 {largest_step_ns}n",
                  f"wrdata waves.txt {' '.join(columns)}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


def nodesets(raw_path):
    """.nodeset lines for the circuit nodes of an ASCII op.raw, leaving out the devices' own nodes"""
    path = Path(raw_path)
    try:
        lines = path.read_text().splitlines()
        names = lines[lines.index("Variables:") + 1:lines.index("Values:")]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
        pairs = [(name.split()[1], float(value)) for name, value in zip(names, values, strict=True)]
    except OSError:
        raise VectorError(f"{path}: ngspice wrote no operating point") from None
    except (ValueError, IndexError):
        raise VectorError(f"{path}: the operating point cannot be read") from None
    found = [f".nodeset {name}={value:.6g}" for name, value in pairs
             if name.startswith("v(") and "#" not in name and name.lower() not in ("v(vdd)", "v(vss)")]
    if not found:
        raise VectorError(f"{path}: the operating point holds no node voltage")
    return "\n".join(found) + "\n"


def operating_point(netlist, ports, bits, resets, corner, kit_root, folder):
    """Operating point at time 0, written as the nodesets of every transient

    The nodesets bring each transient's operating point to a few Newton iterations, where it otherwise needs
    about 300, most of them in gmin stepping. ngspice releases them before its last solution.
    """
    folder = Path(folder)
    text, _ = deck(VECTORS[0], LONG_PERIOD_NS, netlist, ports, bits, resets, corner, kit_root, analysis="op",
                   options=f"noopiter {OPTIONS}")
    char_run.run_ngspice(folder, text, kit_root, limit_s=600)
    path = folder / "nodeset.sp"
    path.write_text(nodesets(folder / "op.raw"))
    return path


def last_crossing(times, value, level, start, stop):
    """Last time in [start, stop] at which value passes level either way, or None"""
    inside = (times >= start) & (times <= stop)
    t, v = times[inside], value[inside]
    above = v >= level
    edges = np.nonzero(above[:-1] != above[1:])[0]
    if not len(edges):
        return None
    k = edges[-1]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


@dataclass
class Transient:
    number: int
    period_ns: float
    delay_ps: float | None = None
    last_bit: str = ""
    bit_delays_ps: dict = field(default_factory=dict)
    result: tuple | None = None
    # of the whole session, which the vectors of one process share
    session_cpu_s: float = 0.0
    session_wall_s: float = 0.0
    ngspice: dict = field(default_factory=dict)
    failure: str = ""


# figures of ngspice's rusage report, kept with each run
RUSAGE = {"setup_s": ("Subckt and Param expansion time", "Netlist parsing time"),
          "operating_point_s": ("Total analysis time",), "transient_s": ("Transient analysis time",),
          "iterations": ("Total iterations",), "timepoints": ("Accepted timepoints",),
          "rejected": ("Rejected timepoints",)}


def ngspice_figures(text):
    """Times and counts from the rusage report; the operating point is the analysis time outside the transient"""
    found = {key.lower(): float(value) for key, value in re.findall(r"^([A-Z][\w ]+?) (?:\(seconds\) )?= ([0-9.e+-]+)",
                                                                     text, flags=re.M)}
    figures = {}
    for name, keys in RUSAGE.items():
        if all(key.lower() in found for key in keys):
            figures[name] = round(sum(found[key.lower()] for key in keys), 2)
    if "operating_point_s" in figures and "transient_s" in figures:
        figures["operating_point_s"] = round(figures["operating_point_s"] - figures["transient_s"], 2)
    return figures


def judge(data, bits, resets, columns, want, vdd, period_ns, number, captures=True):
    """Delay to the last changing result bit, each bit's delay, and the captured (CO, S)

    Every result net is 0 before the launch, since the registers are clear. A bit changes when its expected
    value is 1, and its delay runs from CLK at 50% on the launching edge to its last 50% crossing before the
    capture edge. A missing edge, a net away from its expected level at the capture edge, a register still in
    reset at the launch, or an undecided Q raises VectorError.
    """
    times = data["time"]
    wave = {column: data[column.lower()] for column in columns}
    capture = min((LAUNCH_NS + period_ns) * 1e-9, times[-1])
    launch = last_crossing(times, wave[columns[0]], vdd / 2, (LAUNCH_NS - RAMP_NS) * 1e-9,
                           (LAUNCH_NS + 2 * RAMP_NS) * 1e-9)
    if launch is None:
        raise VectorError(f"vector {number}: CLK has no launching edge")

    # registers out of reset
    for net, column in zip(resets, columns[1 + 2 * len(bits):]):
        level = float(np.interp(launch, times, wave[column]))
        if level < RELEASED * vdd:
            raise VectorError(f"vector {number}: RESET_B net {net} stands at {level:.3f} V at the launch")

    # delay of each bit that changes
    co, s = want
    values = [s >> index & 1 for index in range(WIDTH)] + [co]
    delays = {}
    for bit, value, column in zip(bits, values, columns[1:]):
        level = float(np.interp(capture, times, wave[column]))
        if abs(level - value * vdd) > 0.1 * vdd:
            raise VectorError(f"vector {number}: {bit.name} ({bit.data}) stands at {level:.3f} V at the capture "
                              f"edge, expected {value}")
        if value:
            at = last_crossing(times, wave[column], vdd / 2, launch, capture)
            if at is None:
                raise VectorError(f"vector {number}: {bit.name} ({bit.data}) has no edge after the launch")
            delays[bit.name] = round((at - launch) * 1e12, 2)
    if not delays:
        raise VectorError(f"vector {number}: no result bit changes, so no delay can be measured")
    last = max(delays, key=delays.get)
    if not captures:
        return delays[last], last, delays, None

    # captured result, read at the end of the run
    captured = []
    for bit, column in zip(bits, columns[1 + len(bits):]):
        level = float(wave[column][-1])
        if min(level, vdd - level) > 0.2 * vdd:
            raise VectorError(f"vector {number}: Q of {bit.name} stands at {level:.3f} V, neither 0 nor 1")
        captured.append(int(level > vdd / 2))
    result = (captured[WIDTH], sum(value << index for index, value in enumerate(captured[:WIDTH])))
    return delays[last], last, delays, result


def session_deck(group, period_ns, netlist, ports, bits, resets, corner, kit_root, captures=True, nodeset=None):
    """One deck for several vectors in turn, which alters the input sources between transients

    The vectors share one ngspice session, because reading the netlist and expanding the kit's device
    subcircuits costs 9 to 14 s of CPU time in each session.
    """
    text, columns = deck(group[0], period_ns, netlist, ports, bits, resets, corner, kit_root, captures, nodeset)
    head = text[:text.index(".control")]
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (number, a, b, ci) in enumerate(group):
        if index:
            values = {f"A[{bit}]": a >> bit & 1 for bit in range(WIDTH)}
            values |= {f"B[{bit}]": b >> bit & 1 for bit in range(WIDTH)}
            values["CI"] = ci
            for port, value in values.items():
                lines.append(f"alter @vin_{node(port).lower()}[pwl] = [ 0 0 {INPUTS_NS * 1e-9:.4e} 0 "
                             f"{(INPUTS_NS + RAMP_NS) * 1e-9:.4e} {corner['vdd'] * value:g} ]")
        lines += [tran, f"wrdata waves_{number}.txt {' '.join(columns)}", f"echo transient_done = {number}",
                  "rusage totiter", "destroy all"]
    lines += ["rusage all", ".endc", ".end"]
    return head + "\n".join(lines) + "\n", columns


def simulate(group, period_ns, netlist, ports, bits, resets, corner, kit_root, folder, captures=True,
             nodeset=None):
    """Several vectors in one folder, session and process; failures are returned in the Transients, not raised"""
    start, cpu_start = time.monotonic(), cpu_seconds()
    outcomes = [Transient(number, period_ns) for number, *_ in group]
    try:
        text, columns = session_deck(group, period_ns, netlist, ports, bits, resets, corner, kit_root, captures,
                                     nodeset)
        char_run.run_ngspice(Path(folder), text, kit_root, limit_s=3600)
        log = (Path(folder) / "run.log").read_text(errors="replace")
        figures = ngspice_figures(log)
        ended = [int(number) for number in re.findall(r"^transient_done = (\d+)", log, flags=re.M)]
        if ended != [number for number, *_ in group]:
            raise VectorError(f"{Path(folder) / 'run.log'}: {len(ended)} of {len(group)} transients ended")

        # iterations of each transient, from the running total after each
        totals = [int(value) for value in re.findall(r"^Total iterations = (\d+)", log, flags=re.M)][:len(group)]
        steps = [later - earlier for earlier, later in zip([0] + totals, totals)]
    except (VectorError, char_run.CharError) as error:
        for outcome in outcomes:
            outcome.failure = str(error)
        steps, figures = [0] * len(group), {}

    # judge each vector from its own waveforms
    for outcome, vector, step in zip(outcomes, group, steps):
        number, a, b, ci = vector
        outcome.ngspice = {"session": [other[0] for other in group], "iterations_of_vector": step} | figures
        if outcome.failure:
            continue
        try:
            data = waves.read(Path(folder) / f"waves_{number}.txt", columns)
            outcome.delay_ps, outcome.last_bit, outcome.bit_delays_ps, outcome.result = judge(
                data, bits, resets, columns, expected(a, b, ci), corner["vdd"], period_ns, number, captures)
        except (VectorError, waves.WaveError) as error:
            outcome.failure = str(error)
    cpu, wall = cpu_seconds() - cpu_start, time.monotonic() - start
    for outcome in outcomes:
        outcome.session_cpu_s, outcome.session_wall_s = round(cpu, 2), round(wall, 2)
    return outcomes


def period_ns(delays_ps, setup_ns):
    """Worst delay plus setup, rounded up to 0.1 ns"""
    if not delays_ps or any(delay is None for delay in delays_ps):
        raise VectorError("a vector has no delay, so no clock period can be set")
    worst = max(delays_ps) / 1000 + setup_ns
    return math.ceil(round(worst * 10, 6)) / 10


def setup_ns(liberty_path, cell=FLOP):
    """Largest setup value of any D pin of the cell"""
    from liberty.parser import parse_liberty

    path = Path(liberty_path)
    try:
        library = parse_liberty(path.read_text())
    except OSError:
        raise VectorError(f"{path}: Liberty not found") from None
    try:
        group = library.get_group("cell", cell)
    except Exception:
        raise VectorError(f"{path}: no cell {cell}") from None
    if group is None:
        raise VectorError(f"{path}: no cell {cell}")
    values = []
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        if not re.fullmatch(r"D\d+", name):
            continue
        for timing in pin.get_groups("timing"):
            if str(timing["timing_type"]).strip('"') != "setup_rising":
                continue
            for edge in ("rise_constraint", "fall_constraint"):
                for table in timing.get_groups(edge):
                    values += [float(value) for row in table.get_array("values") for value in row]
    if not values:
        raise VectorError(f"{path}: {cell} has no setup_rising table on a D pin")
    return max(values)


# OpenSTA

STA_SCRIPT = """# written by sprig vectors table1
define_corners typ slow
read_liberty -corner typ {kit_typ}
read_liberty -corner typ {sprig_typ}
read_liberty -corner slow {kit_slow}
read_liberty -corner slow {sprig_slow}
read_verilog {netlist}
link_design {block}
read_spef {spef}
read_sdc {sdc}
foreach {{name launch}} {{worst {{}} matched {{{launch}}}}} {{
  set paths [find_timing_paths {{*}}[subst $launch] -through [get_pins {through}] -rise_to [get_pins {endpoint}] \\
    -corner typ -path_delay max]
  if {{[llength $paths] != 1}} {{ puts "no $name path through {through} to {endpoint}"; exit 1 }}
  set points [get_property [lindex $paths 0] points]
  puts "sta_${{name}}_pins = [join [lmap point $points {{get_full_name [get_property $point pin]}}]]"
  puts "sta_${{name}}_ns = [get_property [lindex $points end] arrival]"
  report_checks {{*}}[subst $launch] -through [get_pins {through}] -rise_to [get_pins {endpoint}] -corner typ \\
    -path_delay max -format full_clock_expanded -fields {{slew cap input_pins}} -digits 4
}}
"""


def sta_figures(text):
    """{worst, matched: (ps, pins)} from the script's lines"""
    found = dict(re.findall(r"^(sta_\w+) = (.+)$", text, flags=re.M))
    figures = {}
    for name in ("worst", "matched"):
        if f"sta_{name}_ns" not in found or f"sta_{name}_pins" not in found:
            raise VectorError(f"OpenSTA printed no arrival time of the {name} path")
        try:
            figures[name] = (float(found[f"sta_{name}_ns"]) * 1000, found[f"sta_{name}_pins"].split())
        except ValueError:
            raise VectorError(f"OpenSTA's arrival {found[f'sta_{name}_ns']!r} is not a number") from None
    return figures


STA_ROW = "brief:check:sta_against_ngspice"


def sta_ratio(spice_ps, sta_ps):
    """ngspice over OpenSTA, and whether it misses the bound"""
    for name, value in (("ngspice", spice_ps), ("OpenSTA", sta_ps)):
        if not isinstance(value, (int, float)) or not value > 0:
            raise VectorError(f"{name} delay {value!r} is not a positive number")
    ratio = round(spice_ps / sta_ps, 3)
    return ratio, ratio > STA_MISS_RATIO


def listed(key, pending=ROOT / "signoff" / "pending"):
    """Whether signoff/pending holds a row for key"""
    try:
        lines = Path(pending).read_text().splitlines()
    except OSError:
        raise VectorError(f"{pending}: the pending list is missing") from None
    return any(line.split()[:1] == [key] for line in lines)


def run_sta(block_folder, liberty_folder, folder, kit_root, block=BLOCK, through="cmux4/X",
            endpoint="carry_reg/D1", launch=STA_PATH):
    """OpenSTA's arrivals at endpoint from the CLK port at typ, rising there: the worst path, and the path
    that the carry of STA_VECTOR takes"""
    block_folder, kit_root = Path(block_folder), Path(kit_root)
    files = {
        "kit_typ": kit_root / KIT_LIBERTY.format(corner=CORNERS["typ"]),
        "kit_slow": kit_root / KIT_LIBERTY.format(corner=CORNERS["slow"]),
        "sprig_typ": Path(liberty_folder) / SPRIG_LIBERTY.format(corner=CORNERS["typ"]),
        "sprig_slow": Path(liberty_folder) / SPRIG_LIBERTY.format(corner=CORNERS["slow"]),
        "netlist": block_folder / f"{block}.v",
        "spef": block_folder / f"{block}.spef",
        "sdc": block_folder / f"{block}.sdc",
    }
    for path in files.values():
        if not path.is_file():
            raise VectorError(f"{path}: not found")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "sta.tcl"
    script.write_text(STA_SCRIPT.format(block=block, through=through, endpoint=endpoint, launch=launch,
                                        **{key: path.resolve() for key, path in files.items()}))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                text=True, timeout=600)
    except FileNotFoundError:
        raise VectorError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise VectorError("OpenSTA ran past 600 s") from None
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise VectorError(f"{folder / 'sta.log'}: OpenSTA failed with exit status {result.returncode}")
    return sta_figures(result.stdout)


# the command

class Costs:
    """CPU seconds of this process and its waited-for children, by part"""

    def __init__(self):
        self.parts = {}

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        return own.ru_utime + own.ru_stime + cpu_seconds()

    def part(self, name):
        costs = self

        class Timer:
            def __enter__(self):
                self.start, self.wall = costs.now(), time.monotonic()

            def __exit__(self, kind, value, trace):
                cpu, wall = costs.now() - self.start, time.monotonic() - self.wall
                costs.parts[name] = {"cpu_s": round(cpu, 2), "wall_s": round(wall, 2),
                                     "core_minutes": round(cpu / 60, 3)}
                progress(f"{name}: {cpu / 60:.2f} core-minutes, {wall:.0f} s wall")

        return Timer()

    def total(self):
        return round(sum(part["cpu_s"] for part in self.parts.values()) / 60, 3)


def typical_corner():
    from sprig import template

    for corner in template.load()["corner"]:
        if corner["process"] == "tt":
            return corner
    raise VectorError("the template has no typical corner")


def transients(period, netlist, ports, bits, resets, corner, kit_root, folder, jobs, stage, captures=True,
               nodeset=None):
    """The six vectors at one clock period in jobs processes, each running its share of them in one session"""
    sessions = max(1, min(jobs, len(VECTORS)))
    groups = [VECTORS[index::sessions] for index in range(sessions)]
    with ProcessPoolExecutor(max_workers=sessions) as pool:
        futures = [pool.submit(simulate, group, period, netlist, ports, bits, resets, corner, kit_root,
                               folder / f"{stage}_vectors{''.join(str(number) for number, *_ in group)}",
                               captures, nodeset) for group in groups]
        outcomes = [outcome for future in futures for outcome in future.result()]
    outcomes.sort(key=lambda outcome: outcome.number)
    for outcome in outcomes:
        cost = (f"session of vectors {', '.join(map(str, outcome.ngspice['session']))}: "
                f"{outcome.session_cpu_s / 60:.2f} core-minutes")
        if outcome.failure:
            progress(f"{stage} run, vector {outcome.number}: FAILED, {outcome.failure}")
        else:
            captured = f"{result_text(*outcome.result)}, " if outcome.result else ""
            progress(f"{stage} run, vector {outcome.number}: {captured}last bit {outcome.last_bit} at "
                     f"{outcome.delay_ps:.1f} ps, {cost}")
    return outcomes


def table1(out="build", jobs=3, block=BLOCK):
    """Run every part, write build/vectors/table1.csv and summary.json, and return the list of failures"""
    from sprig import draw

    out = Path(out)
    block_folder = out / "block" / block
    folder = out / "vectors"
    folder.mkdir(parents=True, exist_ok=True)
    kit_root = draw.kit_root()
    corner = typical_corner()
    routed = block_folder / f"{block}.v"
    costs = Costs()
    failures = []
    summary = {"block": block, "corner": corner["name"], "vectors": {}}
    rows = {number: {"expected": result_text(*expected(a, b, ci))} for number, a, b, ci in VECTORS}

    # gate level
    with costs.part("Icarus"):
        progress(f"Icarus on {routed} with verilog/sprig.v and the kit's models")
        try:
            found = run_icarus(routed, ROOT / "verilog" / "sprig.v", folder / "icarus", kit_root)
        except VectorError as error:
            failures.append(f"Icarus: {error}")
            found = {}
        for number, a, b, ci in VECTORS:
            if number in found:
                rows[number]["icarus"] = result_text(*found[number])
                try:
                    check_result("Icarus", number, found[number], expected(a, b, ci))
                except VectorError as error:
                    failures.append(str(error))
            else:
                rows[number]["icarus"] = "none"

    # extraction
    netlist = folder / f"{block}.spice"
    ready = False
    with costs.part("Magic extraction"):
        progress(f"Magic extraction of {block_folder / (block + '.def')} over the kit's and sprig's GDS")
        try:
            bits, resets = result_bits(routed), reset_nets(routed)
            gds = sorted((out / "gds").glob("sp_*.gds"))
            if not gds:
                raise VectorError(f"{out / 'gds'}: no sprig cell GDS")
            raw = run_magic(block_folder / f"{block}.def", gds, folder / "magic", kit_root, block)
            text, dropped = clean_netlist(raw.read_text(errors="replace"), block)
            check_nodes(text, bits, block)
            netlist.write_text(f"* {block} from Magic, cleaned by sprig vectors table1\n" + text)
            ports = subckt_ports(text, block)
            summary["extraction"] = {"netlist": str(netlist), "floating_nodes_dropped": dropped[0],
                                     "floating_capacitors_dropped": dropped[1],
                                     "floating_capacitance_dropped_ff": dropped[2]}
            progress(f"netlist {netlist}: {dropped[1]} capacitors to {dropped[0]} floating nodes left out")
            ready = True
        except VectorError as error:
            failures.append(f"extraction: {error}")

    # operating point, shared by every transient
    nodeset = None
    if ready:
        with costs.part("ngspice, operating point"):
            progress("ngspice operating point at time 0, for the nodesets of every vector")
            try:
                nodeset = operating_point(netlist, ports, bits, resets, corner, kit_root, folder / "operating_point")
            except (VectorError, char_run.CharError) as error:
                failures.append(f"ngspice operating point: {error}")
                ready = False

    # first run at a long period, for the delays
    first = []
    if ready:
        with costs.part("ngspice, first run"):
            progress(f"ngspice first run, {LONG_PERIOD_NS:g} ns from the launch, {jobs} at once")
            first = transients(LONG_PERIOD_NS, netlist, ports, bits, resets, corner, kit_root, folder, jobs,
                               "first", captures=False, nodeset=nodeset)
    for outcome in first:
        rows[outcome.number]["delay_ps"] = outcome.delay_ps
        rows[outcome.number]["last_bit"] = outcome.last_bit
        summary["vectors"][str(outcome.number)] = {"first": outcome.__dict__}
        if outcome.failure:
            failures.append(f"ngspice first run, vector {outcome.number}: {outcome.failure}")

    # clock period from the worst delay and the setup
    period = None
    if first and not any(outcome.failure for outcome in first):
        try:
            setup = setup_ns(out / "lib" / SPRIG_LIBERTY.format(corner=corner["name"]))
            period = period_ns([outcome.delay_ps for outcome in first], setup)
            worst = max(first, key=lambda outcome: outcome.delay_ps)
            summary["period"] = {"worst_delay_ps": worst.delay_ps, "worst_vector": worst.number,
                                 "setup_ns": setup, "period_ns": period}
            progress(f"period {period:g} ns: worst delay {worst.delay_ps:.1f} ps (vector {worst.number}) "
                     f"plus setup {setup * 1000:.1f} ps, rounded up to 0.1 ns")
        except VectorError as error:
            failures.append(f"period: {error}")

    # second run at that period
    if period:
        with costs.part("ngspice, second run"):
            progress(f"ngspice second run at {period:g} ns")
            second = transients(period, netlist, ports, bits, resets, corner, kit_root, folder, jobs, "second",
                                nodeset=nodeset)
        for outcome in second:
            rows[outcome.number]["ngspice"] = result_text(*outcome.result) if outcome.result else "none"
            summary["vectors"][str(outcome.number)]["second"] = outcome.__dict__
            if outcome.failure:
                failures.append(f"ngspice second run, vector {outcome.number}: {outcome.failure}")
            else:
                try:
                    check_result("ngspice second run", outcome.number, outcome.result,
                                 expected(*VECTORS[outcome.number - 1][1:]))
                except VectorError as error:
                    failures.append(str(error))
    else:
        failures.append("ngspice second run: not run, since no clock period was set")

    # OpenSTA against ngspice on the last stage
    with costs.part("OpenSTA"):
        progress("OpenSTA, typ corner, CLK to carry_reg/D1 rising, through cmux4")
        try:
            paths = run_sta(block_folder, out / "lib", folder / "sta", kit_root, block)
            sta_ps, pins = paths["matched"]
            summary["sta"] = {"sta_ps": sta_ps, "pins": pins, "worst_ps": paths["worst"][0],
                              "worst_pins": paths["worst"][1]}
            timed = next((outcome for outcome in first if outcome.number == STA_VECTOR), None)
            spice_ps = timed.bit_delays_ps.get("CO") if timed and not timed.failure else None
            if spice_ps is None:
                failures.append(f"OpenSTA: no ngspice delay of CO in vector {STA_VECTOR} to compare with")
            else:
                ratio, miss = sta_ratio(spice_ps, sta_ps)
                summary["sta"] |= {"ngspice_ps": spice_ps, "vector": STA_VECTOR, "ratio": ratio, "miss": miss}
                progress(f"carry_out rising: ngspice {spice_ps:.1f} ps in vector {STA_VECTOR}, OpenSTA {sta_ps:.1f} "
                         f"ps from {pins[0]}, ratio {ratio:.3f}"
                         + (f", above {STA_MISS_RATIO}: a miss" if miss else ""))
                if miss and not listed(STA_ROW):
                    failures.append(f"OpenSTA: ngspice over OpenSTA is {ratio:.3f}, above {STA_MISS_RATIO}, and "
                                    f"signoff/pending has no row {STA_ROW}")

            # the same path against the rising carry_out of every vector, since vector 3 need not sensitise it
            others = {str(outcome.number): round(outcome.bit_delays_ps["CO"] / sta_ps, 3) for outcome in first
                      if not outcome.failure and "CO" in outcome.bit_delays_ps}
            summary["sta"]["ratio_by_vector"] = others
            if others:
                worst = max(others, key=others.get)
                progress(f"carry_out rising against the same path: largest ratio {others[worst]:.3f} in vector "
                         f"{worst}" + (f", above {STA_MISS_RATIO}" if others[worst] > STA_MISS_RATIO else ""))
        except VectorError as error:
            failures.append(f"OpenSTA: {error}")

    # table and summary
    summary["costs"] = costs.parts
    summary["core_minutes"] = costs.total()
    summary["budget_core_minutes"] = BUDGET_CORE_MINUTES
    summary["failures"] = failures
    write_table(folder / "table1.csv", rows)
    (folder / "summary.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    progress(f"{folder / 'table1.csv'} and {folder / 'summary.json'}, {summary['core_minutes']:.2f} core-minutes "
             f"against a share of {BUDGET_CORE_MINUTES}")
    return failures


def write_table(path, rows):
    lines = ["vector,A,B,CI,expected,icarus,ngspice,ngspice_delay_ps,last_bit"]
    for number, a, b, ci in VECTORS:
        row = rows[number]
        delay = row.get("delay_ps")
        lines.append(f"{number},{a:04X},{b:04X},{ci},{row['expected']},{row.get('icarus', 'none')},"
                     f"{row.get('ngspice', 'none')},{'' if delay is None else f'{delay:.1f}'},"
                     f"{row.get('last_bit', '')}")
    Path(path).write_text("\n".join(lines) + "\n")
