"""X to XN skew of sp_xnx2_1: the bench against the characterised A and B to X and XN arcs"""

import re
import subprocess

import pytest

from sprig import ROOT, draw
from sprig.char import deck
from test_crosscheck import typical

BUILD = ROOT / "build"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
WIRE_PF = 0.0015
# the bench's input ramp, 0 to 100% in 83 ps, as a 20 to 80% slew
RAMP_SLEW_NS = 0.083 * 0.6
# each edge within 15% or 15 ps
TOLERANCE, TOLERANCE_PS = 0.15, 15.0

# the eight single-input edges of the bench: input, its new level, the other input's level
EDGES = [("A", 1, 0), ("A", 0, 0), ("B", 1, 0), ("B", 0, 0), ("B", 1, 1), ("B", 0, 1), ("A", 0, 1), ("A", 1, 1)]


def parse(path):
    from liberty.parser import parse_liberty

    assert path.is_file(), f"{path} is missing: run make views first"
    return parse_liberty(path.read_text())


def interpolate(group, slew, load):
    """Bilinear value of a 2D table at (slew, load), which must lie on its grid"""
    slews = list(group.get_array("index_1")[0])
    loads = list(group.get_array("index_2")[0])
    values = group.get_array("values")

    def bracket(axis, value):
        if not axis[0] <= value <= axis[-1]:
            raise AssertionError(f"{value} lies outside the table's grid {axis[0]} to {axis[-1]}")
        index = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= value) - 1))
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    i, s = bracket(slews, slew)
    j, t = bracket(loads, load)
    low = values[i][j] * (1 - t) + values[i][j + 1] * t
    high = values[i + 1][j] * (1 - t) + values[i + 1][j + 1] * t
    return low * (1 - s) + high * s


def arc(cell, output, pin, when):
    for timing in cell.get_group("pin", output).get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == pin and str(timing["when"]).strip('"') == when:
            return timing
    raise AssertionError(f"no arc {pin} to {output} when {when}")


def estimate(library, kit, swap=False):
    """XN's delay less X's at each of the bench's edges from the Liberty tables; swap takes X's other edge"""
    cell = library.get_group("cell", "sp_xnx2_1")
    dca = library.get_group("cell", "sp_dca_1")
    buffer = kit.get_group("cell", "sg13g2_buf_1")
    loads = {name: float(dca.get_group("pin", name)["capacitance"]) + WIRE_PF for name in ("X", "XN")}
    pin_load = {name: float(cell.get_group("pin", name)["capacitance"]) for name in ("A", "B")}
    # the bench puts the A pin of sp_dca_1 on A as well
    pin_load["A"] += float(dca.get_group("pin", "A")["capacitance"])
    driver = next(t for t in buffer.get_group("pin", "X").get_groups("timing"))
    lags, rows = [], []
    for pin, level, other in EDGES:
        edge = "rise" if level else "fall"
        slew = interpolate(driver.get_group(f"{edge}_transition"), RAMP_SLEW_NS, pin_load[pin])
        other_pin = "B" if pin == "A" else "A"
        when = other_pin if other else f"!{other_pin}"
        times = {}
        for output in ("X", "XN"):
            x_rises = (level != other)
            rises = x_rises if output == "X" else not x_rises
            if swap and output == "X":
                rises = not rises
            group = arc(cell, output, pin, when).get_group("cell_rise" if rises else "cell_fall")
            times[output] = interpolate(group, slew, loads[output])
        lag = (times["XN"] - times["X"]) * 1e3
        rows.append(f"{pin} {edge} with {other_pin} = {other}: X {times['X'] * 1e3:.1f} ps, "
                    f"XN {times['XN'] * 1e3:.1f} ps, XN later by {lag:.1f} ps")
        lags.append(lag)
    return lags, rows


