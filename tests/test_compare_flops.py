"""Flip-flop comparison figures from characterisation results"""

import json

import pytest

from sprig import compare_flops as flops
from sprig.compare import CompareError

FLOP = {"clock": "CLK", "clear": "RESET_B", "bits": [("D0", "Q0", "Q_N0"), ("D1", "Q1", "Q_N1")]}


def table(value):
    return [[value + 0.01 * (i + j) for j in range(7)] for i in range(7)]


def result(constraints=True):
    arcs = [{"related": "CLK", "output": output, "cell_rise": table(0.3), "cell_fall": table(0.4)}
            for output in ("Q0", "Q_N0", "Q1", "Q_N1")]
    data = {"cell": "probe", "sequential": True, "arcs": arcs,
            "capacitance_pf": {"CLK": {"rise": 0.005, "fall": 0.004}},
            "pin_power": [{"pin": "D0", "when": "!CLK", "rise_power": [9] * 7, "fall_power": [9] * 7},
                          {"pin": "CLK", "rise_power": [0.01, 0.02] + [0] * 5, "fall_power": [0.03, 0.04] + [0] * 5}]}
    if constraints:
        grid = [[0.1, 0.2, 0.3, 0.4]] * 4
        data["constraints"] = [{"pin": "D0", "type": "setup_rising", "rise_constraint": grid,
                                "fall_constraint": grid},
                               {"pin": "D0", "type": "hold_rising", "rise_constraint": grid, "fall_constraint": grid}]
    return data


def test_figures_are_per_bit_at_the_compared_entries():
    figures = flops.figures(result(), 100.0, FLOP)
    assert figures["area_per_bit"] == pytest.approx(50.0)
    assert figures["clock_energy_per_bit"] == pytest.approx(1000 * (0.02 + 0.04) / 2)
    assert figures["clk_q_rise"] == pytest.approx(1000 * (0.3 + 0.02))
    assert figures["clk_q_fall"] == pytest.approx(1000 * (0.4 + 0.02))
    assert figures["clock_capacitance"] == pytest.approx(5.0)
    assert figures["setup_rise"] == pytest.approx(100.0)


def test_figures_without_constraints_leave_them_out():
    assert "setup_rise" not in flops.figures(result(constraints=False), 100.0, FLOP)


def test_missing_arc_fails():
    data = result()
    data["arcs"] = [arc for arc in data["arcs"] if arc["output"] != "Q_N0"]
    with pytest.raises(CompareError, match="no arc from CLK to Q_N0"):
        flops.figures(data, 100.0, FLOP)


def test_missing_clock_energy_fails():
    data = result()
    data["pin_power"] = data["pin_power"][:1]
    with pytest.raises(CompareError, match="no internal power"):
        flops.figures(data, 100.0, FLOP)


def test_garbled_or_missing_result_fails(tmp_path):
    with pytest.raises(CompareError, match="no characterisation result"):
        flops.read_result(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(CompareError, match="not valid JSON"):
        flops.read_result(tmp_path / "bad.json")
    (tmp_path / "other.json").write_text(json.dumps({"cell": "x"}))
    with pytest.raises(CompareError, match="holds no flip-flop"):
        flops.read_result(tmp_path / "other.json")


def test_kit_constraints_from_its_liberty():
    from sprig import draw

    path = draw.kit_root() / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    found = flops.kit_liberty_constraints(path, "sg13g2_dfrbp_1")
    assert found["setup_rise"] == pytest.approx(112.479)
    assert set(found) >= {"setup_rise", "setup_fall", "hold_rise", "hold_fall"}


def test_ratio_marks_borrowed_rows():
    ours = flops.figures(result(), 100.0, FLOP)
    text = flops.table(ours, dict(ours), "probe", "kit", {"name": "typ"}, ("setup_rise",))
    assert "Setup, D rising (ps), kit figure from its Liberty | 100.00 | 100.00 | 1.00 |" in text
