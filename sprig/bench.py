"""Characterisation cost table"""

import math
from pathlib import Path

from sprig import read_json

# core-minutes of each cell at the two CI corners together
SHARES = {
    "sp_tgmux2_1": 2,
    "sp_tgmux2_2": 2,
    "sp_xnx2_1": 2,
    "sp_dca0_1": 2,
    "sp_cbuf_4": 2,
    "sp_dca_1": 3,
    "sp_dfrbp4_1": 8,
    "sp_dfrbp4_2": 8,
    "sp_sdfrbp4_1": 8,
    "sp_dfrbp2_1": 5,
}


class BenchError(Exception):
    pass


def share(cell):
    if cell not in SHARES:
        raise BenchError(f"no share of characterisation time is set for {cell}; "
                         f"the table has {', '.join(sorted(SHARES))}")
    return SHARES[cell]


def cost_path(out, cell, corner):
    return Path(out) / "char" / cell / corner / "cost.json"


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_cost(out, cell, corner):
    path = cost_path(out, cell, corner)

    # load the record
    cost = read_json(path, BenchError, f"no cost of {cell} at {corner}; characterise it with sprig bench-char")

    # check every field
    if not isinstance(cost, dict):
        raise BenchError(f"{path}: not a cost record")
    if cost.get("cell") != cell or cost.get("corner") != corner:
        raise BenchError(f"{path}: holds {cost.get('cell')} at {cost.get('corner')}, not {cell} at {corner}")
    for key in ("wall_s", "cpu_s"):
        if not number(cost.get(key)) or cost[key] <= 0:
            raise BenchError(f"{path}: {key} is missing or not a positive number")
    parts = cost.get("parts_s")
    if not isinstance(parts, dict) or not all(number(value) and value >= 0 for value in parts.values()):
        raise BenchError(f"{path}: parts_s is missing or not a table of seconds")
    return cost


def parts_text(parts):
    if not parts:
        return "none reported"
    return ", ".join(f"{name} {seconds:.1f}" for name, seconds in parts.items())


def table(cells, corners, out):
    """Markdown tables of the runs and of each cell's total against its share"""
    if len(set(corners)) != 2:
        raise BenchError(f"the shares hold for two corners, not {', '.join(corners) or 'none'}")
    cells = sorted(set(cells))
    shares = {cell: share(cell) for cell in cells}
    costs = {(cell, corner): read_cost(out, cell, corner) for cell in cells for corner in corners}

    # one row for each run
    lines = ["# Characterisation cost", "",
             "| Cell | Corner | Core-minutes | Wall (s) | Parts (s) |", "|---|---|---|---|---|"]
    for cell in cells:
        for corner in corners:
            cost = costs[cell, corner]
            lines.append(f"| {cell} | {corner} | {cost['cpu_s'] / 60:.2f} | {cost['wall_s']:.1f} | "
                         f"{parts_text(cost['parts_s'])} |")

    # one row for each cell, against its share
    lines += ["", f"| Cell | Core-minutes at {' and '.join(corners)} | Share | Result |", "|---|---|---|---|"]
    total, budget = 0.0, 0
    for cell in cells:
        minutes = sum(costs[cell, corner]["cpu_s"] for corner in corners) / 60
        verdict = "met" if minutes <= shares[cell] else "over"
        lines.append(f"| {cell} | {minutes:.2f} | {shares[cell]} | {verdict} |")
        total += minutes
        budget += shares[cell]
    lines += ["", f"The cells took {total:.2f} core-minutes against shares of {budget}."]
    return "\n".join(lines) + "\n"


def write_table(cells, corners, out, path):
    text = table(cells, corners, out)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text
