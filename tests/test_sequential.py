"""Flip-flop characteriser: searches, pass criterion, worst picks, table sequence, Liberty and model"""

import copy
import math
import shutil
import subprocess

import numpy as np
import pytest

from sprig.char import bisect, flop, flop_constraints, flop_tables, liberty, sequential, waves
from sprig.char.run import CharError
from sprig.char import run as run_module
from sprig.pcells.dfrbp4 import Dfrbp4
from sprig.views import verilog

VDD = 1.2
FLOP = flop.Flop.of(Dfrbp4.NAME, Dfrbp4.PINS, Dfrbp4.SEQUENTIAL)
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


# searches

def threshold(boundary):
    """A check that passes at boundary and above, with no measure"""
    return lambda wanted: {(index, value): value >= boundary for index, value in wanted}


def push_out(boundary, scale=0.03):
    """A check whose measure grows tenfold for every ln(10)/scale ps below the value where it reaches 10%"""
    def simulate(wanted):
        found = {}
        for index, value in wanted:
            measure = bisect.THRESHOLD * math.exp(scale * (boundary - value) * 1e3)
            found[(index, value)] = (measure <= bisect.THRESHOLD, measure)
        return found
    return simulate


@pytest.mark.parametrize("gap_ps, done", [(2.0, True), (2.01, False)])
def test_search_converges_at_two_ps(gap_ps, done):
    search = bisect.Search("setup", 0.0, 1.0, passing=0.1 + gap_ps * 1e-3, failing=0.1,
                           history=[(0.1, False, None), (0.1 + gap_ps * 1e-3, True, None)])
    assert search.done == done
    if done:
        assert search.result() == pytest.approx(0.102)
    else:
        assert search.trials() == [pytest.approx(0.1 + gap_ps * 0.5e-3)]
        with pytest.raises(bisect.BisectError, match="undecided"):
            search.result()


@pytest.mark.parametrize("boundary", [0.1234, -0.3071, 0.0])
def test_bisection_without_measures_lands_within_two_ps_on_the_pass_side(boundary):
    searches = [bisect.Search("setup", -0.5, 0.5)]
    result = bisect.run(searches, threshold(boundary))[0]
    assert boundary <= result <= boundary + bisect.RESOLUTION_NS + 1e-12


@pytest.mark.parametrize("boundary, low, high", [(0.1234, 0.09, 0.15), (0.1234, 0.13, 0.19),
                                                 (0.1234, 0.03, 0.09), (-0.0567, -0.2, 0.1)])
def test_aimed_search_proves_both_sides_in_few_steps(boundary, low, high):
    search = bisect.Search("setup", low, high)
    result = bisect.run([search], push_out(boundary))[0]
    assert boundary <= result <= boundary + bisect.RESOLUTION_NS + 1e-12
    assert search.failing == pytest.approx(result - bisect.RESOLUTION_NS)
    assert search.steps <= 3
    print(f"boundary {boundary} from [{low}, {high}]: {search.steps} steps, {len(search.history)} trials")


def test_aim_follows_the_logarithm_of_the_measure():
    search = bisect.Search("setup", 0.0, 0.2, history=[(0.10, False, 0.2), (0.12, True, 0.05)])
    assert search.aim() == (pytest.approx(0.11), True)


@pytest.mark.parametrize("measure", [0.05, 0.2])
def test_a_single_measure_aims_with_the_time_constant(measure):
    search = bisect.Search("setup", 0.0, 0.2, tau=0.02, history=[(0.12, measure < 0.1, measure)])
    assert search.aim() == (pytest.approx(0.12 + 0.02 * math.log(measure / 0.1)), False)
    assert bisect.Search("setup", 0.0, 0.2, history=[(0.12, True, measure)]).aim() == (None, False)


def test_the_time_constant_saves_steps_from_a_single_measure():
    """The low end fails outright and the high end fails late, as a setup bracket that sits too low does"""
    def simulate(wanted):
        found = {}
        for index, value in wanted:
            measure = bisect.THRESHOLD * math.exp((0.1412 - value) / 0.015)
            found[(index, value)] = (measure <= bisect.THRESHOLD, measure if measure < 1 else None)
        return found

    plain, timed = bisect.Search("setup", 0.046, 0.109), bisect.Search("setup", 0.046, 0.109, tau=0.025)
    bisect.run([plain], simulate)
    bisect.run([timed], simulate)
    assert 0.1412 <= timed.result() <= 0.1412 + bisect.RESOLUTION_NS + 1e-12
    assert timed.steps < plain.steps
    print(f"{plain.steps} steps without the time constant, {timed.steps} with it")


