"""sp_tgmux2_1 Liberty against a single-cell ngspice run with ngspice's own measurements"""

import re
import subprocess

import pytest

from sprig import ROOT, draw, template
from sprig.char import deck

CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
CELL = "sp_tgmux2_1"

# A0 to X at the smallest slew and largest load, where rise and fall differ by 17%
SLEW_INDEX, LOAD_INDEX = 0, 6


def typical():
    return next(c for c in template.load()["corner"] if c["process"] == "tt")


def liberty_cell():
    from liberty.parser import parse_liberty

    path = BUILD / "lib" / typical()["name"] / f"{CELL}.lib"
    assert path.is_file(), f"{path} is missing: run make views first"
    return parse_liberty(path.read_text()).get_group("cell", CELL)


def simulate(tmp_path, slew_ns, load_pf, a1):
    corner = typical()
    netlist = BUILD / "extracted" / f"{CELL}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make views first"
    kit = draw.kit_root()
    vdd = corner["vdd"]
    body = (CASES / "crosscheck_tgmux2.sp").read_text()
    for word, level in (("HALF", 0.5), ("LOW", 0.2), ("HIGH", 0.8)):
        body = body.replace(word, f"{level * vdd:.6g}")
    body = body.splitlines()
    header = [f".lib {kit / deck.MODELS} {deck.SECTIONS[corner['process']]}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']} slew={slew_ns}n load={load_pf}p a1={a1 * corner['vdd']}",
              f".include {netlist}"]
    folder = tmp_path / f"a1_{a1}"
    folder.mkdir()
    (folder / "run.sp").write_text("\n".join(body[:1] + header + body[1:]) + "\n")
    (folder / ".spiceinit").write_text(deck.spiceinit(kit))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=deck.environment())
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M)}
    for key in ("rise_delay", "fall_delay", "rise_slew", "fall_slew", "charge_rise", "charge_fall"):
        assert key in figures, f"ngspice printed no {key}:\n{result.stdout[-2000:]}"
    print(f"A1 = {a1}: " + ", ".join(f"{key} = {value:.4g}" for key, value in figures.items()))
    return figures, corner["vdd"]


def test_delay_entry_and_data_pin_capacitance(tmp_path):
    cell = liberty_cell()
    timing = next(t for t in cell.get_group("pin", "X").get_groups("timing")
                  if str(t["related_pin"]).strip('"') == "A0")
    table = {key: timing.get_group(key).get_array("values")[SLEW_INDEX][LOAD_INDEX]
             for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    slews = timing.get_group("cell_rise").get_array("index_1")[0]
    loads = timing.get_group("cell_rise").get_array("index_2")[0]

    # the table holds the slower of the two A1 states
    runs = [simulate(tmp_path, slews[SLEW_INDEX], loads[LOAD_INDEX], a1) for a1 in (0, 1)]
    vdd = runs[0][1]
    worst = {key: max(figures[key] for figures, _ in runs) * 1e9
             for key in ("rise_delay", "fall_delay", "rise_slew", "fall_slew")}
    print(f"table rise {table['cell_rise']:.4g} ns, fall {table['cell_fall']:.4g} ns; "
          f"ngspice rise {worst['rise_delay']:.4g} ns, fall {worst['fall_delay']:.4g} ns")
    assert abs(table["cell_fall"] - table["cell_rise"]) > 0.1 * table["cell_rise"], "the edges are too close here"
    assert table["cell_rise"] == pytest.approx(worst["rise_delay"], rel=0.03, abs=0.001)
    assert table["cell_fall"] == pytest.approx(worst["fall_delay"], rel=0.03, abs=0.001)
    assert table["rise_transition"] == pytest.approx(worst["rise_slew"], rel=0.03, abs=0.001)
    assert table["fall_transition"] == pytest.approx(worst["fall_slew"], rel=0.03, abs=0.001)

    # charge over swing at the smallest load and second slew, as the characteriser takes it
    (tmp_path / "capacitance").mkdir()
    runs = [simulate(tmp_path / "capacitance", slews[1], loads[0], a1) for a1 in (0, 1)]
    charge = max(-figures["charge_rise"] for figures, _ in runs)
    capacitance = charge / vdd * 1e12
    pin = cell.get_group("pin", "A0")
    print(f"A0 rise_capacitance {float(pin['rise_capacitance']):.4g} pF; ngspice {capacitance:.4g} pF")
    assert float(pin["rise_capacitance"]) == pytest.approx(capacitance, rel=0.03)
