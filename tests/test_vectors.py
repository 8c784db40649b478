"""Table 1 vectors on the routed adder"""

import csv
import json
import math

import numpy as np
import pytest

from sprig import ROOT, draw
from sprig.block import vectors
from sprig.char import deck as deck_module
from sprig.char import run as char_run
from sprig.char import waves

VDD = 1.2
CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": VDD, "temp": 25}
PERIOD_NS = 3.0
BITS = [vectors.Bit(f"S[{index}]", f"sum[{index}]", f"q{index}") for index in range(16)]
BITS.append(vectors.Bit("CO", "c5", "co"))
RESETS = ["net34", "net55"]
COLUMNS = (["v(CLK)"] + [f"v(xblock.{vectors.node(bit.data)})" for bit in BITS]
           + [f"v(xblock.{vectors.node(bit.output)})" for bit in BITS]
           + [f"v(xblock.{net})" for net in RESETS])
BUILT = ROOT / "build" / "vectors"


def ramp(times, start_ns, length_ns, low, high):
    return np.interp(times, [start_ns * 1e-9, (start_ns + length_ns) * 1e-9], [low, high])


def waves_for(want, edges_ns, captured=None):
    """Waveforms with straight ramps: each bit that ends at 1 rises from 0 over 100 ps from its time in edges_ns"""
    times = np.linspace(0, (vectors.LAUNCH_NS + PERIOD_NS + vectors.READ_NS) * 1e-9, 20001)
    data = {"time": times}
    launch, capture = vectors.LAUNCH_NS, vectors.LAUNCH_NS + PERIOD_NS
    data["v(clk)"] = ramp(times, launch, 0.02, 0, VDD) - ramp(times, launch + 1, 0.02, 0, VDD) + \
        ramp(times, capture, 0.02, 0, VDD)
    co, s = want
    values = [s >> index & 1 for index in range(16)] + [co]
    captured = values if captured is None else captured
    for bit, value, stored in zip(BITS, values, captured):
        start = edges_ns.get(bit.name, launch + 0.5)
        data[f"v(xblock.{vectors.node(bit.data)})"] = ramp(times, start, 0.1, 0, VDD * value)
        data[f"v(xblock.{vectors.node(bit.output)})"] = ramp(times, capture + 0.2, 0.05, 0, VDD * stored)
    for net in RESETS:
        data[f"v(xblock.{net})"] = ramp(times, 0.1, 1.0, 0, VDD)
    return data


def judge(data, want):
    return vectors.judge(data, BITS, RESETS, COLUMNS, want, VDD, PERIOD_NS, 4)


# the delay measurement

def test_delay_is_clock_half_to_the_last_bit_half_by_hand():
    want = vectors.expected(0xFFFF, 0x0800, 0)
    launch = vectors.LAUNCH_NS
    # CLK crosses 0.6 V at launch + 10 ps; S[10] crosses at launch + 1.2 + 50 ps, the latest of the bits
    delay, last, delays, result = judge(waves_for(want, {"S[10]": launch + 1.2, "CO": launch + 0.9}), want)
    assert last == "S[10]"
    assert delay == pytest.approx(1200 + 50 - 10, abs=0.5)
    assert delays["CO"] == pytest.approx(900 + 50 - 10, abs=0.5)
    assert result == want


def test_bits_that_stay_zero_have_no_delay():
    want = vectors.expected(0xFFFF, 0x0001, 0)
    _, last, delays, result = judge(waves_for(want, {}), want)
    assert list(delays) == ["CO"] and last == "CO"
    assert result == (1, 0)


def test_glitching_bit_counts_its_last_crossing():
    want = vectors.expected(0xFFFF, 0x0800, 0)
    data = waves_for(want, {})
    column = f"v(xblock.{vectors.node('sum[0]')})"
    times = data["time"]
    launch = vectors.LAUNCH_NS
    data[column] = ramp(times, launch + 0.3, 0.1, 0, VDD) - ramp(times, launch + 0.6, 0.1, 0, VDD) + \
        ramp(times, launch + 1.5, 0.1, 0, VDD)
    delay, last, _, _ = judge(data, want)
    assert last == "S[0]" and delay == pytest.approx(1500 + 50 - 10, abs=0.5)