@pytest.mark.parametrize("history", [
    [(0.10, False, 0.05), (0.12, True, 0.2)],
    [(0.10, False, None), (0.12, True, 0.05)],
    [(0.10, False, 0.001), (0.12, True, 0.0005)],
])
def test_no_aim_from_a_rising_slope_a_missing_measure_or_noise(history):
    assert bisect.Search("setup", 0.0, 0.2, history=history).aim() == (None, False)


@pytest.mark.parametrize("order", [0, 1])
def test_aim_takes_the_two_measures_nearest_the_threshold_in_either_order(order):
    points = [(0.05, False, 0.9), (0.10, False, 0.2), (0.12, True, 0.05), (0.2, True, 0.003)]
    history = points if order == 0 else points[::-1]
    assert bisect.Search("setup", 0.0, 0.2, history=history).aim() == (pytest.approx(0.11), True)


def test_two_missed_aims_hand_the_search_to_the_midpoint():
    search = bisect.Search("setup", 0.0, 0.2, passing=0.2, failing=0.0, misses=2,
                           history=[(0.0, False, 0.5), (0.2, True, 0.01)])
    assert search.trials() == [pytest.approx(0.1)]


@pytest.mark.parametrize("tau", [0.0, 0.03])
def test_a_measure_that_jumps_from_nothing_to_a_full_swing_still_converges(tau):
    """A removal glitch is absent or whole, so its aims mislead; halving must still end the search"""
    def simulate(wanted):
        return {(index, value): (value >= -0.0731, 0.0 if value >= -0.0731 else 1.0) for index, value in wanted}

    search = bisect.Search("removal", -0.30, -0.08, tau=tau)
    result = bisect.run([search], simulate)[0]
    assert -0.0731 <= result <= -0.0731 + bisect.RESOLUTION_NS + 1e-12
    assert search.misses <= 2


def test_an_aim_that_missed_is_not_tried_again():
    search = bisect.Search("setup", 0.0, 0.2, tau=0.03, history=[(0.0, False, None), (0.2, True, 0.05)])
    aimed = search.trials()
    assert aimed == [pytest.approx(0.2 + 0.03 * math.log(0.5))]
    search.record({aimed[0]: (False, None)})
    assert search.misses == 1
    assert search.trials() == [pytest.approx((aimed[0] + 0.2) / 2)]


def test_two_misses_leave_the_search_to_halving():
    search = bisect.Search("setup", 0.0, 0.2, tau=0.03, misses=2,
                           history=[(0.0, False, None), (0.15, False, 0.3), (0.2, True, 0.05)])
    assert search.aim()[0] is not None
    assert search.trials() == [pytest.approx(0.175)]


def test_wrong_bracket_ends_move_the_bracket():
    search = bisect.Search("setup", 0.2, 0.3)
    bisect.run([search], threshold(-0.15))
    assert search.shifts == 2
    assert -0.15 <= search.result() <= -0.148


def test_a_search_that_never_fails_is_an_error():
    with pytest.raises(bisect.BisectError, match="never fails"):
        bisect.run([bisect.Search("setup", 0.0, 0.1)], threshold(-100.0))


def test_a_search_that_never_passes_is_an_error():
    with pytest.raises(bisect.BisectError, match="never passes"):
        bisect.run([bisect.Search("setup", 0.0, 0.1)], threshold(100.0))


def test_a_fail_above_a_pass_sends_the_search_above_it():
    search = bisect.Search("setup", 0.0, 0.1, history=[(0.02, False, None), (0.05, True, None)])
    search.record({0.06: False})
    assert (search.failing, search.passing) == (0.06, None)
    assert search.trials()[0] > 0.06


def test_a_pass_below_a_fail_is_set_aside():
    search = bisect.Search("setup", 0.0, 0.1, history=[(0.02, False, None), (0.05, True, None)])
    search.record({0.01: True})
    assert (search.failing, search.passing) == (0.02, 0.05)


def test_a_missing_outcome_is_an_error():
    with pytest.raises(bisect.BisectError, match="no outcome"):
        bisect.run([bisect.Search("setup", 0.0, 0.1)], lambda wanted: {})


def test_the_same_checks_give_the_same_values_twice():
    def trace():
        calls = []
        simulate = push_out(0.0813)

        def recorded(wanted):
            calls.append(list(wanted))
            return simulate(wanted)

        searches = [bisect.Search(f"s{n}", 0.03 * n, 0.03 * n + 0.06) for n in range(4)]
        return bisect.run(searches, recorded), calls

    assert trace() == trace()


# pass criterion

