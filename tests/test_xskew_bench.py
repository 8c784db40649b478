"""X to XN skew bench against stand-in cells with known delays"""

from math import log

import pytest

from test_benches import VDD, _run

# smooth step of a node around half the supply, 0 to 1
STEP = "(0.5 + 0.5 * tanh((v({node}) - {half}) / 0.05))"


def standins(x_delays, xn_delays, ports="a b x xn vdd vss"):
    """sp_xnx2_1 whose X and XN follow A and B after their own delays in ps, a buffer, and an inert sp_dca_1"""
    half = VDD / 2
    lines = [f".subckt sp_xnx2_1 {ports}"]
    for name, (delay_a, delay_b) in (("x", x_delays), ("xn", xn_delays)):
        for pin, delay in (("a", delay_a), ("b", delay_b)):
            # a 1 kohm and C pole passes half of a step after RC ln 2
            lines += [f"r{name}{pin} {pin} {name}{pin}d 1k", f"c{name}{pin} {name}{pin}d 0 {delay / log(2):.4f}f"]
        step_a = STEP.format(node=f"{name}ad", half=half)
        step_b = STEP.format(node=f"{name}bd", half=half)
        odd = f"abs({step_a} - {step_b})"
        level = odd if name == "x" else f"(1 - {odd})"
        lines.append(f"b{name} {name} 0 v = {VDD} * {level}")
    lines += [".ends", ".subckt sg13g2_buf_1 x a vdd vss", f"bx x 0 v = {VDD} * {STEP.format(node='a', half=half)}",
              ".ends", ".subckt sp_dca_1 a x xn ci1 ci2 s1 co1 s2 co2 vdd vss", "c1 x 0 1f", "c2 xn 0 1f", ".ends"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("x_delays, xn_delays", [((10, 10), (40, 20)), ((10, 10), (20, 40))])
def test_worst_edge_in_both_orders(tmp_path, x_delays, xn_delays):
    result, figures = _run(tmp_path, "xskew_sp_xnx2_1", standins(x_delays, xn_delays))
    print(figures)
    assert figures["skew_ps"] == pytest.approx(30, abs=1)


def test_skew_just_past_the_limit(tmp_path):
    result, figures = _run(tmp_path, "xskew_sp_xnx2_1", standins((10, 10), (60.5, 10)))
    assert figures["skew_ps"] == pytest.approx(50.5, abs=1)
    assert figures["skew_ps"] > 50


def test_glitch_of_unequal_input_delays(tmp_path):
    for name in ("quiet", "glitching"):
        (tmp_path / name).mkdir()
    _, quiet = _run(tmp_path / "quiet", "xskew_sp_xnx2_1", standins((10, 10), (10, 10)))
    assert quiet["glitch_pct"] < 1
    _, glitching = _run(tmp_path / "glitching", "xskew_sp_xnx2_1", standins((10, 10), (10, 60)))
    assert glitching["glitch_pct"] > 90


def test_missing_cell_fails(tmp_path):
    text = standins((10, 10), (10, 10)).replace(".subckt sp_xnx2_1", ".subckt sp_other_1")
    result, figures = _run(tmp_path, "xskew_sp_xnx2_1", text)
    assert "skew_ps" not in figures


def test_garbled_cell_fails(tmp_path):
    result, figures = _run(tmp_path, "xskew_sp_xnx2_1", standins((10, 10), (10, 10), ports="a b x vdd vss"))
    assert "skew_ps" not in figures


def test_output_that_never_switches_fails(tmp_path):
    # X of the cell held low; the buffer's source further down keeps its own line
    text = standins((10, 10), (10, 10))
    head, tail = text.split("\nbx x 0 v = ", 1)
    stuck = head + "\nbx x 0 v = 0\n" + tail.split("\n", 1)[1]
    result, figures = _run(tmp_path, "xskew_sp_xnx2_1", stuck)
    assert "skew_ps" not in figures
    assert "2 crossings missing" not in result.stdout
    assert "8 crossings missing" in result.stdout


def test_crossing_later_than_its_slot_fails(tmp_path):
    result, figures = _run(tmp_path, "xskew_sp_xnx2_1", standins((10, 10), (2100, 10)))
    assert "skew_ps" not in figures
    assert "crossings missing" in result.stdout
