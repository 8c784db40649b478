"""Pin access on the routing grid"""

import klayout.db as db
import pytest

from sprig import build, draw, pcells, pins


def _probe(numbers, rules, shift_x=0.0, shift_y=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    canvas = draw.Canvas(layout, cell, numbers, rules)
    canvas.row(1.44)

    # the smallest pin that holds a Via1 at (0.48, 1.68)
    canvas.pin("A", 0.375 + shift_x, 1.535 + shift_y, 0.585 + shift_x, 1.825 + shift_y)
    return layout, cell


def test_pin_on_a_track_crossing_passes(numbers, rules):
    layout, cell = _probe(numbers, rules)
    assert pins.check(layout, cell, numbers, rules, {"A": "INPUT"}) == {"A": [(0.48, 1.68)]}


@pytest.mark.parametrize("shift_x, shift_y", [(0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005)])
def test_pin_one_grid_step_off_fails(numbers, rules, shift_x, shift_y):
    layout, cell = _probe(numbers, rules, shift_x, shift_y)
    with pytest.raises(pins.PinError, match="holds no Via1"):
        pins.check(layout, cell, numbers, rules, {"A": "INPUT"})


def test_pin_not_drawn_fails(numbers, rules):
    layout, cell = _probe(numbers, rules)
    with pytest.raises(pins.PinError, match="pin B is not drawn"):
        pins.check(layout, cell, numbers, rules, {"A": "INPUT", "B": "INPUT"})


@pytest.mark.parametrize("name", sorted(pcells.CELLS))
def test_every_library_pin_reaches_the_grid(numbers, rules, name):
    layout, cell = build.layout(name)
    points = pins.check(layout, cell, numbers, rules, pcells.CELLS[name].PINS)
    print(name, points)
    signals = [pin for pin in pcells.CELLS[name].PINS if pin not in ("VDD", "VSS")]
    assert sorted(points) == sorted(signals)
