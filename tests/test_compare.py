"""Kit comparison figures on waveforms worked out beforehand"""

import numpy as np
import pytest

from sprig import compare

VDD = 1.2
AND2 = compare.Side("xx_and2", ["A", "B"], ["X"], {"X": "A & B"}, 5.0)
PORTS = ["A", "B", "X", "VDD", "VSS"]


def waves_for(delays):
    """Both arcs of AND2 with the given output delays after the driver, and constant currents"""
    time = np.linspace(0, compare.PERIOD_NS * 1e-9, 6001)
    ramp = compare.RAMP_SLEW_NS / 0.6 * 1e-9
    half = compare.PERIOD_NS / 2 * 1e-9
    stimulus = np.interp(time, [0, 0.1e-9, 0.1e-9 + ramp, 0.1e-9 + half, 0.1e-9 + half + ramp], [0, 0, VDD, VDD, 0])
    data = {"time": time}
    for index, delay in enumerate(delays):
        name = f"xxt{index}s0"
        driven = np.interp(time - 10e-12, time, stimulus)
        data[f"v(r_{name})"] = stimulus
        data[f"v(q_{name})"] = driven
        data[f"v(o_{name}_x)"] = np.interp(time - delay, time, driven)
        data[f"i(vd_{name})"] = np.full_like(time, -1e-6)
        data[f"i(vb_{name})"] = np.zeros_like(time)
    for index in range(2):
        data[f"i(vp_xxc{index}s0)"] = np.where(time < 1e-9, -2e-6 * (index + 1), 0.0)
    return data


@pytest.mark.parametrize("delays", [(30e-12, 80e-12), (80e-12, 30e-12)])
def test_worst_delay_in_both_orders(delays):
    leakage = [-1e-10, 0.0] * 4
    result = compare.figures(AND2, PORTS, waves_for(delays), VDD, leakage)
    assert result["cell_delay"] == pytest.approx(80e-12, abs=0.5e-12)
    assert result["delay"] == pytest.approx(90e-12, abs=0.5e-12)


def test_energy_capacitance_and_leakage_by_hand():
    leakage = [-1e-10, -1e-10, -3e-10, 0.0, -1e-10, 0.0, -1e-10, 0.0]
    result = compare.figures(AND2, PORTS, waves_for((30e-12, 30e-12)), VDD, leakage)
    # 1 uA for half of 6 ns at 1.2 V
    assert result["energy"] == pytest.approx(1.2 * 1e-6 * 3e-9, rel=1e-3)
    # 2 uA for 1 ns over 1.2 V on A, twice that on B
    assert result["capacitance"]["A"] == pytest.approx(2e-15 / 1.2, rel=1e-3)
    assert result["capacitance"]["B"] == pytest.approx(4e-15 / 1.2, rel=1e-3)
    # mean of 0.24, 0.36, 0.12 and 0.12 nW
    assert result["leakage"] == pytest.approx(0.21e-9, rel=1e-6)


def test_missing_vector_fails():
    data = waves_for((30e-12, 30e-12))
    del data["i(vb_xxt1s0)"]
    with pytest.raises(compare.CompareError, match="no i"):
        compare.figures(AND2, PORTS, data, VDD, [0.0] * 8)


def test_zero_kit_figure_fails():
    ours = {"area": 1.0, "delay": 1.0, "cell_delay": 1.0, "energy": 1.0, "leakage": 1.0, "capacitance": {}}
    theirs = dict(ours, leakage=0.0)
    kit = compare.Side("xx_kit", ["A"], ["X"], {"X": "A"}, 1.0)
    with pytest.raises(compare.CompareError, match="Leakage"):
        compare.table({"xx_and2": ours, "xx_kit": theirs}, AND2, kit, {"name": "typ_1p20V_25C"})
