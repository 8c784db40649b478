"""OpenSTA beside the chain_sp_dca_1 bench"""

import os
import re
import subprocess
import sys

import pytest

from sprig import ROOT

SCRIPT = ROOT / "benches" / "chain_sta.py"
FIGURES = {"chain_rise_ps": 373.1, "chain_fall_ps": 278.0, "restored_rise_ps": 322.9, "restored_fall_ps": 256.0,
           "drive_rise_ps": 32.7, "drive_fall_ps": 28.1}


def run(tmp_path, figures, corner="typ_1p20V_25C"):
    (tmp_path / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=corner)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=environment, timeout=300)
    return result, {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M)}


def test_ratios_over_the_committed_liberty(tmp_path):
    result, figures = run(tmp_path, FIGURES)
    assert result.returncode == 0, result.stderr
    for name in ("chain", "restored"):
        for edge in ("rise", "fall"):
            sta = figures[f"sta_{name}_{edge}_ps"]
            assert 50 < sta < 2000
            assert figures[f"{name}_{edge}_over_sta"] == pytest.approx(FIGURES[f"{name}_{edge}_ps"] / sta, rel=2e-3)


def test_a_rising_carry_is_not_timed_as_a_falling_one(tmp_path):
    _, figures = run(tmp_path, FIGURES)
    assert figures["sta_chain_rise_ps"] != pytest.approx(figures["sta_chain_fall_ps"], rel=0.02)


def test_missing_bench_figure_fails(tmp_path):
    partial = dict(FIGURES)
    del partial["drive_fall_ps"]
    result, _ = run(tmp_path, partial)
    assert result.returncode != 0 and "printed no drive_fall_ps" in result.stderr


def test_corner_without_liberty_fails(tmp_path):
    result, _ = run(tmp_path, FIGURES, corner="nokit_corner")
    assert result.returncode != 0 and "is missing" in result.stderr
