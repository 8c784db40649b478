"""Flip-flop characteriser: bisection, pass criterion, worst picks, Liberty and model"""

import copy
import shutil
import subprocess

import numpy as np
import pytest

from sprig.char import bisect, liberty, sequential, waves
from sprig.char.run import CharError
from sprig.pcells.dfrbp4 import Dfrbp4
from sprig.views import verilog

VDD = 1.2
FLOP = sequential.Flop.of(Dfrbp4.NAME, Dfrbp4.PINS, Dfrbp4.SEQUENTIAL)


# bisection

def threshold(boundary):
    """A check that passes at boundary and above"""
    return lambda wanted: {(index, value): value >= boundary for index, value in wanted}


@pytest.mark.parametrize("gap_ps, done", [(2.0, True), (2.01, False)])
def test_search_converges_at_two_ps(gap_ps, done):
    search = bisect.Search("setup", 0.0, 1.0, passing=0.1 + gap_ps * 1e-3, failing=0.1)
    assert search.done == done
    if done:
        assert search.result() == pytest.approx(0.102)
    else:
        assert search.trials() == [pytest.approx(0.1 + gap_ps * 0.5e-3)]
        with pytest.raises(bisect.BisectError, match="undecided"):
            search.result()


@pytest.mark.parametrize("boundary", [0.1234, -0.3071, 0.0])
def test_bisection_lands_within_two_ps_on_the_pass_side(boundary):
    searches = [bisect.Search("setup", -0.5, 0.5)]
    value = bisect.run(searches, threshold(boundary))[0]
    assert boundary <= value <= boundary + bisect.RESOLUTION_NS


def test_wrong_bracket_ends_move_the_bracket():
    searches = [bisect.Search("high", -0.1, 0.1), bisect.Search("low", -0.1, 0.1)]
    high, low = bisect.run(searches, lambda wanted: {
        (index, value): value >= (0.7 if index == 0 else -0.9) for index, value in wanted})
    assert 0.7 <= high <= 0.702
    assert -0.9 <= low <= -0.898
    assert searches[0].shifts and searches[1].shifts


def test_a_search_that_never_fails_is_an_error():
    with pytest.raises(bisect.BisectError, match="never fails"):
        bisect.run([bisect.Search("removal", 0.0, 0.1)], lambda wanted: {key: True for key in wanted})


def test_a_search_that_never_passes_is_an_error():
    with pytest.raises(bisect.BisectError, match="never passes"):
        bisect.run([bisect.Search("recovery", 0.0, 0.1)], lambda wanted: {key: False for key in wanted})


def test_a_pass_below_a_fail_is_an_error():
    search = bisect.Search("hold", 0.0, 1.0)
    search.record({0.0: False, 1.0: True})
    search.record({0.5: True})
    search.record({0.25: False})
    with pytest.raises(bisect.BisectError, match="passes at 0.2000 ns but failed at 0.2500 ns"):
        search.record({0.2: True})


def test_a_missing_outcome_is_an_error():
    with pytest.raises(bisect.BisectError, match="no outcome"):
        bisect.run([bisect.Search("setup", 0.0, 1.0)], lambda wanted: {})


# pass criterion

def edge(at_ns, rising, length_ns=0.02, stop_ns=2.0):
    time = np.linspace(0, stop_ns * 1e-9, 20001)
    value = np.clip((time - at_ns * 1e-9) / (length_ns * 1e-9) + 0.5, 0, 1) * VDD
    return time, value if rising else VDD - value


def moving(reference=0.25):
    return sequential.Check("Q0", True, True, 0.0, reference, -0.1)


@pytest.mark.parametrize("delay_ns, passed", [(0.2749, True), (0.2751, False)])
def test_push_out_just_inside_and_just_past_ten_percent(delay_ns, passed):
    time, response = edge(0.5 + delay_ns, True)
    assert sequential.judge(moving(), time, response, 0.5e-9, 2e-9, VDD) == passed


def test_output_that_never_moves_fails():
    time = np.linspace(0, 2e-9, 2001)
    assert not sequential.judge(moving(), time, np.zeros_like(time), 0.5e-9, 2e-9, VDD)