def edge(at_ns, rising, length_ns=0.02, stop_ns=2.0):
    time = np.linspace(0, stop_ns * 1e-9, 20001)
    value = np.clip((time - at_ns * 1e-9) / (length_ns * 1e-9) + 0.5, 0, 1) * VDD
    return time, value if rising else VDD - value


def moving(reference=0.25):
    return flop_constraints.Check("Q0", True, True, 0.0, reference, -0.1)


@pytest.mark.parametrize("delay_ns, passed", [(0.2749, True), (0.2751, False)])
def test_push_out_just_inside_and_just_past_ten_percent(delay_ns, passed):
    time, response = edge(0.5 + delay_ns, True)
    verdict, measure = flop_constraints.judge(moving(), time, response, 0.5e-9, 2e-9, VDD)
    assert verdict == passed
    assert measure == pytest.approx(delay_ns / 0.25 - 1, abs=1e-3)


def test_output_that_never_moves_fails_without_a_measure():
    time = np.linspace(0, 2e-9, 2001)
    assert flop_constraints.judge(moving(), time, np.zeros_like(time), 0.5e-9, 2e-9, VDD) == (False, None)


def test_output_that_returns_to_its_old_rail_fails_without_a_measure():
    time, response = edge(0.7, True)
    response = np.where(time > 1.2e-9, 0.0, response)
    assert flop_constraints.judge(moving(), time, response, 0.5e-9, 2e-9, VDD) == (False, None)


def test_output_off_its_rail_before_the_edge_is_an_error():
    time, response = edge(0.3, True)
    with pytest.raises(CharError, match="before the tested edge"):
        flop_constraints.judge(moving(), time, response, 0.5e-9, 2e-9, VDD)


@pytest.mark.parametrize("glitch, passed", [(0.099, True), (0.101, False)])
def test_removal_glitch_just_inside_and_just_past_ten_percent(glitch, passed):
    time = np.linspace(0, 2e-9, 2001)
    response = np.where((time > 0.8e-9) & (time < 0.9e-9), glitch * VDD, 0.0)
    check = flop_constraints.Check("Q0", False, False, 0.0, 0.0, -0.1)
    assert flop_constraints.judge(check, time, response, 0.5e-9, 2e-9, VDD) == (passed, pytest.approx(glitch))


# worst picks

@pytest.mark.parametrize("delays, chosen", [((0.20, 0.25, 0.22), "b"), ((0.25, 0.20, 0.22), "a"),
                                            ((0.20, 0.22, 0.25), "c")])
def test_slowest_sample_in_every_order(delays, chosen):
    samples = [{"delay": delay, "label": label} for delay, label in zip(delays, "abc")]
    assert run_module.slowest(samples)["label"] == chosen


def test_no_sample_is_an_error():
    with pytest.raises(CharError):
        run_module.slowest([])


@pytest.mark.parametrize("values", [(0.11, 0.13), (0.13, 0.11)])
def test_greatest_pulse_in_both_orders(values):
    assert flop.greatest(list(values), "pulse") == 0.13


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [None, 0.1]])
def test_greatest_of_nothing_or_garbage_is_an_error(values):
    with pytest.raises(CharError):
        flop.greatest(values, "pulse")


def constraints_stub():
    stub = flop_constraints.Constraints.__new__(flop_constraints.Constraints)
    stub.flop = FLOP
    return stub


@pytest.mark.parametrize("failing", ["Q0", "Q3"])
def test_slowest_bit_decides_a_shared_check(failing):
    outcomes = {q: (q != failing, 0.2 if q == failing else 0.05) for _, q, _ in FLOP.bits}
    target = flop_constraints.Target("recovery (0,0)", ("recovery", 0, 0), 0, 0.0, 1.0)
    assert constraints_stub().verdict(target, outcomes) == (False, 0.2)
    own = flop_constraints.Target("setup_rise (0,0) bit 1", ("setup_hold", 0, 0), 1, 0.0, 1.0)
    assert constraints_stub().verdict(own, outcomes) == (True, 0.05)


@pytest.mark.parametrize("outcomes, expected", [([(True, 0.02), (True, 0.07)], (True, 0.07)),
                                                ([(True, 0.07), (True, 0.02)], (True, 0.07)),
                                                ([(True, 0.02), (False, None)], (False, None))])
def test_a_shared_check_takes_the_worst_measure(outcomes, expected):
    assert flop_constraints.combine(outcomes) == expected


def test_a_bit_left_unjudged_is_an_error():
    target = flop_constraints.Target("removal (0,0)", ("removal", 0, 0), 0, 0.0, 1.0)
    with pytest.raises(CharError, match="not judged"):
        constraints_stub().verdict(target, {"Q0": (True, 0.0)})


