"""Swing benches against stand-in cells"""

import os
import re
import subprocess

import pytest

from sprig import ROOT

VDD = 1.2


def _standin(cell, ports, outputs, inputs):
    """A cell whose outputs take a fixed level in each input state, from behavioural sources"""
    lines = [f".subckt {cell} {' '.join(ports)}"]
    state = " + ".join(f"{2 ** bit}*(v({pin}) > {VDD / 2})" for bit, pin in enumerate(inputs))
    for pin, levels in outputs.items():
        expression = f"{levels[-1]}"
        for index in reversed(range(len(levels) - 1)):
            expression = f"(({state}) == {index} ? {levels[index]} : {expression})"
        lines.append(f"b{pin} {pin} 0 v = {expression}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _run(tmp_path, bench, standin):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck.insert(1, f".param vdd={VDD}")
    deck.insert(2, ".include standin.sp")
    (tmp_path / "standin.sp").write_text(standin)
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=environment)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    return result, {key: float(value) for key, value in figures.items()}


MUX = ("sp_tgmux2_1", ["a0", "a1", "s", "x", "vdd", "vss"], ["a0", "a1", "s"])


def _mux_levels(lows, highs):
    """Levels of X in states 0 to 7: lows go to states 0, 2, 4, 5 and highs to 1, 3, 6, 7"""
    levels = [0.0] * 8
    for state, value in zip((0, 2, 4, 5), lows):
        levels[state] = value
    for state, value in zip((1, 3, 6, 7), highs):
        levels[state] = value
    return levels


@pytest.mark.parametrize("lows, highs", [
    ([0.012, 0.024, 0.036, 0.060], [1.20, 1.14, 1.18, 1.16]),
    ([0.060, 0.036, 0.024, 0.012], [1.16, 1.18, 1.14, 1.20]),
])
def test_mux_bench_takes_the_worst_state(tmp_path, lows, highs):
    cell, ports, inputs = MUX
    result, figures = _run(tmp_path, "swing_sp_tgmux2_1", _standin(cell, ports, {"x": _mux_levels(lows, highs)}, inputs))
    print(figures)
    assert figures["x_low_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["x_high_pct"] == pytest.approx(95.0, abs=0.01)


def test_mux_bench_reports_a_level_just_past_ten_percent(tmp_path):
    cell, ports, inputs = MUX
    levels = _mux_levels([0.0, 0.0, 0.121, 0.0], [1.2, 1.2, 1.079, 1.2])
    result, figures = _run(tmp_path, "swing_sp_tgmux2_1", _standin(cell, ports, {"x": levels}, inputs))
    assert figures["x_low_pct"] == pytest.approx(10.083, abs=0.01)
    assert figures["x_high_pct"] == pytest.approx(89.917, abs=0.01)


def test_mux_bench_fails_without_the_cell(tmp_path):
    result, figures = _run(tmp_path, "swing_sp_tgmux2_1", "* no cell here\n")
    assert "x_low_pct" not in figures


@pytest.mark.parametrize("order", [1, -1])
def test_xnx_bench_takes_the_worst_state(tmp_path, order):
    x = [0.03, 1.17, 1.11, 0.09]
    xn = [1.14, 0.06, 0.012, 1.19]
    if order < 0:
        x = [0.09, 1.11, 1.17, 0.03]
        xn = [1.19, 0.012, 0.06, 1.14]
    standin = _standin("sp_xnx2_1", ["a", "b", "x", "xn", "vdd", "vss"], {"x": x, "xn": xn}, ["a", "b"])
    result, figures = _run(tmp_path, "swing_sp_xnx2_1", standin)
    print(figures)
    assert figures["x_low_pct"] == pytest.approx(7.5, abs=0.01)
    assert figures["x_high_pct"] == pytest.approx(92.5, abs=0.01)
    assert figures["xn_low_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["xn_high_pct"] == pytest.approx(95.0, abs=0.01)


def test_xnx_bench_fails_with_a_garbled_cell(tmp_path):
    standin = ".subckt sp_xnx2_1 a b x\n.ends\n"
    result, figures = _run(tmp_path, "swing_sp_xnx2_1", standin)
    assert "x_low_pct" not in figures
