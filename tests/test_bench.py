"""Characterisation cost table"""

import json
import subprocess
import sys

import pytest

from sprig import ROOT, bench, cli, template

CASES = ROOT / "tests" / "cases"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]


def total_row(text, cell):
    found = [line for line in text.splitlines() if line.startswith(f"| {cell} | ") and line.count("|") == 5]
    assert len(found) == 1, f"{cell} has {len(found)} total rows"
    return [field.strip() for field in found[0].strip("|").split("|")]


def test_cell_just_over_its_share_is_over():
    text = bench.table(["sp_tgmux2_1"], CORNERS, CASES / "bench_costs")
    assert total_row(text, "sp_tgmux2_1") == ["sp_tgmux2_1", "2.01", "2", "over"]


def test_cell_exactly_at_its_share_is_met():
    text = bench.table(["sp_xnx2_1"], CORNERS, CASES / "bench_costs")
    assert total_row(text, "sp_xnx2_1") == ["sp_xnx2_1", "2.00", "2", "met"]


def test_cell_just_under_its_share_is_met():
    text = bench.table(["sp_dca_1"], CORNERS, CASES / "bench_costs")
    assert total_row(text, "sp_dca_1") == ["sp_dca_1", "2.99", "3", "met"]


def test_two_cells_in_either_order_give_the_same_table():
    forward = bench.table(["sp_tgmux2_1", "sp_xnx2_1"], CORNERS, CASES / "bench_costs")
    backward = bench.table(["sp_xnx2_1", "sp_tgmux2_1"], CORNERS, CASES / "bench_costs")
    assert forward == backward
    assert total_row(forward, "sp_tgmux2_1")[3] == "over"
    assert total_row(forward, "sp_xnx2_1")[3] == "met"
    assert "4.01 core-minutes against shares of 4" in forward


def test_run_rows_give_core_minutes_and_wall_time():
    text = bench.table(["sp_xnx2_1"], CORNERS, CASES / "bench_costs")
    assert "| sp_xnx2_1 | typ_1p20V_25C | 0.83 | 51.4 | none reported |" in text
    assert "| sp_xnx2_1 | slow_1p08V_125C | 1.17 | 71.1 | none reported |" in text


def test_flip_flop_parts_appear_in_the_table():
    text = bench.table(["sp_dfrbp4_1"], CORNERS, CASES / "bench_costs")
    assert ("| sp_dfrbp4_1 | typ_1p20V_25C | 13.02 | 790.2 | "
            "leakage 21.5, delay tables 310.2, constraints 440.7 |") in text
    assert ("| sp_dfrbp4_1 | slow_1p08V_125C | 12.53 | 760.9 | "
            "leakage 19.0, delay tables 298.4, constraints 432.1 |") in text
    assert total_row(text, "sp_dfrbp4_1") == ["sp_dfrbp4_1", "25.55", "8", "over"]


def test_table_is_written_to_its_file(tmp_path):
    path = tmp_path / "bench" / "char.md"
    text = bench.write_table(["sp_dca_1", "sp_dfrbp4_1"], CORNERS, CASES / "bench_costs", path)
    assert path.read_text() == text
    assert text.startswith("# Characterisation cost\n")


@pytest.mark.parametrize("case, message", [
    ("bench_missing", "no cost of sp_tgmux2_1 at slow_1p08V_125C"),
    ("bench_garbled", "not valid JSON"),
    ("bench_zero", "cpu_s is missing or not a positive number"),
    ("bench_swapped", "holds sp_tgmux2_1 at typ_1p20V_25C, not sp_tgmux2_1 at slow_1p08V_125C"),
])
def test_missing_or_garbled_cost_fails_naming_its_file(case, message):
    with pytest.raises(bench.BenchError) as error:
        bench.table(["sp_tgmux2_1"], CORNERS, CASES / case)
    assert str(CASES / case / "char" / "sp_tgmux2_1" / "slow_1p08V_125C" / "cost.json") in str(error.value)
    assert message in str(error.value)


def test_parts_that_are_not_seconds_fail():
    with pytest.raises(bench.BenchError, match="typ_1p20V_25C/cost.json: parts_s is missing or not a table"):
        bench.table(["sp_dfrbp4_1"], CORNERS, CASES / "bench_bad_parts")


def test_unknown_cell_fails():
    with pytest.raises(bench.BenchError, match="no share of characterisation time is set for sp_nothing_1"):
        bench.table(["sp_tgmux2_1", "sp_nothing_1"], CORNERS, CASES / "bench_costs")


def test_one_corner_fails():
    with pytest.raises(bench.BenchError, match="the shares hold for two corners"):
        bench.table(["sp_tgmux2_1"], CORNERS[:1], CASES / "bench_costs")


def test_bench_char_refuses_a_cell_without_share_before_characterising(monkeypatch, capsys):
    monkeypatch.setattr(bench, "SHARES", {"sp_tgmux2_1": 2})
    monkeypatch.setattr(cli, "characterise_all", lambda *args, **kwargs: pytest.fail("characterised"))
    assert cli.main(["bench-char", "sp_xnx2_1"]) == 1
    assert "no share of characterisation time is set for sp_xnx2_1" in capsys.readouterr().err


BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4:\n    pass\n"


def run_stub(result, monkeypatch, tmp_path):
    """characterise_one on sp_tgmux2_1 with a characteriser that burns CPU in a child process"""

    def stub(cell, pins, functions, netlist, corner, grid, kit_root, folder, *rest):
        subprocess.run([sys.executable, "-c", BURN], check=True)
        folder.mkdir(parents=True, exist_ok=True)
        return result

    monkeypatch.setattr(cli.char_run, "characterise", stub)
    monkeypatch.setattr(cli.library, "write_cell_liberty", lambda *args: tmp_path / "sp_tgmux2_1.lib")
    corner = template.load()["corner"][0]
    answer = cli.characterise_one("sp_tgmux2_1", corner, tmp_path)
    cost = json.loads((tmp_path / "char" / "sp_tgmux2_1" / corner["name"] / "cost.json").read_text())
    return answer, cost, corner


def test_characterise_one_counts_its_children(monkeypatch, tmp_path):
    answer, cost, corner = run_stub({}, monkeypatch, tmp_path)
    assert set(cost) == {"cell", "corner", "wall_s", "cpu_s", "parts_s"}
    assert cost["cell"] == "sp_tgmux2_1" and cost["corner"] == corner["name"]
    assert cost["cpu_s"] >= 0.4
    assert cost["wall_s"] >= 0.4
    assert cost["parts_s"] == {}
    assert answer[3] == pytest.approx(cost["wall_s"], abs=1e-3)
    assert answer[4] == pytest.approx(cost["cpu_s"], abs=1e-3)


def test_characterise_one_takes_deltas_in_a_reused_process(monkeypatch, tmp_path):
    first = run_stub({}, monkeypatch, tmp_path)[1]
    second = run_stub({}, monkeypatch, tmp_path)[1]
    assert first["cpu_s"] >= 0.4 and second["cpu_s"] >= 0.4
    assert second["cpu_s"] < 0.8


def test_characterise_one_copies_the_parts(monkeypatch, tmp_path):
    parts = {"leakage": 1.5, "delay tables": 20.25, "constraints": 30.0}
    cost = run_stub({"seconds": parts}, monkeypatch, tmp_path)[1]
    assert cost["parts_s"] == parts
    assert list(cost["parts_s"]) == list(parts)