def test_missing_searched_value_is_an_error():
    stub = constraints_stub()
    stub.slews = [0.0186]
    stub.targets = [flop_constraints.Target("recovery (0,0)", ("recovery", 0, 0), 0, 0.0, 1.0)]
    with pytest.raises(CharError, match="no value for recovery"):
        stub.tables({})


# constraint segments

REFERENCE = {q: (0.3, 0.3) for _, q, _ in FLOP.bits}


def test_removal_drives_only_its_active_bit_and_recovery_every_bit():
    removal = flop_constraints.recovery_plan(FLOP, "removal", -0.1, 0.1, 0.1, REFERENCE, active=2)
    assert [removal.inputs[pin][0] for pin in FLOP.data] == [0, 0, 1, 0]
    assert not any(check.moves for check in removal.checks)
    recovery = flop_constraints.recovery_plan(FLOP, "recovery", 0.1, 0.1, 0.1, REFERENCE, active=2)
    assert [recovery.inputs[pin][0] for pin in FLOP.data] == [1, 1, 1, 1]
    assert all(check.moves and check.high for check in recovery.checks)


def test_an_idle_bit_holds_still_and_is_not_judged():
    tests = [("setup_rise", 0.1), None, ("hold_rise", -0.05), None]
    plan = flop_constraints.setup_hold_plan(FLOP, tests, 0.1, 0.1, REFERENCE)
    assert plan.inputs["D1"] == (0, []) and plan.inputs["D3"] == (0, [])
    assert [check.output for check in plan.checks] == ["Q0", "Q2"]


def segments():
    tests = [("setup_rise", 0.1), ("setup_fall", 0.1), ("hold_rise", -0.05), ("hold_fall", 0.02)]
    pulse_reference = {q: {"rise": 0.3, "clear_low": 0.1, "clear_high": 0.1} for _, q, _ in FLOP.bits}
    return [flop_constraints.setup_hold_plan(FLOP, tests, 0.1, 0.8, REFERENCE),
            flop_constraints.recovery_plan(FLOP, "recovery", 0.2, 0.1, 0.8, REFERENCE),
            flop_constraints.recovery_plan(FLOP, "removal", -0.2, 0.8, 0.1, REFERENCE, active=1)] + [
        flop_constraints.pulse_plan(FLOP, kind, 0.3, 0.8, 0.1, pulse_reference)
        for kind in ("clock_high", "clock_low", "clear_low", "clear_high")]


def test_segments_follow_each_other_with_every_edge_in_order():
    plans = segments()
    inputs, zeros, stop = flop_constraints.concatenate(FLOP, plans)
    for pin, (initial, edges) in inputs.items():
        flop.pwl(initial, edges)
        starts = [centre - length / 2 for centre, _, length in edges]
        assert starts == sorted(starts), pin
    assert zeros[0] + plans[0].lead > 0
    for plan, at, later, later_at in zip(plans, zeros, plans[1:], zeros[1:]):
        assert at + plan.end + flop_constraints.GAP_NS == pytest.approx(later_at + later.lead)
    assert zeros[-1] + plans[-1].end < stop
    assert [level for level, _ in inputs.values()] == [0, 0, 0, 0, 0, 0]


def test_a_segment_that_ends_with_the_clock_high_is_an_error():
    plan = segments()[0]
    plan.inputs["CLK"] = (0, plan.inputs["CLK"][1][:-1])
    with pytest.raises(CharError, match="clock high"):
        flop_constraints.concatenate(FLOP, [plan])


def test_setup_and_hold_share_one_segment_for_each_copy():
    stub = constraints_stub()
    stub.targets = [flop_constraints.Target(f"k{b}", ("setup_hold", 0, 0), b, 0.0, 1.0) for b in range(4)]
    stub.targets.append(flop_constraints.Target("recovery (0,0)", ("recovery", 0, 0), 0, 0.0, 1.0))
    found = stub.segments_of([(0, 0.1), (0, 0.2), (2, 0.3), (4, 0.5), (4, 0.6)])
    assert [(group[0], values) for group, values, _ in found] == [
        ("setup_hold", [0.1, None, 0.3, None]), ("setup_hold", [0.2, None, None, None]),
        ("recovery", [0.5]), ("recovery", [0.6])]


# stimulus and runs

def test_narrow_pulse_keeps_its_width_at_half_swing():
    points = flop.pwl(0, [(1.0, 1, 0.4), (1.1, 0, 0.4)])
    times = np.linspace(0, 2, 200001)
    values = np.interp(times, *zip(*points))
    high = times[values >= 0.5]
    assert high[0] == pytest.approx(1.0, abs=1e-4)
    assert high[-1] == pytest.approx(1.1, abs=1e-4)
    assert max(values) == pytest.approx(0.625)


