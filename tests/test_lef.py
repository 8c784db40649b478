"""LEF writer"""

import re

import klayout.db as db
import pytest

from sprig import draw, pcells
from sprig.views import lef


def _read(path):
    text = path.read_text()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()
    names = re.findall(r"^  PIN (\S+)$", text, flags=re.M)
    return text, tuple(float(v) for v in size), names


def test_lef_of_tgmux(tgmux, numbers, tmp_path):
    layout, cell = tgmux
    path = tmp_path / "sp_tgmux2_1.lef"
    lef.write(layout, cell, numbers, pcells.CELLS["sp_tgmux2_1"].PINS, path)
    text, size, names = _read(path)
    assert size == (2.88, 3.78)
    assert names == ["A0", "A1", "S", "X", "VDD", "VSS"]
    assert "SITE CoreSite ;" in text and "OBS" in text


def test_pin_the_layout_does_not_draw_fails(tgmux, numbers, tmp_path):
    layout, cell = tgmux
    declared = dict(pcells.CELLS["sp_tgmux2_1"].PINS, Z="OUTPUT")
    with pytest.raises(lef.LefError, match="pin Z is not drawn"):
        lef.write(layout, cell, numbers, declared, tmp_path / "out.lef")


def test_pin_the_cell_does_not_declare_fails(tgmux, numbers, tmp_path):
    layout, cell = tgmux
    declared = {k: v for k, v in pcells.CELLS["sp_tgmux2_1"].PINS.items() if k != "S"}
    with pytest.raises(lef.LefError, match="draws pin S"):
        lef.write(layout, cell, numbers, declared, tmp_path / "out.lef")


def _probe(numbers, rules, label=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    canvas = draw.Canvas(layout, cell, numbers, rules)
    canvas.row(1.44)
    canvas.pin("A", 0.375, 1.535, 0.585, 1.825, label=label)
    return layout, cell


def test_pin_shape_without_label_fails(numbers, rules, tmp_path):
    layout, cell = _probe(numbers, rules, label=False)
    with pytest.raises(lef.LefError, match="has no label"):
        lef.write(layout, cell, numbers, {"A": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}, tmp_path / "out.lef")


def test_label_off_its_pin_fails(numbers, rules, tmp_path):
    layout, cell = _probe(numbers, rules)
    text = db.Text("B", db.Trans(1200, 1700))
    cell.shapes(layout.layer(*numbers["layers"]["metal1_text"])).insert(text)
    with pytest.raises(lef.LefError, match="label B is not on a Metal1 pin shape"):
        lef.write(layout, cell, numbers, {"A": "INPUT", "B": "INPUT", "VDD": "INOUT", "VSS": "INOUT"},
                  tmp_path / "out.lef")


def test_antenna_areas_match_a_hand_calculation(tgmux, numbers):
    layout, cell = tgmux
    regions, _ = lef.pin_regions(layout, cell, numbers)
    areas = lef.antenna_areas(layout, cell, numbers, regions)

    # S drives the inverter and one gate of each transmission gate, all 0.13 um long
    assert areas["S"] == (pytest.approx(0.13 * (0.42 + 0.60 + 0.60 + 0.80)), 0)

    # X is the 0.38 um diffusion between the gate columns, in the 0.60 um NMOS and 0.80 um PMOS
    assert areas["X"] == (0, pytest.approx(0.38 * (0.60 + 0.80)))

    # A0 is the 0.34 um diffusion left of the first gate column
    assert areas["A0"] == (0, pytest.approx(0.34 * (0.60 + 0.80)))
