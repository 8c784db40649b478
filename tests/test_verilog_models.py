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


@pytest.mark.parametrize("name", sorted(pcells.CELLS))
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
