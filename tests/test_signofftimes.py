"""Sign-off times by check and fault"""

import json
import os

import pytest

from sprig import signofftimes


NONE = {"status": "n/a", "seconds": 0.0}


def write_run(folder, checks, faults=()):
    """A run folder with a report and one log pair a fault, at the given start and end times"""
    report = {"name": "central", "verdict": "SIGNOFF OPEN", "checks": dict(checks)}
    if faults:
        report["checks"]["faults"] = {"status": "pass", "seconds": 9.0,
                                      "items": [{"name": name, "status": "pass"} for name, _, _ in faults]}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report))
    for name, start, end in faults:
        fault = folder / "faults" / name
        fault.mkdir(parents=True)
        (fault / "patch.log.cmd").write_text("patch -p1\n")
        (fault / "run.log").write_text("SIGNOFF FAIL\n")
        os.utime(fault / "patch.log.cmd", (start, start))
        os.utime(fault / "run.log", (end, end))
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_check_first_in_both_orders(tmp_path, order):
    checks = [("logic", {"status": "pass", "seconds": 20.0}), ("arcs", {"status": "pass", "seconds": 35.5})]
    report = signofftimes.read_report(write_run(tmp_path, checks[::order] + [("faults", NONE)]))
    assert [row[0] for row in signofftimes.checks(report)] == ["arcs", "logic", "faults"]


@pytest.mark.parametrize("order", [1, -1])
def test_fault_time_from_its_logs_in_both_orders(tmp_path, order):
    faults = [("dca_s1_swap", 1000.0, 1020.0), ("dfrbp4_clkq_halved", 1000.0, 3438.0)][::order]
    folder = write_run(tmp_path, [("lvs", {"status": "pass", "seconds": 2.0})], faults)
    rows = signofftimes.faults(signofftimes.read_report(folder), folder)
    assert rows == [("dfrbp4_clkq_halved", "pass", 2438.0), ("dca_s1_swap", "pass", 20.0)]
    text = signofftimes.table(folder)
    assert "| dfrbp4_clkq_halved | pass | 2438 |" in text and "| lvs | pass | 2 |" in text


def test_missing_report_fails(tmp_path):
    with pytest.raises(signofftimes.TimesError, match="no report"):
        signofftimes.table(tmp_path)


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "SIGNOFF PASS", "checks": {')
    with pytest.raises(signofftimes.TimesError, match="not valid JSON"):
        signofftimes.table(tmp_path)


def test_report_without_verdict_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(signofftimes.TimesError, match="no verdict"):
        signofftimes.table(tmp_path)


@pytest.mark.parametrize("seconds", [None, -1.0, float("nan"), "12", True])
def test_check_without_a_time_fails(tmp_path, seconds):
    folder = write_run(tmp_path, [("drc", {"status": "pass", "seconds": seconds}), ("faults", NONE)])
    with pytest.raises(signofftimes.TimesError, match="drc has no time"):
        signofftimes.table(folder)


def test_fault_without_its_run_log_fails(tmp_path):
    folder = write_run(tmp_path, [("lvs", {"status": "pass", "seconds": 2.0})], [("dca_xn_cut", 10.0, 18.0)])
    (folder / "faults" / "dca_xn_cut" / "run.log").unlink()
    with pytest.raises(signofftimes.TimesError, match="run.log: missing"):
        signofftimes.table(folder)


def test_run_log_older_than_its_patch_fails(tmp_path):
    folder = write_run(tmp_path, [("lvs", {"status": "pass", "seconds": 2.0})], [("dca_xn_cut", 18.0, 10.0)])
    with pytest.raises(signofftimes.TimesError, match="older than its patch"):
        signofftimes.table(folder)


def test_faults_check_without_items_fails(tmp_path):
    folder = write_run(tmp_path, [("faults", {"status": "pass", "seconds": 3.0, "items": []})])
    with pytest.raises(signofftimes.TimesError, match="lists no fault"):
        signofftimes.table(folder)


def test_configuration_without_faults_has_no_fault_table(tmp_path):
    folder = write_run(tmp_path, [("faults", {"status": "n/a", "seconds": 0.0})])
    assert "| Fault |" not in signofftimes.table(folder)


def test_report_without_a_faults_check_fails(tmp_path):
    folder = write_run(tmp_path, [("lvs", {"status": "pass", "seconds": 2.0})])
    with pytest.raises(signofftimes.TimesError, match="no faults check"):
        signofftimes.table(folder)
