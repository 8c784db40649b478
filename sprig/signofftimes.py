"""Sign-off times by check and fault"""

import math
from pathlib import Path

from sprig import read_json


class TimesError(Exception):
    pass


def read_report(folder):
    path = Path(folder) / "report.json"
    report = read_json(path, TimesError, "no report; run signoff first")
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or not report.get("verdict"):
        raise TimesError(f"{path}: no verdict or checks")
    return report


def checks(report, path="report.json"):
    """Each check with its status and wall seconds, slowest first"""
    rows = []
    for name, check in report["checks"].items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        if not isinstance(seconds, (int, float)) or isinstance(seconds, bool) or not math.isfinite(seconds) \
                or seconds < 0:
            raise TimesError(f"{path}: check {name} has no time")
        rows.append((name, check.get("status", "?"), float(seconds)))
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def fault_seconds(folder, name):
    """Wall time of one fault, from its patch to the last line of its run log"""
    start = Path(folder) / "faults" / name / "patch.log.cmd"
    end = Path(folder) / "faults" / name / "run.log"
    for path in (start, end):
        if not path.is_file():
            raise TimesError(f"{path}: missing, so the time of fault {name} is unknown")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"fault {name}: its run log is older than its patch")
    return seconds


def faults(report, folder):
    """Each planted fault with its verdict and wall seconds, slowest first"""
    check = report["checks"].get("faults")
    if not isinstance(check, dict) or not check.get("status"):
        raise TimesError(f"{folder}: the report has no faults check")
    if check["status"] == "n/a":
        return []
    items = check.get("items")
    if not isinstance(items, list) or not items:
        raise TimesError(f"{folder}: the faults check lists no fault")
    rows = []
    for item in items:
        if not isinstance(item, dict) or not item.get("name"):
            raise TimesError(f"{folder}: a fault item has no name")
        rows.append((item["name"], item.get("status", "?"), fault_seconds(folder, item["name"])))
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def table(folder):
    """Markdown tables of one configuration's run"""
    report = read_report(folder)
    name = report.get("name", Path(folder).name)
    lines = [f"{name}: {report['verdict']}", "", "| Check | Status | Wall (s) |", "|---|---|---|"]
    lines += [f"| {check} | {status} | {seconds:.0f} |" for check, status, seconds in checks(report, folder)]
    rows = faults(report, folder)
    if rows:
        lines += ["", "| Fault | Status | Wall (s) |", "|---|---|---|"]
        lines += [f"| {fault} | {status} | {seconds:.0f} |" for fault, status, seconds in rows]
    return "\n".join(lines) + "\n"