def test_output_that_returns_to_its_old_rail_fails():
    time, response = edge(0.7, True)
    response = np.where(time > 1.2e-9, 0.0, response)
    assert not sequential.judge(moving(), time, response, 0.5e-9, 2e-9, VDD)


def test_output_off_its_rail_before_the_edge_is_an_error():
    time, response = edge(0.3, True)
    with pytest.raises(CharError, match="before the tested edge"):
        sequential.judge(moving(), time, response, 0.5e-9, 2e-9, VDD)


@pytest.mark.parametrize("glitch, passed", [(0.099, True), (0.101, False)])
def test_removal_glitch_just_inside_and_just_past_ten_percent(glitch, passed):
    time = np.linspace(0, 2e-9, 2001)
    response = np.where((time > 0.8e-9) & (time < 0.9e-9), glitch * VDD, 0.0)
    check = sequential.Check("Q0", False, False, 0.0, 0.0, -0.1)
    assert sequential.judge(check, time, response, 0.5e-9, 2e-9, VDD) == passed


# worst picks

@pytest.mark.parametrize("delays, chosen", [((0.20, 0.25, 0.22), "b"), ((0.25, 0.20, 0.22), "a"),
                                            ((0.20, 0.22, 0.25), "c")])
def test_slowest_sample_in_every_order(delays, chosen):
    samples = [{"delay": delay, "label": label} for delay, label in zip(delays, "abc")]
    assert sequential.slowest_sample(samples)["label"] == chosen


def test_no_sample_is_an_error():
    with pytest.raises(CharError):
        sequential.slowest_sample([])


@pytest.mark.parametrize("values", [(0.11, 0.13), (0.13, 0.11)])
def test_greatest_pulse_in_both_orders(values):
    assert sequential.greatest(list(values), "pulse") == 0.13


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [None, 0.1]])
def test_greatest_of_nothing_or_garbage_is_an_error(values):
    with pytest.raises(CharError):
        sequential.greatest(values, "pulse")


def constraints_stub():
    stub = sequential.Constraints.__new__(sequential.Constraints)
    stub.flop = FLOP
    return stub


@pytest.mark.parametrize("failing", ["Q0", "Q3"])
def test_slowest_bit_decides_a_shared_check(failing):
    passed = {q: q != failing for _, q, _ in FLOP.bits}
    target = sequential.Target("recovery (0,0)", ("recovery", 0, 0), 0, 0.0, 1.0)
    assert not constraints_stub().verdict(target, passed)
    own = sequential.Target("setup_rise (0,0) bit 1", ("setup_hold", 0, 0), 1, 0.0, 1.0)
    assert constraints_stub().verdict(own, passed)


def test_a_bit_left_unjudged_is_an_error():
    target = sequential.Target("removal (0,0)", ("removal", 0, 0), 0, 0.0, 1.0)
    with pytest.raises(CharError, match="not judged"):
        constraints_stub().verdict(target, {"Q0": True})


def test_missing_bisected_value_is_an_error():
    stub = constraints_stub()
    stub.targets = [sequential.Target("recovery (0,0)", ("recovery", 0, 0), 0, 0.0, 1.0)]
    with pytest.raises(CharError, match="no value for recovery"):
        stub.tables({})


# stimulus and runs

def test_narrow_pulse_keeps_its_width_at_half_swing():
    points = sequential.pwl(0, [(1.0, 1, 0.4), (1.1, 0, 0.4)])
    times = np.linspace(0, 2, 200001)
    values = np.interp(times, *zip(*points))
    high = times[values >= 0.5]
    assert high[0] == pytest.approx(1.0, abs=1e-4)
    assert high[-1] == pytest.approx(1.1, abs=1e-4)
    assert max(values) == pytest.approx(0.625)


def test_edges_out_of_order_are_an_error():
    with pytest.raises(CharError):
        sequential.pwl(0, [(1.0, 1, 0.1), (0.5, 1, 0.1)])


