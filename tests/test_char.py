"""Characteriser: thresholds, worst state, Liberty and broken runs"""

import copy
import json

import numpy as np
import pytest

from sprig import ROOT, draw
from sprig.char import liberty, run, waves
from sprig.char.arcs import Arc

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def ramp(top, rising=True):
    """0 to top over 1 to 2 ns, or top to 0"""
    time = np.linspace(0, 3e-9, 301)
    value = np.clip((time - 1e-9) / 1e-9, 0, 1) * top
    return time, value if rising else top - value


def test_crossing_just_past_half_swing():
    time, value = ramp(0.6001)
    assert waves.crossing(time, value, 0.6, True, 0, 3e-9) == pytest.approx(1.9998e-9, rel=1e-4)


def test_crossing_just_short_of_half_swing_fails():
    time, value = ramp(0.5999)
    with pytest.raises(waves.WaveError, match="does not rise through"):
        waves.crossing(time, value, 0.6, True, 0, 3e-9)


@pytest.mark.parametrize("share, level", [(0.2, 0.24), (0.8, 0.96)])
def test_slew_thresholds_just_past(share, level):
    time, value = ramp(level + 1e-4)
    waves.crossing(time, value, share * VDD, True, 0, 3e-9)
    time, value = ramp(level - 1e-4)
    with pytest.raises(waves.WaveError):
        waves.crossing(time, value, share * VDD, True, 0, 3e-9)


def test_falling_edge_takes_the_falling_crossing():
    time, value = ramp(VDD, rising=False)
    assert waves.crossing(time, value, 0.6, False, 0, 3e-9) == pytest.approx(1.5e-9)
    with pytest.raises(waves.WaveError, match="does not rise"):
        waves.crossing(time, value, 0.6, True, 0, 3e-9)


def test_edge_gives_delay_and_slew():
    time = np.linspace(0, 4e-9, 4001)
    stimulus = np.clip((time - 1e-9) / 0.1e-9, 0, 1) * VDD
    response = np.clip((time - 1.2e-9) / 1e-9, 0, 1) * VDD
    delay, slew = waves.edge(time, stimulus, response, VDD, True, True, 0, 4e-9)
    assert delay == pytest.approx(1.7e-9 - 1.05e-9, abs=2e-12)
    assert slew == pytest.approx(0.6e-9, abs=2e-12)


def test_unsettled_output_fails():
    time, value = ramp(VDD)
    waves.settled(time, value, VDD, VDD, 3e-9)
    with pytest.raises(waves.WaveError, match="has not settled"):
        waves.settled(time, value, VDD, VDD, 1.9e-9)


def test_integral_of_a_constant_current():
    time = np.linspace(0, 1e-9, 11)
    assert waves.integral(time, np.full(11, 2e-6), 0.25e-9, 0.75e-9) == pytest.approx(1e-15)
    with pytest.raises(waves.WaveError, match="outside"):
        waves.integral(time, np.full(11, 2e-6), 0, 2e-9)


@pytest.mark.parametrize("delays, chosen", [((10e-12, 30e-12), 1), ((30e-12, 10e-12), 0)])
def test_slowest_side_state_in_both_orders(delays, chosen):
    candidates = [{"delay": delay, "slew": index} for index, delay in enumerate(delays)]
    assert run.slowest(candidates)["slew"] == chosen


def test_no_side_state_fails():
    with pytest.raises(run.CharError):
        run.slowest([])


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(waves.WaveError, match="no waveforms"):
        waves.read(tmp_path / "slew0.txt", ["v(a)"])


def test_garbled_waveforms_fail():
    with pytest.raises(waves.WaveError, match="cannot read a number"):
        waves.read(CASES / "waves_garbled.txt", ["v(a)", "v(b)"])


def test_waveforms_with_other_columns_fail():
    with pytest.raises(waves.WaveError, match="differ"):
        waves.read(CASES / "waves_garbled.txt", ["v(a)", "v(c)"])


def test_missing_leakage_fails(tmp_path):
    with pytest.raises(run.CharError, match="no leakage"):
        run.read_leakage(tmp_path / "leakage.txt", 2)