def test_kit_inverter_delay_is_near_its_liberty(tmp_path):
    """sg13g2_inv_1 at 96.6 ps input slew and 39 fF, against the kit's typical tables at that point"""
    kit_root = draw.kit_root()
    slew_ns, load_pf = 0.0966, 0.039
    full_ns = slew_ns / 0.6
    text = "\n".join([
        "inverter delay of sg13g2_inv_1",
        f".lib {kit_root / deck_module.MODELS} mos_tt",
        ".temp 25",
        f".include {kit_root / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
        f".option {vectors.OPTIONS}",
        f"vsupply vdd 0 {VDD}",
        f"vin a 0 pwl(0 0 0.2n 0 {0.2 + full_ns:.4f}n {VDD} 1.2n {VDD} {1.2 + full_ns:.4f}n 0)",
        "xinv y a vdd 0 sg13g2_inv_1",
        f"cload y 0 {load_pf}p",
        ".control", "set wr_singlescale", "set wr_vecnames", "tran 1p 2.2n 0 5p",
        "wrdata waves.txt v(a) v(y)", ".endc", ".end"])
    char_run.run_ngspice(tmp_path, text + "\n", kit_root)
    data = waves.read(tmp_path / "waves.txt", ["v(a)", "v(y)"])
    times, half = data["time"], VDD / 2
    measured = {}
    for name, start, stop in (("fall", 0.1e-9, 1.1e-9), ("rise", 1.1e-9, 2.2e-9)):
        into = vectors.last_crossing(times, data["v(a)"], half, start, stop)
        out = vectors.last_crossing(times, data["v(y)"], half, start, stop)
        measured[name] = (out - into) * 1e12

    # cell_fall and cell_rise at the third load and second slew of the kit's 7x7 tables
    from liberty.parser import parse_liberty

    library = parse_liberty((kit_root / vectors.KIT_LIBERTY.format(corner="typ_1p20V_25C")).read_text())
    timing = library.get_group("cell", "sg13g2_inv_1").get_group("pin", "Y").get_groups("timing")[0]
    for name in ("fall", "rise"):
        table = timing.get_group(f"cell_{name}")
        assert float(table.get_array("index_1")[0][1]) == slew_ns
        assert float(table.get_array("index_2")[0][2]) == load_pf
        liberty_ps = float(table.get_array("values")[1][2]) * 1000
        print(f"sg13g2_inv_1 cell_{name}: ngspice {measured[name]:.1f} ps, Liberty {liberty_ps:.1f} ps")
        assert measured[name] == pytest.approx(liberty_ps, rel=0.15), (name, measured, liberty_ps)
    assert measured["rise"] != pytest.approx(measured["fall"], rel=0.05)


def test_session_deck_alters_every_input_for_its_second_vector():
    group = [vectors.VECTORS[0], vectors.VECTORS[3]]
    ports = ["A_0", "CLK", "CO", "RESET_B", "S_0", "VDD", "VSS"]
    text, columns = vectors.session_deck(group, 3.0, "block.spice", ports, BITS, RESETS, CORNER, "/kit", False)
    alters = [line for line in text.splitlines() if line.startswith("alter ")]
    assert len(alters) == 33
    assert "alter @vin_b_11[pwl] = [ 0 0 1.5000e-10 0 1.7000e-10 1.2 ]" in alters
    assert "alter @vin_ci[pwl] = [ 0 0 1.5000e-10 0 1.7000e-10 0 ]" in alters
    control = text[text.index(".control"):]
    assert control.index("waves_1.txt") < control.index("alter ") < control.index("waves_4.txt")
    assert "vin_CI CI 0 pwl(0 0 0.1500n 0 0.1700n {vdd})" in text
    assert columns[0] == "v(CLK)" and len(columns) == 1 + 2 * len(BITS) + len(RESETS)