def test_edges_out_of_order_are_an_error():
    with pytest.raises(CharError):
        flop.pwl(0, [(1.0, 1, 0.1), (0.5, 1, 0.1)])


def test_missing_waveforms_of_a_run_fail(tmp_path, monkeypatch):
    from sprig import draw

    monkeypatch.setattr(flop, "run_ngspice", lambda *args, **kwargs: None)
    sim = flop.Simulator(FLOP, "cells/sp_dfrbp4_1.spice", {"name": "typ", "process": "tt", "vdd": VDD, "temp": 25},
                         draw.kit_root(), tmp_path)
    bench = flop_tables.leakage_bench(FLOP, "s0", flop_tables.LEAKAGE_STATES[0], 0.001)
    with pytest.raises(waves.WaveError, match="no waveforms"):
        sim.run("leakage", [bench], 10.0, 1.0)


@pytest.mark.parametrize("reason, retried", [("Timestep too small", True), ("gmin stepping failed", False)])
def test_a_deck_that_stops_on_its_time_step_runs_again_with_gear(tmp_path, monkeypatch, reason, retried):
    from sprig import draw

    options = []

    def fake_run(folder, text, kit_root, stem="run"):
        options.append(next(line for line in text.splitlines() if line.startswith(".option")))
        if "method=trap" in options[-1]:
            raise CharError(f"{stem}.log: ngspice failed ({reason})")

    monkeypatch.setattr(flop, "run_ngspice", fake_run)
    monkeypatch.setattr(flop.waves, "read", lambda path, columns: {"time": np.array([0.0, 1.0])})
    sim = flop.Simulator(FLOP, "cells/sp_dfrbp4_1.spice", {"name": "typ", "process": "tt", "vdd": VDD, "temp": 25},
                         draw.kit_root(), tmp_path)
    bench = flop_tables.leakage_bench(FLOP, "s0", flop_tables.LEAKAGE_STATES[0], 0.001)
    if retried:
        sim.run("leakage", [bench], 10.0, 1.0)
        assert [line.split()[1] for line in options] == ["method=trap", "method=gear"]
        assert sim.fallbacks == ["leakage"]
    else:
        with pytest.raises(CharError, match="gmin"):
            sim.run("leakage", [bench], 10.0, 1.0)
        assert len(options) == 1


def test_table_sequence_moves_q_where_expected():
    events, stop = flop_tables.timeline(FLOP, 0.1, 0.3)
    moving_events = [(event.label, event.moves) for event in events if event.moves]
    assert moving_events == [("rise_a", [0, 1, 2, 3]), ("fall", [0, 1, 2, 3]), ("rise_b", [0, 1, 2, 3]),
                             ("clear_all", [0, 1, 2, 3]),
                             ("set_0", [0, 1]), ("clear_high_0", [0, 1]), ("rise_c_0", [0, 1]),
                             ("clear_low_0", [0, 1]),
                             ("set_1", [2, 3]), ("clear_high_1", [2, 3]), ("rise_c_1", [2, 3]),
                             ("clear_low_1", [2, 3])]
    assert all(later.start >= earlier.until for earlier, later in zip(events, events[1:]))
    assert stop == events[-1].until


@pytest.mark.parametrize("full", [True, False])
def test_table_sequence_keeps_d_where_each_clear_needs_it(full):
    """Replay the sequence on a logic model of the cell: each group clears from Q high, the others low"""
    data, stored, clock, clear = [1] * 4, [0] * 4, 0, 0
    steps = flop_tables.sequence(FLOP, full)
    assert len(steps) == (35 if full else 29)
    for label, pin, level, bits, moves in steps:
        before = list(stored)
        if pin == "data":
            for bit in bits:
                data[bit] = level
        elif pin == "clock":
            if level and not clock and clear:
                stored = list(data)
            clock = level
        else:
            clear = level
            if not level:
                stored = [0] * 4
        changed = [bit for bit in range(4) if stored[bit] != before[bit]]
        assert changed == moves, label
        if label.startswith("clear_") and label != "clear_all":
            group = FLOP.groups()[int(label[-1])]
            assert [before[bit] for bit in range(4)] == [int(bit in group) for bit in range(4)], label


def probe(bits):
    """A cell of the given number of flip-flops"""
    pins = {"CLK": "INPUT", "RESET_B": "INPUT"}
    for bit in range(bits):
        pins.update({f"D{bit}": "INPUT", f"Q{bit}": "OUTPUT", f"Q_N{bit}": "OUTPUT"})
    return flop.Flop.of("probe", pins, {"clock": "CLK", "clear": "RESET_B",
                                        "bits": [(f"D{b}", f"Q{b}", f"Q_N{b}") for b in range(bits)]})