def test_ngspice_error_fails(tmp_path):
    deck = (CASES / "deck_unknown_model.sp").read_text()
    with pytest.raises(run.CharError, match="ngspice failed"):
        run.run_ngspice(tmp_path, deck, draw.kit_root())


def test_non_converged_ngspice_run_fails(tmp_path):
    deck = (CASES / "deck_no_convergence.sp").read_text()
    with pytest.raises(run.CharError, match="ngspice failed"):
        run.run_ngspice(tmp_path, deck, draw.kit_root())


def measured_instance(response_delay, name="c0l0"):
    """An instance whose output X follows a 100 ps input ramp after response_delay"""
    time = np.linspace(0, 30e-9, 30001)
    start_rise, start_fall = 0.05e-9, 10.05e-9 + 0.1e-9 / 0.6
    stimulus = np.interp(time, [0, start_rise, start_rise + 0.1e-9 / 0.6, start_fall, start_fall + 0.1e-9 / 0.6],
                         [0, 0, VDD, VDD, 0])
    response = np.interp(time - response_delay, time, stimulus)
    return {"time": time, "stimulus": stimulus, f"v(o_{name}_x)": response,
            f"i(vd_{name})": np.zeros_like(time), f"i(vi_{name})": np.zeros_like(time)}


def test_instance_delay_for_both_edges():
    figures, charges = run.measure_edges(measured_instance(40e-12), "c0l0", {"X": (True, True)}, VDD, 0.001,
                                         0.1, 10.0)
    assert figures["X"]["rise"]["delay"] == pytest.approx(40e-12, abs=0.5e-12)
    assert figures["X"]["fall"]["delay"] == pytest.approx(40e-12, abs=0.5e-12)
    assert set(charges) == {True, False}


def test_instance_with_the_wrong_sense_fails():
    with pytest.raises(waves.WaveError):
        run.measure_edges(measured_instance(40e-12), "c0l0", {"X": (False, True)}, VDD, 0.001, 0.1, 10.0)


def charge_pulse(time, charge):
    """A current that moves charge out of a source during the first edge's window"""
    return np.where((time > 0.1e-9) & (time < 1.1e-9), -charge / 1e-9, 0.0)


@pytest.mark.parametrize("supplied, expected", [(True, 0.0), (False, 14.4e-15)])
def test_load_energy_is_taken_off_only_where_the_supply_charged_it(supplied, expected):
    # 10 fF charged to 1.2 V takes 12 fC, and the supply then spends CV2 = 14.4 fJ on it
    load_pf, charge = 0.01, 0.01e-12 * VDD
    data = measured_instance(40e-12)
    data["i(vd_c0l0)"] = charge_pulse(data["time"], charge) - 1e-9
    figures, _ = run.measure_edges(data, "c0l0", {"X": (True, supplied)}, VDD, load_pf, 0.1, 10.0,
                                   leakage_watts=1e-9 * VDD)
    assert figures["X"]["rise"]["energy"] == pytest.approx(expected, abs=0.1e-15)


def test_edge_energy_is_shared_by_the_outputs_it_moves():
    data = measured_instance(40e-12)
    data["v(o_c0l0_y)"] = data["v(o_c0l0_x)"]
    data["i(vd_c0l0)"] = charge_pulse(data["time"], 2 * 0.01e-12 * VDD)
    figures, _ = run.measure_edges(data, "c0l0", {"X": (True, True), "Y": (True, True)}, VDD, 0.01, 0.1, 10.0)
    assert figures["X"]["rise"]["energy"] == pytest.approx(0.0, abs=0.1e-15)
    assert figures["Y"]["rise"]["energy"] == pytest.approx(0.0, abs=0.1e-15)