# failures

def test_wrong_captured_sum_is_reported():
    want = vectors.expected(0xA800, 0x5000, 0)
    wrong = [want[1] >> index & 1 for index in range(16)] + [1]
    _, _, _, result = judge(waves_for(want, {}, captured=wrong), want)
    assert result != want
    with pytest.raises(vectors.VectorError, match="expected 0 F800"):
        vectors.check_result("ngspice", 6, result, want)


def test_wrong_sum_net_at_capture_fails():
    want = vectors.expected(0xFFFF, 0x0800, 0)
    data = waves_for(want, {})
    data[f"v(xblock.{vectors.node('sum[11]')})"] = np.full_like(data["time"], VDD)
    with pytest.raises(vectors.VectorError, match="S\\[11\\].*expected 0"):
        judge(data, want)


def test_bit_with_no_edge_fails():
    want = vectors.expected(0xFFFF, 0x0800, 0)
    data = waves_for(want, {})
    data[f"v(xblock.{vectors.node('sum[3]')})"] = np.full_like(data["time"], VDD)
    with pytest.raises(vectors.VectorError, match="S\\[3\\].*no edge"):
        judge(data, want)


def test_bit_that_never_rises_fails():
    want = vectors.expected(0xFFFF, 0x0001, 0)
    data = waves_for(want, {})
    data["v(xblock.c5)"] = np.zeros_like(data["time"])
    with pytest.raises(vectors.VectorError, match="CO .*expected 1"):
        judge(data, want)


def test_register_still_in_reset_at_launch_fails():
    want = vectors.expected(0xFFFF, 0x0001, 0)
    data = waves_for(want, {})
    data["v(xblock.net55)"] = ramp(data["time"], 0.1, 10, 0, VDD)
    with pytest.raises(vectors.VectorError, match="net55"):
        judge(data, want)