def test_missing_waveforms_of_a_run_fail(tmp_path, monkeypatch):
    from sprig import draw

    monkeypatch.setattr(sequential, "run_ngspice", lambda *args, **kwargs: None)
    sim = sequential.Simulator(FLOP, "cells/sp_dfrbp4_1.spice", {"name": "typ", "process": "tt", "vdd": VDD,
                                                                  "temp": 25}, draw.kit_root(), tmp_path, 0.0234)
    bench = sequential.leakage_bench(FLOP, "s0", sequential.LEAKAGE_STATES[0], 0.001)
    with pytest.raises(waves.WaveError, match="no waveforms"):
        sim.run("leakage", [bench], 10.0, 1.0)


def test_table_sequence_moves_q_where_expected():
    events, stop = sequential.timeline(0.1)
    moving_events = [event.label for event in events if event.moves]
    assert moving_events == ["rise_a", "fall", "rise_b", "clear_high", "rise_c", "clear_low"]
    assert all(later.start >= earlier.until for earlier, later in zip(events, events[1:]))
    assert stop == events[-1].until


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
    slews, loads = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], [0.001, 0.0234, 0.039, 0.0648,
                                                                                  0.108, 0.18, 0.3]
    checks = [0.0186, 0.51636, 1.263, 2.5074]
    delay = [[0.2 + 0.1 * i + 3 * load for load in loads] for i in range(7)]
    grid = [[0.05 * i - 0.02 * j for j in range(4)] for i in range(4)]
    arcs = []
    for _, q, qn in FLOP.bits:
        for pin in (q, qn):
            arcs.append({"related": "CLK", "output": pin, "type": "rising_edge", "sense": "non_unate",
                         **{key: delay for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                                   "rise_power", "fall_power")}})
        arcs.append({"related": "RESET_B", "output": q, "type": "clear", "sense": "positive_unate",
                     "cell_fall": delay, "fall_transition": delay, "fall_power": delay})
        arcs.append({"related": "RESET_B", "output": qn, "type": "preset", "sense": "negative_unate",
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


def test_an_earlier_result_that_is_missing_or_garbled_fails(tmp_path):
    from sprig.cli import earlier_values

    corner = {"name": "typ_1p20V_25C"}
    pattern = str(tmp_path / "{cell}" / "{corner}.json")
    with pytest.raises(CharError, match="no earlier result"):
        earlier_values(pattern, "sp_dfrbp4_1", corner)
    (tmp_path / "sp_dfrbp4_1").mkdir()
    (tmp_path / "sp_dfrbp4_1" / "typ_1p20V_25C.json").write_text('{"cell": "sp_dfrbp4_1"}')
    with pytest.raises(CharError, match="no bisected values"):
        earlier_values(pattern, "sp_dfrbp4_1", corner)
    assert earlier_values("", "sp_dfrbp4_1", corner) is None


def test_a_start_without_every_search_fails():
    stub = constraints_stub()
    stub.reference = {"rise": [[0.3, 0.3, 0.3, 0.3]]}
    stub.targets = [sequential.Target("recovery (0,0)", ("recovery", 0, 0), 0, 0.0, 1.0),
                    sequential.Target("removal (0,0)", ("removal", 0, 0), 0, 0.0, 1.0)]
    with pytest.raises(CharError, match="no removal"):
        stub._start_from({"recovery (0,0)": 0.1}, 0.3)
    stub._start_from({"recovery (0,0)": 0.1, "removal (0,0)": -0.2}, 0.2)
    assert stub.targets[1].low == pytest.approx(-0.3 - 0.01 - 0.05 * 0.3)


def test_removal_drives_only_its_active_bit_and_recovery_every_bit():
    reference = {q: (0.3, 0.3) for _, q, _ in FLOP.bits}
    removal = sequential.recovery_plan(FLOP, "removal", -0.1, 0.1, 0.1, reference, active=2)
    assert [removal.inputs[pin][0] for pin in FLOP.data] == [0, 0, 1, 0]
    assert not any(check.moves for check in removal.checks)
    recovery = sequential.recovery_plan(FLOP, "recovery", 0.1, 0.1, 0.1, reference, active=2)
    assert [recovery.inputs[pin][0] for pin in FLOP.data] == [1, 1, 1, 1]
    assert all(check.moves and check.high for check in recovery.checks)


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


# seeds from a Liberty of the same corner

CHECK_SLEWS = [0.0186, 0.51636, 1.263, 2.5074]
SEEDED_TYPES = {("setup_rising", "rise_constraint"): 0.1, ("setup_rising", "fall_constraint"): 0.2,
                ("hold_rising", "rise_constraint"): -0.1, ("hold_rising", "fall_constraint"): -0.2,
                ("recovery_rising", "rise_constraint"): 0.3, ("removal_rising", "rise_constraint"): -0.3}


def seeded_result():
    """The synthetic result with a table of its own for every constraint"""
    result = synthetic_result()
    for check in result["constraints"]:
        for key in ("rise_constraint", "fall_constraint"):
            if key not in check:
                continue
            if check["type"] == "min_pulse_width":
                base = {("CLK", "rise_constraint"): 0.11, ("CLK", "fall_constraint"): 0.12}.get((check["pin"], key),
                                                                                                0.09)
                check[key] = [round(base + 0.1 * i, 6) for i in range(4)]
            else:
                base = SEEDED_TYPES[(check["type"], key)]
                check[key] = [[round(base + 0.01 * i + 0.001 * j, 6) for j in range(4)] for i in range(4)]
    return result


def planned_stub():
    """Constraints with their targets planned, and no simulator"""
    stub = constraints_stub()
    stub.slews = CHECK_SLEWS
    stub.ramps = [sequential.ramp(slew) for slew in CHECK_SLEWS]
    stub.reference = {"rise": [[0.3] * 4 for _ in CHECK_SLEWS]}
    stub.targets = []
    stub.steps = 0
    stub.log = lambda text: print(text)
    stub._plan_targets()
    return stub


def stub_run(stub, boundaries, calls=None):
    """Bisect the stub's targets against a check that passes at and above each boundary"""
    def simulate(searches, wanted):
        stub.steps += 1
        outcomes = {(index, value): value >= boundaries[stub.targets[index].name] for index, value in wanted}
        if calls is not None:
            calls.append(sorted(outcomes.items()))
        return outcomes

    stub.simulate = simulate
    return stub.run()


def liberty_text(stub, found, tmp_path, name="flop.lib"):
    result = synthetic_result()
    result["constraints"] = stub.tables(found)
    path = write_library(result, tmp_path)
    return path.rename(tmp_path / name)


def seeds_from(path):
    return sequential.seeds_of(FLOP, sequential.read_constraints(path, Dfrbp4.NAME, CHECK_SLEWS), len(CHECK_SLEWS))


def test_seeds_come_from_the_constraint_tables_of_a_liberty(tmp_path):
    seeds = seeds_from(write_library(seeded_result(), tmp_path))
    assert seeds["setup_rise (2,1) bit 1"] == pytest.approx(0.121)
    assert seeds["setup_fall (0,3) bit 2"] == pytest.approx(0.203)
    assert seeds["hold_rise (1,1) bit 0"] == pytest.approx(-0.089)
    assert seeds["hold_fall (3,0) bit 3"] == pytest.approx(-0.17)
    assert seeds["recovery (3,2)"] == pytest.approx(0.332)
    assert seeds["removal (1,0)"] == pytest.approx(-0.29)
    assert seeds["clock_high pulse (1)"] == pytest.approx(0.21)
    assert seeds["clock_low pulse (2)"] == pytest.approx(0.32)
    assert seeds["clear_low pulse (3)"] == seeds["clear_high pulse (3)"] == pytest.approx(0.39)
    names = [target.name for target in planned_stub().targets]
    assert len(names) == 112
    assert all(name in seeds for name in names)


def test_a_seed_that_still_holds_ends_in_one_step_on_itself(tmp_path):
    stub = planned_stub()
    seeds = seeds_from(write_library(seeded_result(), tmp_path))
    stub._seed_from(seeds)
    assert all(target.high - target.low == pytest.approx(bisect.RESOLUTION_NS) for target in stub.targets)
    calls = []
    found = stub_run(stub, {target.name: seeds[target.name] - 0.0007 for target in stub.targets}, calls)
    assert len(calls) == 1
    assert all(found[name] == seeds[name] for name in found)


@pytest.mark.parametrize("offset_ns", [0.031, 0.0021, -0.0027, -0.183, 1.5, -1.2])
def test_a_wrong_seed_moves_its_bracket_and_still_proves_both_ends(tmp_path, offset_ns):
    stub = planned_stub()
    seeds = seeds_from(write_library(seeded_result(), tmp_path))
    stub._seed_from(seeds)
    boundaries = {target.name: seeds[target.name] - 0.0007 for target in stub.targets}
    wrong = "setup_fall (1,2) bit 2"
    boundaries[wrong] += offset_ns
    calls = []
    found = stub_run(stub, boundaries, calls)
    tried = [(value, passed) for call in calls for (index, value), passed in call
             if stub.targets[index].name == wrong]
    assert boundaries[wrong] <= found[wrong] <= boundaries[wrong] + bisect.RESOLUTION_NS
    assert (found[wrong], True) in tried
    assert any(not passed and found[wrong] - value <= bisect.RESOLUTION_NS + 1e-12 for value, passed in tried)
    assert len(calls) > 1
    assert all(found[name] == seeds[name] for name in found if name != wrong)


def test_a_seed_beyond_every_move_is_an_error(tmp_path):
    stub = planned_stub()
    seeds = seeds_from(write_library(seeded_result(), tmp_path))
    stub._seed_from(seeds)
    boundaries = {target.name: seeds[target.name] - 0.0007 for target in stub.targets}
    boundaries["removal (2,2)"] += 3.0
    with pytest.raises(bisect.BisectError, match="removal \\(2,2\\): never passes"):
        stub_run(stub, boundaries)


def cold_boundaries(stub):
    """Boundaries inside or near each first guess, the lesser clear pulse well below the greater"""
    boundaries = {target.name: (target.low + target.high) / 2 + 0.0123 for target in stub.targets}
    for i in range(len(CHECK_SLEWS)):
        boundaries[f"clear_low pulse ({i})"] = boundaries[f"clear_high pulse ({i})"] - 0.05 - 0.04 * i
    return boundaries


def test_a_run_seeded_from_its_own_liberty_writes_the_same_liberty(tmp_path):
    cold = planned_stub()
    boundaries = cold_boundaries(cold)
    first = liberty_text(cold, stub_run(cold, boundaries), tmp_path, "first.lib")

    seeded = planned_stub()
    seeded._seed_from(seeds_from(first))
    calls = []
    second = liberty_text(seeded, stub_run(seeded, boundaries, calls), tmp_path, "second.lib")
    assert second.read_text() == first.read_text()
    # only the lesser clear pulses, which the Liberty does not hold, take more than one step
    late = {seeded.targets[index].name for call in calls[1:] for (index, _), _ in call}
    assert late == {f"clear_low pulse ({i})" for i in range(len(CHECK_SLEWS))}


def test_two_runs_from_the_same_seeds_try_the_same_values(tmp_path):
    seeds = seeds_from(write_library(seeded_result(), tmp_path))
    trials = []
    for _ in range(2):
        stub = planned_stub()
        stub._seed_from(seeds)
        boundaries = {target.name: seeds[target.name] + 0.013 * (index % 3 - 1)
                      for index, target in enumerate(stub.targets)}
        calls = []
        found = stub_run(stub, boundaries, calls)
        trials.append((calls, found))
    assert trials[0] == trials[1]


def start_of(tmp_path, text=None, pattern="", cold=False):
    from sprig.cli import flop_start

    committed = tmp_path / "committed.lib"
    if text is not None:
        committed.write_text(text)
    return flop_start(pattern, cold, Dfrbp4.NAME, {"name": "typ_1p20V_25C"}, FLOP, CHECK_SLEWS, committed)


def test_the_committed_liberty_seeds_the_searches(tmp_path):
    text = write_library(seeded_result(), tmp_path).read_text()
    start = start_of(tmp_path, text)
    assert start.seeds["recovery (3,2)"] == pytest.approx(0.332)
    assert start.earlier is None
    assert "committed.lib" in start.source
    assert start_of(tmp_path, text, cold=True).seeds is None


def test_a_liberty_without_the_cell_starts_cold(tmp_path):
    text = write_library(seeded_result(), tmp_path).read_text().replace(f"cell ({Dfrbp4.NAME})", "cell (sp_other_1)")
    start = start_of(tmp_path, text)
    assert start.seeds is None and start.earlier is None
    assert f"holds no {Dfrbp4.NAME}" in start.source
    missing = start_of(tmp_path / "nowhere")
    assert missing.seeds is None and "there is no" in missing.source


def test_a_start_liberty_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text(write_library(seeded_result(), tmp_path).read_text().replace(f"cell ({Dfrbp4.NAME})",
                                                                                 "cell (sp_other_1)"))
    with pytest.raises(CharError, match="holds no"):
        start_of(tmp_path, pattern=str(path))
    with pytest.raises(CharError, match="cannot read"):
        start_of(tmp_path, pattern=str(tmp_path / "none.lib"))


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:len(text) // 2], "cannot parse"),
    (lambda text: text.replace("timing_type : removal_rising;", "timing_type : removal_falling;"),
     "no rise_constraint of removal_rising on RESET_B"),
    (lambda text: text.replace('index_1 ("0.0186, 0.51636, 1.263, 2.5074")',
                               'index_1 ("0.0186, 0.5, 1.263, 2.5074")'), "not at the constraint slews"),
    (lambda text: text.replace('"0.09, 0.19, 0.29, 0.39"', '"0.09, 0.19, 0.29"'), "is 1 by 3, not 1 by 4"),
    (lambda text: text.replace("0.121, 0.122", "0.121, nan"), "not finite"),
])
def test_a_garbled_liberty_fails(tmp_path, damage, message):
    text = write_library(seeded_result(), tmp_path).read_text()
    garbled = damage(text)
    assert garbled != text
    with pytest.raises(CharError, match=message):
        start_of(tmp_path, garbled)
    path = tmp_path / "start.lib"
    path.write_text(garbled)
    with pytest.raises(CharError, match=message):
        start_of(tmp_path, pattern=str(path))


