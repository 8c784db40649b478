"""Clock-to-Q spread bench against a stand-in flip-flop with known delays"""

import pytest

from test_benches import VDD, _run

PORTS = "d0 d1 d2 d3 clk reset_b q0 q1 q2 q3 qn0 qn1 qn2 qn3 vdd vss"
# the bench's CLK edges at half the supply: ramps of 83 ps from 2 ns and 6 ns
RISE_NS, FALL_NS = 2.0415, 6.0415


def edge(at_ns):
    return f"(0.5 + 0.5 * tanh((time - {at_ns:.6f}n) / 5p))"


def standin(rises, falls, ports=PORTS):
    """sp_dfrbp4_1 whose Qn rises rises[n] ps after the first CLK edge and falls falls[n] ps after the second"""
    lines = [f".subckt sp_dfrbp4_1 {ports}"]
    for bit, (rise, fall) in enumerate(zip(rises, falls)):
        level = f"{VDD} * ({edge(RISE_NS + rise / 1000)} - {edge(FALL_NS + fall / 1000)})"
        lines += [f"bq{bit} q{bit} 0 v = {level}", f"bqn{bit} qn{bit} 0 v = {VDD} - v(q{bit})"]
    lines += [".ends", ".subckt sg13g2_buf_1 x a vdd vss",
              f"bx x 0 v = {VDD} * (0.5 + 0.5 * tanh((v(a) - {VDD / 2}) / 0.05))", ".ends"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rises", [[300, 310, 305, 300], [300, 305, 310, 300]])
def test_spread_in_both_orders(tmp_path, rises):
    result, figures = _run(tmp_path, "clkq_sp_dfrbp4_1", standin(rises, [320] * 4))
    print(figures)
    assert figures["clkq_rise_ps_1"] == pytest.approx(rises[1], abs=1)
    assert figures["spread_ps"] == pytest.approx(10, abs=0.5)


def test_falling_edge_spread_counts(tmp_path):
    result, figures = _run(tmp_path, "clkq_sp_dfrbp4_1", standin([300] * 4, [320, 320, 332, 320]))
    assert figures["spread_ps"] == pytest.approx(12, abs=0.5)


def test_spread_just_past_the_limit(tmp_path):
    result, figures = _run(tmp_path, "clkq_sp_dfrbp4_1", standin([300, 305.2, 300, 300], [320] * 4))
    assert figures["spread_ps"] == pytest.approx(5.2, abs=0.1)
    assert figures["spread_ps"] > 5


def test_output_that_never_switches_fails(tmp_path):
    text = standin([300] * 4, [320] * 4).replace("bq2 q2 0 v = ", "bq2 q2 0 v = 0 * ")
    result, figures = _run(tmp_path, "clkq_sp_dfrbp4_1", text)
    assert "spread_ps" not in figures
    assert "2 crossings missing" in result.stdout


def test_crossing_later_than_its_slot_fails(tmp_path):
    result, figures = _run(tmp_path, "clkq_sp_dfrbp4_1", standin([300, 300, 2100, 300], [320] * 4))
    assert "spread_ps" not in figures
    assert "crossings missing" in result.stdout


def test_missing_cell_fails(tmp_path):
    text = standin([300] * 4, [320] * 4).replace(".subckt sp_dfrbp4_1", ".subckt sp_other_1")
    result, figures = _run(tmp_path, "clkq_sp_dfrbp4_1", text)
    assert "spread_ps" not in figures


def test_garbled_cell_fails(tmp_path):
    result, figures = _run(tmp_path, "clkq_sp_dfrbp4_1", standin([300] * 4, [320] * 4, ports=PORTS.replace(" vss", "")))
    assert "spread_ps" not in figures