def test_undecided_q_fails():
    want = vectors.expected(0xFFFF, 0x0001, 0)
    data = waves_for(want, {})
    data["v(xblock.co)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(vectors.VectorError, match="neither 0 nor 1"):
        judge(data, want)


def test_first_run_reads_no_capture():
    want = vectors.expected(0x0800, 0xFFFF, 0)
    delay, _, _, result = vectors.judge(waves_for(want, {}), BITS, RESETS, COLUMNS, want, VDD, PERIOD_NS, 5,
                                        captures=False)
    assert result is None and delay == pytest.approx(500 + 50 - 10, abs=0.5)


def test_sta_output_without_an_arrival_fails():
    text = "sta_worst_pins = a_reg0/Q0 carry_reg/D1\nsta_worst_ns = 1.9\nsta_matched_pins = a_reg0/Q0\n"
    with pytest.raises(vectors.VectorError, match="matched path"):
        vectors.sta_figures(text)
    garbled = text + "sta_matched_ns = INF?\n"
    with pytest.raises(vectors.VectorError, match="not a number"):
        vectors.sta_figures(garbled)
    figures = vectors.sta_figures(text + "sta_matched_ns = 1.8\n")
    assert figures["worst"] == (1900.0, ["a_reg0/Q0", "carry_reg/D1"])


def test_icarus_wrong_sum_fails():
    text = "\n".join(f"vector {n} 1 0000" for n in range(1, 7)) + "\ndone\n"
    found = vectors.parse_icarus(text)
    vectors.check_result("Icarus", 1, found[1], vectors.expected(0xFFFF, 0, 1))
    with pytest.raises(vectors.VectorError, match="Icarus, vector 4: 1 0000, expected 1 07FF"):
        vectors.check_result("Icarus", 4, found[4], vectors.expected(0xFFFF, 0x0800, 0))


@pytest.mark.parametrize("text, reason", [
    ("vector 1 1 0000\ndone\n", "no result for vector 2"),
    ("\n".join(f"vector {n} 1 0000" for n in range(1, 7)) + "\n", "stopped before"),
    ("\n".join(f"vector {n} x 0000" for n in range(1, 7)) + "\ndone\n", "unknown value"),
])
def test_icarus_output_that_is_short_or_garbled_fails(text, reason):
    with pytest.raises(vectors.VectorError, match=reason):
        vectors.parse_icarus(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(vectors.VectorError, match="not found"):
        vectors.result_bits(tmp_path / "csla16_central.v")


def test_netlist_without_the_registers_fails(tmp_path):
    path = tmp_path / "csla16_central.v"
    path.write_text("module csla16_central (A);\n input A;\n sg13g2_inv_1 u1 (.A(A), .Y(B));\nendmodule\n")
    with pytest.raises(vectors.VectorError, match="no sp_dfrbp4_1 s_reg0"):
        vectors.result_bits(path)


def test_garbled_extracted_netlist_fails():
    with pytest.raises(vectors.VectorError, match="no .subckt csla16_central"):
        vectors.clean_netlist("* Magic wrote half a file\n.subckt sp_tgmux2_1 A0 A1 S X\n")
    with pytest.raises(vectors.VectorError, match="cannot be read"):
        vectors.clean_netlist(".subckt csla16_central A B\nC1 A B ten\n.ends\n")


def test_extraction_without_def_names_fails():
    text = ".subckt csla16_central A VDD VSS\nX1 A n1 VDD VSS sg13g2_inv_1\n.ends\n"
    with pytest.raises(vectors.VectorError, match="DEF names did not survive"):
        vectors.check_nodes(text, BITS)


def test_floating_capacitors_are_dropped_and_devices_flagged():
    text = "\n".join([".subckt csla16_central A Y VDD VSS",
                      "X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
                      "C0 A Y 0.5f", "C1 FILLER_1_2/a_40_246# Y 0.2f", "C2 A VSS 0", ".ends"])
    cleaned, dropped = vectors.clean_netlist(text)
    assert "pre_layout=0" in cleaned and "C0 A Y 0.5f" in cleaned
    assert "FILLER" not in cleaned and "C2" not in cleaned
    assert dropped == (1, 1, 0.2)


def test_node_names_that_would_merge_fail():
    with pytest.raises(vectors.VectorError, match="would both be called a_q_4"):
        vectors.clean_netlist(".subckt csla16_central A VDD VSS\nC0 a_q[4] a_q_4 1f\n.ends\n")


@pytest.mark.parametrize("content", ["", "time v(clk)\n0 0\n1e-9 x\n"])
def test_missing_or_garbled_wave_file_fails(tmp_path, content):
    path = tmp_path / "waves.txt"
    if content:
        path.write_text(content)
    with pytest.raises(waves.WaveError):
        waves.read(path, ["v(clk)"])


def test_command_without_a_block_fails(tmp_path, capsys):
    from sprig import cli

    assert cli.main(["vectors", "table1", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "Icarus" in error and "extraction" in error and "not run" in error
    summary = json.loads((tmp_path / "vectors" / "summary.json").read_text())
    assert summary["failures"]
    assert "none" in (tmp_path / "vectors" / "table1.csv").read_text()


# the clock period

@pytest.mark.parametrize("delays", [[1234.5, 900.0, 1000.0], [900.0, 1000.0, 1234.5]])
def test_period_is_worst_delay_plus_setup_rounded_up(delays):
    assert vectors.period_ns(delays, 0.6267) == pytest.approx(1.9)


def test_period_on_the_grid_is_not_rounded_further():
    assert vectors.period_ns([1300.0, 800.0], 0.1) == pytest.approx(1.4)
    assert vectors.period_ns([800.0, 1300.0], 0.1001) == pytest.approx(1.5)


def test_period_without_every_delay_fails():
    with pytest.raises(vectors.VectorError):
        vectors.period_ns([1200.0, None], 0.6)


def test_setup_is_the_largest_of_the_flop_d_pins():
    setup = vectors.setup_ns(ROOT / "lib" / "sprig_typ_1p20V_25C.lib")
    assert 0 < setup < 1
    text = (ROOT / "lib" / "sprig_typ_1p20V_25C.lib").read_text()
    assert f"{setup:g}" in text


# the full run, from build/vectors

def built(name):
    path = BUILT / name
    assert path.is_file(), f"{path} is missing: run make vectors first"
    return path


def test_table1_csv_holds_six_correct_vectors():
    rows = list(csv.DictReader(built("table1.csv").open()))
    assert [int(row["vector"]) for row in rows] == [1, 2, 3, 4, 5, 6]
    for row, (number, a, b, ci) in zip(rows, vectors.VECTORS):
        want = vectors.result_text(*vectors.expected(a, b, ci))
        assert row["expected"] == want
        assert row["icarus"] == want, row
        assert row["ngspice"] == want, row
        assert 100 < float(row["ngspice_delay_ps"]) < 5000


def test_summary_has_no_failure_and_keeps_the_period_rule():
    summary = json.loads(built("summary.json").read_text())
    assert summary["failures"] == []
    period = summary["period"]
    delays = [summary["vectors"][str(number)]["first"]["delay_ps"] for number, *_ in vectors.VECTORS]
    assert period["worst_delay_ps"] == max(delays)
    assert period["period_ns"] == vectors.period_ns(delays, period["setup_ns"])
    assert math.isclose(period["setup_ns"], vectors.setup_ns(ROOT / "lib" / "sprig_typ_1p20V_25C.lib"))
    for number, *_ in vectors.VECTORS:
        assert summary["vectors"][str(number)]["second"]["period_ns"] == period["period_ns"]


def test_summary_holds_the_sta_ratio():
    sta = json.loads(built("summary.json").read_text())["sta"]
    assert 500 < sta["sta_ps"] < 5000 and 500 < sta["ngspice_ps"] < 5000
    assert sta["ratio"] == pytest.approx(sta["ngspice_ps"] / sta["sta_ps"], abs=1e-3)
    assert sta["miss"] == (sta["ratio"] > vectors.STA_MISS_RATIO)


@pytest.mark.parametrize("spice_ps, sta_ps, ratio, miss", [
    (1251.0, 1000.0, 1.251, True),
    (1250.0, 1000.0, 1.25, False),
    (1000.0, 1251.0, 0.799, False),
    (2543.6, 1873.6, 1.358, True),
])
def test_sta_ratio_and_its_bound(spice_ps, sta_ps, ratio, miss):
    assert vectors.sta_ratio(spice_ps, sta_ps) == (ratio, miss)


@pytest.mark.parametrize("spice_ps, sta_ps", [(None, 1000.0), (1000.0, 0.0), ("1.2n", 1000.0), (1000.0, -5.0)])
def test_sta_ratio_refuses_a_missing_or_garbled_delay(spice_ps, sta_ps):
    with pytest.raises(vectors.VectorError, match="not a positive number"):
        vectors.sta_ratio(spice_ps, sta_ps)


def test_a_miss_must_be_listed(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nbrief:check:sta_against_ngspice_other  a different row\n")
    assert not vectors.listed(vectors.STA_ROW, pending)
    pending.write_text(f"{vectors.STA_ROW}    ngspice over OpenSTA 1.358\n")
    assert vectors.listed(vectors.STA_ROW, pending)
    with pytest.raises(vectors.VectorError, match="pending list is missing"):
        vectors.listed(vectors.STA_ROW, tmp_path / "none")


def test_the_sta_path_is_the_carry_of_the_vector():
    # vector 2 sets every X, so the carry of bits 0 and 1 rises through CO2 into the stage multiplexers
    sta = json.loads(built("summary.json").read_text())["sta"]
    assert sta["vector"] == vectors.STA_VECTOR == 2
    pins = sta["pins"]
    for pin in ["dca1/CO2", "cmux0/X"] + [f"cmux{stage}/S" for stage in range(1, 5)] + ["carry_reg/D1"]:
        assert pin in pins, pin
    assert pins[0] in ("b_reg0/Q0", "b_reg0/Q1")