def test_char_hands_the_committed_seeds_to_the_characteriser(tmp_path, monkeypatch, capsys):
    from sprig import cli, template

    class Stop(Exception):
        pass

    seen = {}

    def stub(*args, start=None, **kwargs):
        seen["start"] = start
        raise Stop

    corner = cli.corners("typ", template.load())[0]
    (tmp_path / "lib").mkdir()
    write_library(seeded_result(), tmp_path).rename(tmp_path / "lib" / f"sprig_{corner['name']}.lib")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(cli.char_sequential, "characterise", stub)
    with pytest.raises(Stop):
        cli.characterise_one(Dfrbp4.NAME, corner, str(tmp_path / "build"))
    assert seen["start"].seeds["removal (2,3)"] == pytest.approx(-0.277)
    assert f"constraints will start from {tmp_path}/lib/sprig_{corner['name']}.lib" in capsys.readouterr().out


# a cell with fewer bits than setup and hold kinds
@pytest.mark.parametrize("bits", [1, 3])
def test_flop_with_too_few_bits_fails_before_its_searches(bits):
    stub = sequential.Constraints.__new__(sequential.Constraints)
    pins = {"D": "INPUT", "CLK": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"}
    stub.flop = sequential.Flop.of("probe", pins, {"clock": "CLK", "clear": "RESET_B",
                                                   "bits": [("D", "Q", "Q_N")] * bits})
    stub.slews = [0.0186]
    stub.ramps = [sequential.ramp(0.0186)]
    stub.reference = {"rise": [[0.3]]}
    stub.targets = []
    with pytest.raises(CharError, match=f"{bits} bits time only {bits} of the 4"):
        stub._plan_targets()