@pytest.mark.parametrize("bits, groups", [(4, [[0, 1], [2, 3]]), (2, [[0], [1]]), (1, [[0]])])
def test_clear_groups_take_half_the_bits(bits, groups):
    cell = probe(bits)
    assert cell.groups() == groups


@pytest.mark.parametrize("bits, plans", [(4, [[0, 1, 2, 3], [4, 5, 6, 6]]), (1, [[j] for j in range(7)])])
def test_every_load_is_carried_in_every_slew(bits, plans):
    cell = probe(bits)
    assert flop_tables.layout(cell, LOADS) == plans
    for slew in range(7):
        carried = {load for plan in plans for load in flop_tables.loads_at(plan, slew)}
        assert carried == set(range(7))


def fake_run(slew_index, bit_loads, delays):
    """A measured instance whose Q0 to Q3 rise at rise_a with the given delays, in ps"""
    events, _ = flop_tables.timeline(FLOP, 0.1, 0.3)
    run = flop_tables.Run(slew_index, events, bit_loads)
    run.energy = {event.label: 1e-14 for event in events}
    for bit, (_, q, qn) in enumerate(FLOP.bits):
        for label in [e.label for e in events if e.moves]:
            for pin in (q, qn):
                run.edges[(pin, label)] = {"delay": 1e-10, "slew": 5e-11}
        run.edges[(q, "rise_a")] = {"delay": delays[bit] * 1e-12, "slew": 6e-11}
    return run


@pytest.mark.parametrize("delays, slower", [((300, 310, 320, 330), 3), ((300, 340, 320, 330), 1)])
def test_a_load_carried_twice_keeps_its_slower_sample(delays, slower):
    runs = [fake_run(0, [4, 6, 5, 6], delays)]
    samples = flop_tables.samples_at(FLOP, runs, 0, 6, "{q}", lambda b: [("rise_a", True)], LOADS, VDD)
    assert sorted(sample["bit"] for sample in samples) == [1, 3]
    assert run_module.slowest(samples)["bit"] == slower


def test_a_grid_point_that_no_bit_carried_is_an_error():
    runs = [fake_run(0, [0, 1, 2, 3], (300, 300, 300, 300))]
    with pytest.raises(CharError, match="no sample"):
        flop_tables.samples_at(FLOP, runs, 0, 5, "{q}", lambda b: [("rise_a", True)], LOADS, VDD)


def test_clear_notes_name_the_bits_that_move_and_those_held_low():
    assert flop_tables.clear_state(FLOP, 1) == "timed with Q0 and Q1 clearing and Q2, Q3 already low"
    assert flop_tables.clear_state(FLOP, 3) == "timed with Q2 and Q3 clearing and Q0, Q1 already low"


def test_references_take_the_table_entry_or_the_line_between_two():
    table = [[0.1 * (i + 1)] + [9.0] * 6 for i in range(7)]
    arcs = [{"output": q, "type": kind, "cell_rise": table, "cell_fall": table}
            for _, q, _ in FLOP.bits for kind in ("rising_edge", "clear")]
    slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    found = flop_tables.references(FLOP, arcs, slews, [0.0186, 0.51636])
    assert found["rise"][0] == [pytest.approx(0.1)] * 4
    share = (0.51636 - 0.3294) / (0.6408 - 0.3294)
    assert found["fall"][1][2] == pytest.approx(0.4 + 0.1 * share)
    with pytest.raises(CharError, match="outside"):
        flop_tables.references(FLOP, arcs, slews, [3.0])


@pytest.mark.parametrize("ours, theirs, fine", [(0.236, 0.2475, True), (0.236, 0.2490, False),
                                                (0.0100, 0.0119, True), (0.0100, 0.0121, False)])
def test_crosscheck_bound(ours, theirs, fine):
    if fine:
        sequential.crosscheck("clock to Q", ours, theirs)
    else:
        with pytest.raises(CharError, match="apart"):
            sequential.crosscheck("clock to Q", ours, theirs)


# Liberty and model

