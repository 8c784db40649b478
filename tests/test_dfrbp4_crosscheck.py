"""sp_dfrbp4_1: setup, clock-to-Q and the clear of every bit against simulations of another form"""

import re
import subprocess

import pytest

from sprig import ROOT, draw
from sprig.char import deck
from test_crosscheck import typical
from test_xskew_crosscheck import KIT_LIB, KIT_SPICE, interpolate, parse

BUILD = ROOT / "build"
CELL = "sp_dfrbp4_1"
BITS = 4

# clock-to-Q: the bench's CLK ramp, 0 to 100% in 83 ps, as a 20 to 80% slew, and its load on every Q
RAMP_SLEW_NS = 0.083 * 0.6
Q_LOAD_PF = 0.010
# within 5% or 10 ps
DELAY_SHARE, DELAY_PS = 0.05, 10.0

# setup: D of each bit rises OFFSET before CLK, both edges at the sharpest constraint slew (18.6 ps from 20 to
# 80%), 1 fF on every output, the Liberty's criterion of a clock-to-Q pushed out by at most 10%
COARSE_PS, FINE_PS = 32, 4
COARSE_OFFSETS_PS = list(range(0, 321, COARSE_PS))
REFERENCE_PS = 1000
EDGE_NS = 0.0186 / 0.6
SETUP_PS = 8.0

# RESET_B has risen 350 ps before the reference bit's D, the earliest D edge. In a sweep of every offset each Q
# settled within 0.5 ns of CLK, so its end level is read 1 ns after CLK.
RELEASE_NS = 0.2
CLOCK_NS = 1.6
END_NS = 1.0


def close(measured, expected, share, least):
    """Within share of the expected value or least ps, whichever is larger"""
    return abs(measured - expected) <= max(least, share * abs(expected))


def run(folder, cells, body):
    corner = typical()
    kit = draw.kit_root()
    lines = body.splitlines()
    header = [f".lib {kit / deck.MODELS} {deck.SECTIONS[corner['process']]}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}", ".include cells.spice"]
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    (folder / "run.sp").write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")
    (folder / ".spiceinit").write_text(deck.spiceinit(kit))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=900, env=deck.environment())
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M)}, \
        result.stdout


def extracted():
    path = BUILD / "extracted" / f"{CELL}.spice"
    assert path.is_file(), f"{path} is missing: run make views first"
    return path.read_text()


# clock-to-Q
def clkq_bench(folder):
    text = (draw.kit_root() / KIT_SPICE).read_text()
    buffer = re.search(r"^\.subckt sg13g2_buf_1 .*?^\.ends", text, flags=re.M | re.S).group(0)
    figures, log = run(folder, [buffer, extracted()], (ROOT / "benches" / f"clkq_{CELL}.sp").read_text())
    keys = [f"clkq_{edge}_ps_{bit}" for edge in ("rise", "fall") for bit in range(BITS)]
    missing = [key for key in keys if key not in figures]
    assert not missing, f"the bench printed no {', '.join(missing)}:\n{log[-2000:]}"
    return figures


def clkq_estimate(library, kit):
    """CLK to Q0 delays from the Liberty at the bench's CLK slew and Q load: (rise, fall) in ps"""
    cell = library.get_group("cell", CELL)
    buffer = kit.get_group("cell", "sg13g2_buf_1")
    driver = next(t for t in buffer.get_group("pin", "X").get_groups("timing"))
    clock_load = float(cell.get_group("pin", "CLK")["capacitance"])
    slew = interpolate(driver.get_group("rise_transition"), RAMP_SLEW_NS, clock_load)
    timing = next(t for t in cell.get_group("pin", "Q0").get_groups("timing")
                  if str(t["related_pin"]).strip('"') == "CLK")
    return tuple(1000 * interpolate(timing.get_group(key), slew, Q_LOAD_PF) for key in ("cell_rise", "cell_fall"))


@pytest.fixture(scope="module")
def libraries():
    corner = typical()["name"]
    return parse(BUILD / "lib" / f"sprig_{corner}.lib"), parse(draw.kit_root() / KIT_LIB.format(corner=corner))