RESULT = json.loads((CASES / "char_result_mux.json").read_text())
PINS = {"A0": "INPUT", "A1": "INPUT", "S": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
FUNCTIONS = {"X": "(!S & A0) | (S & A1)"}


def test_liberty_reads_back(tmp_path):
    from liberty.parser import parse_liberty

    group = liberty.cell_group(RESULT, 10.8864, PINS, FUNCTIONS, {"A0": "a note"})
    text = liberty.library("sprig_typ_1p20V_25C", RESULT["corner"], RESULT["slews_ns"], RESULT["loads_pf"],
                           [group], "a test")
    library = parse_liberty(text)
    cell = library.get_group("cell", "sp_tgmux2_1")
    assert float(cell["area"]) == pytest.approx(10.8864)
    pin = cell.get_group("pin", "X")
    timings = pin.get_groups("timing")
    assert len(timings) == len(RESULT["arcs"])
    first = timings[0].get_group("cell_rise").get_array("values")
    assert first[2][3] == pytest.approx(RESULT["arcs"][0]["cell_rise"][2][3], rel=1e-5)
    assert float(cell.get_group("pin", "A0")["rise_capacitance"]) == pytest.approx(
        RESULT["capacitance_pf"]["A0"]["rise"], rel=1e-5)
    whens = {str(t.get("when")).strip('"') for t in timings}
    assert "!A0&A1" in whens and "A0&!A1" in whens


def test_liberty_of_a_short_table_fails():
    broken = copy.deepcopy(RESULT)
    broken["arcs"][0]["cell_fall"] = broken["arcs"][0]["cell_fall"][:6]
    with pytest.raises(liberty.LibertyError, match="not a 7 by 7 table"):
        liberty.cell_group(broken, 10.8864, PINS, FUNCTIONS)


def test_liberty_without_capacitance_fails():
    broken = copy.deepcopy(RESULT)
    del broken["capacitance_pf"]["S"]
    with pytest.raises(liberty.LibertyError, match="no capacitance for input S"):
        liberty.cell_group(broken, 10.8864, PINS, FUNCTIONS)


def test_liberty_with_nan_fails():
    broken = copy.deepcopy(RESULT)
    broken["arcs"][1]["rise_power"][0][0] = float("nan")
    with pytest.raises(liberty.LibertyError, match="not finite"):
        liberty.cell_group(broken, 10.8864, PINS, FUNCTIONS)


def test_deck_holds_every_arc_side_and_load():
    from sprig import template
    from sprig.char import arcs, deck

    numbers = template.load()
    found = arcs.find(["A0", "A1", "S"], {"X": "(!S & A0) | (S & A1)"})
    text = deck.Deck("sp_tgmux2_1", PINS, FUNCTIONS, CASES / "netlist_tgmux2_ports.spice", found, numbers["corner"][0],
                     numbers["char"], draw.kit_root())
    assert len(text.instances) == 6 * 7
    assert len(text.leakage_states) == 8
    assert len(text.probes) == 4
    lines = text.text().splitlines()
    assert sum(line.startswith("tran ") for line in lines) == 7
    assert "mos_tt" in lines[1]

    # the static instances sit in their own circuit, outside the transients
    assert not any(line.startswith(("xq", "xp")) for line in lines)
    assert lines.index(f"source {deck.STATIC}") > max(i for i, line in enumerate(lines) if line.startswith("tran "))
    static = text.static_text().splitlines()
    assert sum(line.startswith("xq") for line in static) == 8
    assert sum(line.startswith("xp") for line in static) == 4


def test_deck_of_a_netlist_without_the_cell_fails():
    from sprig.char import deck

    with pytest.raises(deck.DeckError, match="no .subckt sp_xnx2_1"):
        deck.ports(CASES / "netlist_tgmux2_ports.spice", "sp_xnx2_1")


@pytest.mark.parametrize("log, fatal", [
    ("Warning: singular matrix:  check node x1.a\nNote: Dynamic gmin stepping completed\n", False),
    ("Warning: singular matrix:  check node x1.a\nWarning: Dynamic gmin stepping failed\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 6e-09\ntran simulation(s) aborted\n", True),
    ("Error: no such vector v(a)\n", True),
])
def test_log_lines_that_void_a_run(log, fatal):
    assert bool(run.FATAL.search(log)) == fatal