def synthetic_result():
    slews, loads = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], LOADS
    checks = [0.0186, 0.51636, 1.263, 2.5074]
    delay = [[0.2 + 0.1 * i + 3 * load for load in loads] for i in range(7)]
    grid = [[0.05 * i - 0.02 * j for j in range(4)] for i in range(4)]
    arcs = []
    for bit, (_, q, qn) in enumerate(FLOP.bits):
        for pin in (q, qn):
            arcs.append({"related": "CLK", "output": pin, "type": "rising_edge", "sense": "non_unate",
                         **{key: delay for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                                   "rise_power", "fall_power")}})
        note = flop_tables.clear_state(FLOP, bit)
        arcs.append({"related": "RESET_B", "output": q, "type": "clear", "sense": "positive_unate", "note": note,
                     "cell_fall": delay, "fall_transition": delay, "fall_power": delay})
        arcs.append({"related": "RESET_B", "output": qn, "type": "preset", "sense": "negative_unate", "note": note,
                     "cell_rise": delay, "rise_transition": delay, "rise_power": delay})
    constraints = []
    for data, _, _ in FLOP.bits:
        constraints += [{"pin": data, "related": "CLK", "type": "setup_rising", "rise_constraint": grid,
                         "fall_constraint": grid},
                        {"pin": data, "related": "CLK", "type": "hold_rising", "rise_constraint": grid,
                         "fall_constraint": grid}]
    constraints += [{"pin": "RESET_B", "related": "CLK", "type": "recovery_rising", "rise_constraint": grid},
                    {"pin": "RESET_B", "related": "CLK", "type": "removal_rising", "rise_constraint": grid},
                    {"pin": "CLK", "related": "CLK", "type": "min_pulse_width", "rise_constraint": [0.1] * 4,
                     "fall_constraint": [0.12] * 4},
                    {"pin": "RESET_B", "related": "RESET_B", "type": "min_pulse_width",
                     "fall_constraint": [0.09] * 4}]
    inputs = [pin for pin, kind in Dfrbp4.PINS.items() if kind == "INPUT"]
    return {"cell": Dfrbp4.NAME, "corner": {"name": "typ_1p20V_25C", "vdd": 1.2, "temp": 25},
            "sequential": True, "slews_ns": slews, "loads_pf": loads, "constraint_slews_ns": checks,
            "criterion": sequential.CRITERION, "arcs": arcs, "constraints": constraints,
            "pin_power": [{"pin": "CLK", "rise_power": [0.01] * 7, "fall_power": [0.02] * 7}],
            "capacitance_pf": {pin: {"rise": 0.002, "fall": 0.002} for pin in inputs},
            "leakage_pw": [{"when": {"CLK": 0, "RESET_B": 0}, "value": 1500.0}]}


def write_library(result, tmp_path):
    group = liberty.sequential_group(result, 267.3, Dfrbp4.PINS, Dfrbp4.SEQUENTIAL)
    text = liberty.library("sprig_typ_1p20V_25C", result["corner"], result["slews_ns"], result["loads_pf"], [group],
                           "a test", liberty.sequential_templates(result["slews_ns"], result["constraint_slews_ns"]))
    path = tmp_path / "flop.lib"
    path.write_text(text)
    return path


def test_liberty_of_a_flop_reads_back(tmp_path):
    from liberty.parser import parse_liberty

    path = write_library(synthetic_result(), tmp_path)
    cell = parse_liberty(path.read_text()).get_group("cell", Dfrbp4.NAME)
    flops = cell.get_groups("ff")
    assert len(flops) == 4
    assert {str(group["next_state"]).strip('"') for group in flops} == {"D0", "D1", "D2", "D3"}
    q2 = cell.get_group("pin", "Q2")
    assert str(q2["function"]).strip('"') == "IQ2"
    kinds = sorted(str(timing["timing_type"]) for timing in q2.get_groups("timing"))
    assert kinds == ["clear", "rising_edge"]
    d1 = cell.get_group("pin", "D1")
    setup = next(t for t in d1.get_groups("timing") if str(t["timing_type"]) == "setup_rising")
    assert setup.get_group("rise_constraint").get_array("values")[2][1] == pytest.approx(0.08)


def test_liberty_says_which_bits_move_with_each_clear(tmp_path):
    text = write_library(synthetic_result(), tmp_path).read_text()
    assert text.count("timed with Q0 and Q1 clearing and Q2, Q3 already low */") == 4
    assert "/* RESET_B to Q_N2 timed with Q2 and Q3 clearing" in text
    assert text.count("timed with Q2 and Q3 clearing and Q0, Q1 already low */") == 4


@pytest.mark.parametrize("damage, message", [
    (lambda result: result.update(arcs=[arc for arc in result["arcs"] if arc["output"] != "Q_N3"]),
     "no timing arc to Q_N3"),
    (lambda result: result["constraints"][0]["rise_constraint"].pop(), "not a 4 by 4 table"),
    (lambda result: result["constraints"][1]["fall_constraint"].__setitem__(0, [float("nan")] * 4), "not finite"),
    (lambda result: result.pop("constraints"), "no constraints"),
])
def test_damaged_flop_result_fails(damage, message):
    result = copy.deepcopy(synthetic_result())
    damage(result)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.sequential_group(result, 267.3, Dfrbp4.PINS, Dfrbp4.SEQUENTIAL)