def test_clock_to_q_against_the_bench(tmp_path, libraries):
    rise, fall = clkq_estimate(*libraries)
    figures = clkq_bench(tmp_path)
    measured = figures["clkq_rise_ps_0"], figures["clkq_fall_ps_0"]
    print(f"Liberty {rise:.1f} and {fall:.1f} ps, bench {measured[0]:.1f} and {measured[1]:.1f} ps")
    assert not close(measured[0], fall, DELAY_SHARE, DELAY_PS) or not close(measured[1], rise, DELAY_SHARE,
                                                                               DELAY_PS), \
        "rise and fall are too close here to tell a swap"
    assert close(measured[0], rise, DELAY_SHARE, DELAY_PS)
    assert close(measured[1], fall, DELAY_SHARE, DELAY_PS)


# setup by a coarse sweep of offsets and a fine one inside its bracket, one transient each
def sweep_deck(offsets, vdd):
    """Instances enough for one bit per offset, all clocked at once; the last bit has ample setup"""
    bits = offsets + [REFERENCE_PS]
    instances = (len(bits) + BITS - 1) // BITS
    clock = CLOCK_NS
    lines = [f"Setup sweep of {CELL}",
             f"vclk clk 0 pwl(0 0 {clock}n 0 {clock + EDGE_NS:.4f}n {{vdd}})",
             f"vreset reset_b 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.05:.2f}n {{vdd}})",
             "vsupply vdd 0 {vdd}"]
    for index, offset in enumerate(bits):
        start = clock - offset / 1000
        lines.append(f"vd{index} d{index} 0 pwl(0 0 {start:.4f}n 0 {start + EDGE_NS:.4f}n {{vdd}})")
    for instance in range(instances):
        nets = [f"d{min(instance * BITS + bit, len(bits) - 1)}" for bit in range(BITS)]
        outputs = [f"q{instance * BITS + bit}" for bit in range(BITS)]
        inverted = [f"qn{instance * BITS + bit}" for bit in range(BITS)]
        lines.append(f"x{instance} {' '.join(nets)} clk reset_b {' '.join(outputs + inverted)} vdd 0 {CELL}")
        lines += [f"c{net} {net} 0 1f" for net in outputs + inverted]
    half = vdd / 2
    lines += [".control", f"tran 1p {clock + END_NS + 0.1}n 0 5p",
              f"meas tran tclk when v(clk)={half} rise=1 td={clock - 0.1}n"]
    for index in range(len(bits)):
        lines.append(f"let tq{index} = 1")
        lines.append(f"meas tran tq{index} when v(q{index})={half} rise=1 td={clock - 0.1}n")
        lines.append(f"meas tran end{index} find v(q{index}) at={clock + END_NS}n")
        lines.append(f"let delay{index} = (tq{index} - tclk) * 1e12")
        lines.append(f"echo delay_ps_{index} = $&delay{index}")
        lines.append(f"echo end_v_{index} = $&end{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", bits


def least_setup(offsets, delays, ends, reference, vdd, push_out=0.10):
    """Smallest offset from which every larger offset stores 1 within the pushed-out delay"""
    assert len(offsets) == len(delays) == len(ends), "one delay and one final level for each offset"
    passing = [end > 0.9 * vdd and delay <= (1 + push_out) * reference for delay, end in zip(delays, ends)]
    ordered = sorted(zip(offsets, passing))
    assert ordered[-1][1], f"even {ordered[-1][0]} ps of setup fails"
    least = ordered[-1][0]
    for offset, passed in reversed(ordered):
        if not passed:
            break
        least = offset
    assert least > ordered[0][0], f"{ordered[0][0]} ps of setup still passes; the sweep starts too late"
    return least


@pytest.mark.parametrize("order", [1, -1])
def test_least_setup_in_both_orders(order):
    offsets, delays, ends = [0, 4, 8, 12, 16], [900, 500, 330, 310, 300], [1.2] * 5
    picked = least_setup(offsets[::order], delays[::order], ends[::order], 300, 1.2)
    assert picked == 8


def test_least_setup_just_past_the_push_out():
    assert least_setup([0, 4, 8], [500, 330, 300], [1.2] * 3, 300, 1.2) == 4
    assert least_setup([0, 4, 8], [500, 330.1, 300], [1.2] * 3, 300, 1.2) == 8


def test_least_setup_needs_a_failing_start_and_a_passing_end():
    with pytest.raises(AssertionError, match="still passes"):
        least_setup([0, 4], [300, 300], [1.2, 1.2], 300, 1.2)
    with pytest.raises(AssertionError, match="fails"):
        least_setup([0, 4], [900, 900], [1.2, 0.0], 300, 1.2)
    with pytest.raises(AssertionError, match="one delay"):
        least_setup([0, 4], [900], [1.2, 1.2], 300, 1.2)


def bracket(offsets, least, step):
    """Offsets in steps of step from the swept offset below least up to least"""
    ordered = sorted(offsets)
    assert len(set(ordered)) == len(ordered), "every offset is swept once"
    assert least in ordered, f"{least} ps is not a swept offset"
    position = ordered.index(least)
    assert position > 0, f"{least} ps is the first offset, so no failing offset lies below it"
    below = ordered[position - 1]
    assert (least - below) % step == 0, f"{step} ps steps do not divide {below} to {least} ps"
    return list(range(below, least + step, step))


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_in_both_orders(order):
    assert bracket([0, 32, 64, 96][::order], 64, 4) == [32, 36, 40, 44, 48, 52, 56, 60, 64]


def test_bracket_just_past_each_limit():
    assert bracket([0, 32, 64], 32, 4) == [0, 4, 8, 12, 16, 20, 24, 28, 32]
    assert bracket([0, 32, 224, 248], 248, 4) == [224, 228, 232, 236, 240, 244, 248]


def test_bracket_of_a_missing_or_garbled_sweep_fails():
    with pytest.raises(AssertionError, match="first offset"):
        bracket([0, 32, 64], 0, 4)
    with pytest.raises(AssertionError, match="not a swept offset"):
        bracket([0, 32, 64], 48, 4)
    with pytest.raises(AssertionError, match="do not divide"):
        bracket([0, 30, 64], 64, 4)
    with pytest.raises(AssertionError, match="swept once"):
        bracket([0, 32, 32, 64], 64, 4)


def sweep(folder, offsets, vdd):
    """Least passing offset of one transient"""
    folder.mkdir()
    text, bits = sweep_deck(offsets, vdd)
    figures, log = run(folder, [extracted()], text)
    keys = [f"{kind}_{index}" for index in range(len(bits)) for kind in ("delay_ps", "end_v")]
    missing = [key for key in keys if key not in figures]
    assert not missing, f"the sweep printed no {', '.join(missing[:4])}:\n{log[-2000:]}"
    reference = figures[f"delay_ps_{len(bits) - 1}"]
    assert reference < END_NS * 1000 / 2, f"a clock-to-Q of {reference:.1f} ps leaves Q too little time to settle"
    delays = [figures[f"delay_ps_{index}"] for index in range(len(offsets))]
    ends = [figures[f"end_v_{index}"] for index in range(len(offsets))]
    least = least_setup(offsets, delays, ends, reference, vdd)
    print(f"    {len(offsets)} offsets from {min(offsets)} to {max(offsets)} ps: least {least} ps, "
          f"reference {reference:.1f} ps", flush=True)
    return least


def test_setup_against_a_sweep(tmp_path, libraries):
    library, _ = libraries
    timing = next(t for t in library.get_group("cell", CELL).get_group("pin", "D0").get_groups("timing")
                  if str(t["timing_type"]) == "setup_rising")
    rise = 1000 * timing.get_group("rise_constraint").get_array("values")[0][0]
    fall = 1000 * timing.get_group("fall_constraint").get_array("values")[0][0]
    vdd = typical()["vdd"]

    # reach past twice the Liberty's setup, so that a setup that long would be found
    assert COARSE_OFFSETS_PS[-1] > 2 * rise + SETUP_PS, "the sweep ends before twice the Liberty's setup"

    # bracket the setup in coarse steps, then sweep the bracket in fine ones
    coarse = sweep(tmp_path / "coarse", COARSE_OFFSETS_PS, vdd)
    fine = bracket(COARSE_OFFSETS_PS, coarse, FINE_PS)
    swept = sweep(tmp_path / "fine", fine, vdd)
    print(f"setup of D0 rising: Liberty {rise:.1f} ps, sweep {swept} ps in {FINE_PS} ps steps from {fine[0]} to "
          f"{fine[-1]} ps after {COARSE_PS} ps steps from 0 to {COARSE_OFFSETS_PS[-1]} ps; D0 falling {fall:.1f} ps")
    assert not close(swept, 2 * rise, 0, SETUP_PS), "the sweep cannot tell a setup twice as long"
    assert close(swept, rise, 0, SETUP_PS)


# clear of every bit at once, which the datasheet gives beside the Liberty's half-cell clear
CLEAR_SLEW_INDEX, CLEAR_LOAD_INDEX = 1, 1


def clear_deck(slew_ns, load_pf, vdd):
    """Store 1 in every bit, then pull RESET_B down with a straight ramp of the table's slew"""
    ramp = slew_ns / 0.6
    lines = [f"Clear of every bit of {CELL}",
             "vclk clk 0 pwl(0 0 1n 0 1.03n {vdd})",
             "vreset reset_b 0 pwl(0 0 0.3n 0 0.33n {vdd} 4n {vdd} " + f"{4 + ramp:.4f}n 0)",
             "vd d 0 {vdd}",
             "vsupply vdd 0 {vdd}",
             f"x0 d d d d clk reset_b q0 q1 q2 q3 qn0 qn1 qn2 qn3 vdd 0 {CELL}"]
    lines += [f"c{net} {net} 0 {load_pf}p" for net in ("q0", "q1", "q2", "q3", "qn0", "qn1", "qn2", "qn3")]
    lines += [".option method=gear reltol=1e-4",
              ".control", "tran 1p 7n 0 5p",
              f"meas tran treset when v(reset_b)={vdd / 2} fall=1 td=3.9n",
              f"meas tran tq when v(q0)={vdd / 2} fall=1 td=3.9n",
              f"meas tran tqn when v(qn0)={vdd / 2} rise=1 td=3.9n",
              "let q_fall = (tq - treset) * 1e12", "let qn_rise = (tqn - treset) * 1e12",
              "echo q_fall_ps = $&q_fall", "echo qn_rise_ps = $&qn_rise", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_clear_of_every_bit_against_one_run(tmp_path):
    import json

    path = BUILD / "char" / CELL / typical()["name"] / "result.json"
    assert path.is_file(), f"{path} is missing: run make views first"
    result = json.loads(path.read_text())
    every = result["clear_every_bit"]
    slew = result["slews_ns"][CLEAR_SLEW_INDEX]
    load = result["loads_pf"][CLEAR_LOAD_INDEX]
    table_q = 1000 * every["q_fall"][CLEAR_SLEW_INDEX][CLEAR_LOAD_INDEX]
    table_qn = 1000 * every["qn_rise"][CLEAR_SLEW_INDEX][CLEAR_LOAD_INDEX]
    figures, log = run(tmp_path, [extracted()], clear_deck(slew, load, typical()["vdd"]))
    for key in ("q_fall_ps", "qn_rise_ps"):
        assert key in figures, f"the run printed no {key}:\n{log[-2000:]}"
    print(f"every bit clearing at {slew} ns and {load} pF: Q0 falls {table_q:.1f} ps in the result and "
          f"{figures['q_fall_ps']:.1f} ps in one run, Q_N0 rises {table_qn:.1f} and {figures['qn_rise_ps']:.1f} ps")
    assert not close(figures["q_fall_ps"], table_qn, 0.05, 2.0), "Q and Q_N are too close here to tell a swap"
    assert close(figures["q_fall_ps"], table_q, 0.05, 2.0)
    assert close(figures["qn_rise_ps"], table_qn, 0.05, 2.0)