def bench(tmp_path):
    corner = typical()
    kit = draw.kit_root()
    cells = []
    text = (kit / KIT_SPICE).read_text()
    cells.append(re.search(r"^\.subckt sg13g2_buf_1 .*?^\.ends", text, flags=re.M | re.S).group(0))
    for name in ("sp_xnx2_1", "sp_dca_1"):
        path = BUILD / "extracted" / f"{name}.spice"
        assert path.is_file(), f"{path} is missing: run make views first"
        cells.append(path.read_text())
    (tmp_path / "cells.spice").write_text("\n".join(cells) + "\n")
    body = (ROOT / "benches" / "xskew_sp_xnx2_1.sp").read_text().splitlines()
    header = [f".lib {kit / deck.MODELS} {deck.SECTIONS[corner['process']]}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}", ".include cells.spice"]
    (tmp_path / "run.sp").write_text("\n".join(body[:1] + header + body[1:]) + "\n")
    (tmp_path / ".spiceinit").write_text(deck.spiceinit(kit))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=deck.environment())
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M)}
    keys = ["skew_ps"] + [f"xn_lag_ps_{edge}" for edge in range(1, len(EDGES) + 1)]
    missing = [key for key in keys if key not in figures]
    assert not missing, f"the bench printed no {', '.join(missing)}:\n{result.stdout[-2000:]}"
    return figures["skew_ps"], [figures[key] for key in keys[1:]]


def close(measured, expected):
    """Within 15% of the expected value or 15 ps, whichever is larger"""
    return abs(measured - expected) <= max(TOLERANCE_PS, TOLERANCE * abs(expected))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    corner = typical()["name"]
    library = parse(BUILD / "lib" / f"sprig_{corner}.lib")
    kit = parse(draw.kit_root() / KIT_LIB.format(corner=corner))
    expected, rows = estimate(library, kit)
    swapped, _ = estimate(library, kit, swap=True)
    skew, measured = bench(tmp_path_factory.mktemp("xskew"))
    for row, lag in zip(rows, measured):
        print(f"{row}; bench {lag:.1f} ps")
    assert skew == pytest.approx(largest_lag(measured), abs=0.1)
    return expected, swapped, skew, measured


def largest_lag(lags):
    return max(abs(lag) for lag in lags)


@pytest.mark.parametrize("lags", [[3.0, -12.0, 7.0], [7.0, -12.0, 3.0]])
def test_largest_lag_in_both_orders(lags):
    assert largest_lag(lags) == 12.0


def test_bound_just_past_each_limit():
    # 15 ps holds below 100 ps of lag, 15% above it
    assert close(65.0, 50.0) and not close(65.1, 50.0)
    assert close(170.0, 200.0) and not close(169.9, 200.0)


def test_table_off_its_grid_fails():
    class Table:
        def get_array(self, key):
            return {"index_1": [[0.1, 0.2]], "index_2": [[0.01, 0.02]], "values": [[1.0, 2.0], [3.0, 4.0]]}[key]

    assert interpolate(Table(), 0.15, 0.015) == pytest.approx(2.5)
    with pytest.raises(AssertionError, match="outside the table's grid"):
        interpolate(Table(), 0.25, 0.015)


def test_bench_skew_against_the_largest_liberty_lag(runs):
    expected, swapped, skew, _ = runs
    largest = largest_lag(expected)
    print(f"bench {skew:.1f} ps, Liberty {largest:.1f} ps, with X's other edge {largest_lag(swapped):.1f} ps")
    assert not close(skew, largest_lag(swapped)), "the edges are too close here to tell a swap"
    assert close(skew, largest)


# listed in signoff/pending as brief:check:xskew_edges
@pytest.mark.xfail(strict=True, reason="X and XN of sp_xnx2_1 switch within 16 ps of each other, and the Liberty "
                   "delays of each, about 200 ps, differ from the bench by up to 21 ps at single edges")
def test_bench_lags_against_the_liberty_arcs_edge_by_edge(runs):
    expected, swapped, _, measured = runs
    assert not all(close(m, s) for m, s in zip(measured, swapped)), "the edges are too close here to tell a swap"
    assert all(close(m, e) for m, e in zip(measured, expected))