def test_model_takes_its_checks_from_the_nearest_constraint_slew(tmp_path):
    paths, checks, (slew, load, check_slew) = verilog.sequential_from_liberty(write_library(synthetic_result(),
                                                                                            tmp_path), Dfrbp4.NAME)
    assert (slew, load, check_slew) == (0.0966, 0.0234, 0.0186)
    assert checks[("D0", "setup_rising")] == (0.0, 0.0)
    assert checks[("CLK", "min_pulse_width")] == (0.1, 0.12)
    assert len(paths) == 16


def test_model_stores_on_the_clock_and_clears(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    paths, checks, _ = verilog.sequential_from_liberty(write_library(synthetic_result(), tmp_path), Dfrbp4.NAME)
    model = tmp_path / "model.v"
    verilog.write_sequential(Dfrbp4.NAME, Dfrbp4.PINS, Dfrbp4.SEQUENTIAL, model, (paths, checks), "a test")
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg [3:0] d; reg clk, rb;
  wire [3:0] q, qn;
  sp_dfrbp4_1 dut (.D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .CLK(clk), .RESET_B(rb),
                   .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q_N0(qn[0]), .Q_N1(qn[1]), .Q_N2(qn[2]), .Q_N3(qn[3]));
  initial begin
    clk = 0; rb = 0; d = 4'b1010; #5 rb = 1; #5;
    $display("cleared %b %b", q, qn);
    clk = 1; #5 $display("stored %b %b", q, qn);
    clk = 0; d = 4'b0110; #5 $display("held %b %b", q, qn);
    rb = 0; #5 $display("cleared %b %b", q, qn);
    $finish;
  end
endmodule
""")
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench), str(model)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    assert run.stdout.splitlines()[:4] == ["cleared 0000 1111", "stored 1010 0101", "held 1010 0101",
                                           "cleared 0000 1111"], run.stdout


def test_netlist_defaults_to_the_extracted_one_and_takes_a_pattern():
    from pathlib import Path

    from sprig.cli import netlist_path

    assert netlist_path("", "sp_dfrbp4_1", "build") == Path("build/extracted/sp_dfrbp4_1.spice")
    assert netlist_path("cells/{cell}.spice", "sp_dfrbp4_1", "build") == Path("cells/sp_dfrbp4_1.spice")


def test_char_takes_no_start_from_a_committed_liberty():
    from sprig import cli

    with pytest.raises(SystemExit):
        cli.main(["char", "--cold", "sp_dfrbp4_1"])
    with pytest.raises(SystemExit):
        cli.main(["char", "--start", "lib/sprig_typ_1p20V_25C.lib", "sp_dfrbp4_1"])


def test_data_pin_power_is_split_by_state(tmp_path):
    from liberty.parser import parse_liberty

    result = synthetic_result()
    result["pin_power"] += [{"pin": "D0", "when": when, "rise_power": [0.001] * 7, "fall_power": [0.002] * 7}
                            for when in ("!CLK&RESET_B", "CLK&RESET_B", "!RESET_B")]
    result["capacitance_pf"]["D0"].update(rise_range=[0.001, 0.0017], fall_range=[0.001, 0.0017])
    cell = parse_liberty(write_library(result, tmp_path).read_text()).get_group("cell", Dfrbp4.NAME)
    d0 = cell.get_group("pin", "D0")
    assert sorted(str(group["when"]).strip('"') for group in d0.get_groups("internal_power")) == [
        "!CLK&RESET_B", "!RESET_B", "CLK&RESET_B"]
    assert "rise_capacitance_range (0.001, 0.0017);" in write_library(result, tmp_path).read_text()


# a cell with fewer bits than setup and hold kinds
@pytest.mark.parametrize("bits", [1, 3])
def test_flop_with_too_few_bits_fails_before_its_searches(bits):
    stub = flop_constraints.Constraints.__new__(flop_constraints.Constraints)
    pins = {"D": "INPUT", "CLK": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"}
    stub.flop = flop.Flop.of("probe", pins, {"clock": "CLK", "clear": "RESET_B", "bits": [("D", "Q", "Q_N")] * bits})
    stub.slews = [0.0186]
    stub.ramps = [flop.ramp(0.0186)]
    stub.reference = {"rise": [[0.3]]}
    stub.targets = []
    with pytest.raises(CharError, match=f"{bits} bits time only {bits} of the 4"):
        stub._plan_targets()
