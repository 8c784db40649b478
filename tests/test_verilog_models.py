"""Committed Verilog models in Icarus Verilog, with their specify delays"""

import shutil
import subprocess

import pytest

from sprig import ROOT, pcells
from sprig.char.arcs import independent, legal
from sprig.logic import Expression, states

MODELS = ROOT / "verilog" / "sprig.v"


def bench(name, declaration):
    """A testbench that steps through every legal input state 2 ns apart and prints the outputs"""
    inputs = [pin for pin, kind in declaration.PINS.items() if kind == "INPUT"]
    outputs = [pin for pin, kind in declaration.PINS.items() if kind == "OUTPUT"]
    cases = [legal(state, declaration.PAIRS) for state in states(independent(inputs, declaration.PAIRS))]
    lines = ["`timescale 1ns/1ps", "module bench;",
             f"  reg {', '.join(inputs)};", f"  wire {', '.join(outputs)};",
             f"  {name} dut ({', '.join(f'.{pin}({pin})' for pin in inputs + outputs)});", "  initial begin"]
    for number, state in enumerate(cases):
        lines.append("    " + " ".join(f"{pin} = {state[pin]};" for pin in inputs) + " #2;")
        lines.append(f'    $display("state {number} {" ".join("%b" for _ in outputs)}", {", ".join(outputs)});')
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n", cases, outputs


COMBINATIONAL = sorted(name for name, cell in pcells.CELLS.items() if not getattr(cell, "SEQUENTIAL", None))
SEQUENTIAL = sorted(name for name, cell in pcells.CELLS.items() if getattr(cell, "SEQUENTIAL", None))


@pytest.mark.parametrize("name", COMBINATIONAL)
def test_model_follows_the_cell_function(tmp_path, name):
    assert MODELS.is_file(), f"{MODELS} is missing"
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    declaration = pcells.CELLS[name]
    text, cases, outputs = bench(name, declaration)
    (tmp_path / "bench.v").write_text(text)
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"),
                               str(MODELS)], capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    lines = [line.split() for line in run.stdout.splitlines() if line.startswith("state ")]
    assert len(lines) == len(cases), run.stdout
    for words, state in zip(lines, cases):
        expected = [str(Expression(declaration.FUNCTIONS[pin]).value(state)) for pin in outputs]
        assert words[2:] == expected, f"{name} in state {state}: {words[2:]} against {expected}"


def test_wrong_function_is_caught(tmp_path):
    declaration = pcells.CELLS["sp_tgmux2_1"]
    text, cases, outputs = bench("sp_tgmux2_1", declaration)
    broken = MODELS.read_text().replace("assign X = (~S & A0) | (S & A1);", "assign X = (~S & A1) | (S & A0);")
    assert broken != MODELS.read_text()
    (tmp_path / "models.v").write_text(broken)
    (tmp_path / "bench.v").write_text(text)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"),
                    str(tmp_path / "models.v")], check=True, timeout=60)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    printed = [line.split()[2:] for line in run.stdout.splitlines() if line.startswith("state ")]
    expected = [[str(Expression(declaration.FUNCTIONS["X"]).value(state))] for state in cases]
    assert printed != expected


# flip-flops: a clear, then each bit loaded with its own pattern at every rising CLK edge
PATTERNS = [0b0001, 0b1010, 0b0110, 0b1111, 0b0000, 0b1001]


def flop_bench(name, declaration):
    flop = declaration.SEQUENTIAL
    clock, clear = flop["clock"], flop["clear"]
    data = [bit[0] for bit in flop["bits"]]
    outputs = [pin for bit in flop["bits"] for pin in bit[1:]]
    lines = ["`timescale 1ns/1ps", "module bench;", f"  reg {', '.join(data + [clock, clear])};",
             f"  wire {', '.join(outputs)};",
             f"  {name} dut ({', '.join(f'.{pin}({pin})' for pin in data + [clock, clear] + outputs)});",
             "  initial begin",
             f"    {clock} = 0; {clear} = 0; " + " ".join(f"{pin} = 1;" for pin in data) + " #5;",
             f'    $display("cleared {" ".join("%b" for _ in outputs)}", {", ".join(outputs)});',
             f"    {clear} = 1; #5;"]
    for number, pattern in enumerate(PATTERNS):
        lines.append("    " + " ".join(f"{pin} = {(pattern >> bit) & 1};" for bit, pin in enumerate(data)) + " #5;")
        lines.append(f"    {clock} = 1; #5;")
        lines.append(f'    $display("loaded {number} {" ".join("%b" for _ in outputs)}", {", ".join(outputs)});')
        lines.append(f"    {clock} = 0; #5;")
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def run_flop_bench(tmp_path, name, models):
    declaration = pcells.CELLS[name]
    (tmp_path / "bench.v").write_text(flop_bench(name, declaration))
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"),
                               str(models)], capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    return [line.split() for line in run.stdout.splitlines() if line.startswith(("cleared", "loaded"))]


def expected_flop(declaration):
    bits = len(declaration.SEQUENTIAL["bits"])
    rows = [["cleared"] + ["0", "1"] * bits]
    for number, pattern in enumerate(PATTERNS):
        row = ["loaded", str(number)]
        for bit in range(bits):
            value = (pattern >> bit) & 1
            row += [str(value), str(1 - value)]
        rows.append(row)
    return rows


@pytest.mark.parametrize("name", SEQUENTIAL)
def test_flop_model_clears_and_loads_every_bit(tmp_path, name):
    assert MODELS.is_file(), f"{MODELS} is missing"
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    printed = run_flop_bench(tmp_path, name, MODELS)
    assert printed == expected_flop(pcells.CELLS[name])


def test_swapped_flop_bits_are_caught(tmp_path):
    text = MODELS.read_text()
    broken = text.replace("else IQ0 <= D0;", "else IQ0 <= D2;")
    assert broken != text
    (tmp_path / "models.v").write_text(broken)
    printed = run_flop_bench(tmp_path, "sp_dfrbp4_1", tmp_path / "models.v")
    assert printed != expected_flop(pcells.CELLS["sp_dfrbp4_1"])
