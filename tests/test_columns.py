"""Column placement of the flip-flop layout"""

import klayout.db as db
import pytest

from sprig import draw
from sprig.pcells import dfrbp4
from sprig.pcells.columns import Bit, Diffusion, Gate, Post, Section, Shape, Space


@pytest.fixture()
def canvas(numbers, rules):
    layout = db.Layout()
    layout.dbu = 0.001
    return draw.Canvas(layout, layout.create_cell("probe"), numbers, rules)


def bit(canvas, parts, tracks=None):
    n0, p1 = canvas.device_rows()
    return Bit(canvas, parts, tracks or {"A": 1.37, "B": 1.78}, {"G": 0.84}, n0, p1)


def metal(x0, y0, x1, y1, net):
    return Shape("metal1", x0, y0, x1, y1, net)


# least distance between two columns
def test_gap_keeps_metal1_spacing(canvas):
    gap = bit(canvas, []).least_gap([metal(-0.08, 1.0, 0.08, 2.0, "A")], [metal(-0.08, 1.5, 0.08, 2.5, "B")])
    assert gap == pytest.approx(0.16 + 0.18)


def test_gap_ignores_shapes_a_spacing_apart_in_y(canvas):
    placer = bit(canvas, [])
    clear = placer.least_gap([metal(-0.08, 1.0, 0.08, 1.2, "A")], [metal(-0.08, 1.38, 0.08, 2.0, "B")])
    close = placer.least_gap([metal(-0.08, 1.0, 0.08, 1.2, "A")], [metal(-0.08, 1.375, 0.08, 2.0, "B")])
    assert clear == 0.0
    assert close == pytest.approx(0.34)


def test_gap_ignores_one_net(canvas):
    assert bit(canvas, []).least_gap([metal(-0.08, 1.0, 0.08, 2.0, "A")], [metal(-0.08, 1.5, 0.08, 2.5, "A")]) == 0


def test_gap_takes_the_widest_pair_in_either_order(canvas):
    placer = bit(canvas, [])
    narrow = metal(-0.08, 1.0, 0.08, 2.0, "A")
    wide = metal(-0.2, 1.0, 0.2, 2.0, "A")
    other = metal(-0.08, 1.5, 0.08, 2.5, "B")
    assert placer.least_gap([narrow, wide], [other]) == pytest.approx(0.2 + 0.08 + 0.18)
    assert placer.least_gap([wide, narrow], [other]) == pytest.approx(0.2 + 0.08 + 0.18)


def test_gap_keeps_the_router_clear_of_metal2(canvas):
    keepout = Shape("keepout2", -0.1, 0.0, 0.1, 0.84, "P")
    pad = Shape("metal2", -0.36, 0.74, 0.36, 0.94, "G")
    assert bit(canvas, []).least_gap([pad], [keepout]) == pytest.approx(0.36 + 0.1 + 0.21)


# placement and drawing
def test_unknown_track_fails(canvas):
    parts = [Section([Diffusion("VSS", "VDD"), Gate("Z", "Z"), Diffusion("VSS", "VDD")], wn=0.42, wp=0.42)]
    with pytest.raises(draw.DrawError, match="Z has no Metal2 track"):
        bit(canvas, parts).place(0.0)


def test_split_pads_too_close_fail(canvas):
    parts = [Section([Diffusion("VSS", "VDD"), Gate("A", "B"), Diffusion("VSS", "VDD")], wn=0.42, wp=0.42)]
    with pytest.raises(draw.DrawError, match="too close"):
        bit(canvas, parts, {"A": 1.68, "B": 1.78}).place(0.0)


def test_cut_gate_ends_the_other_row(canvas):
    parts = [Section([Diffusion("VSS", "VDD"), Gate("A", None, cut=True), Diffusion("VSS", "VDD")],
                     wn=0.42, wp=0.42)]
    placed, drawn = bit(canvas, parts).draw(1.0, dry=True)
    strips = sorted(box for layer, _, box in drawn if layer == "activ")
    assert len(strips) == 3
    assert sum(1 for box in strips if box[1] > 2.0) == 2


def test_post_lands_on_the_pitch(canvas):
    parts = [Space(0.3), Post("A", 0.84, 0.48)]
    placed = bit(canvas, parts).place(0.1)
    assert placed[0][1] == pytest.approx(0.48)


def test_mirror_reflects_about_the_axis(canvas):
    parts = [Space(0.26), Section([Diffusion("VSS", "VDD"), Gate("A", "A"), Diffusion("VSS", "VDD")],
                                  wn=0.42, wp=0.42)]
    _, plain = bit(canvas, parts).draw(2.0, dry=True)
    _, mirrored = bit(canvas, parts).draw(2.0, mirror=2.0, dry=True)
    assert max(box[2] for _, _, box in mirrored) <= 2.0 + 1e-9
    assert min(box[0] for _, _, box in plain) >= 2.0 - 1e-9


# pins of the flip-flop
def test_pin_tab_needs_room(canvas):
    cell = dfrbp4.Dfrbp4()
    crowded = [("metal1", "D0", (1.0, 1.2, 1.2, 1.5))] + [
        ("metal1", "X", (x / 10, 0.0, x / 10 + 0.05, 3.78)) for x in range(0, 40)]
    assert cell.pin_tab(canvas, crowded, "D0", (0, 0)) is None


def test_pin_tab_reaches_a_track_crossing(canvas):
    cell = dfrbp4.Dfrbp4()
    tab = cell.pin_tab(canvas, [("metal1", "D0", (0.9, 1.2, 1.1, 1.5))], "D0", (0, 0))
    riser, across = tab
    crossings = [k * 0.48 for k in range(10) if across[0] + 0.105 - 1e-9 <= k * 0.48 <= across[2] - 0.105 + 1e-9]
    assert crossings
    assert across[1] < 0.84 < across[3] or across[1] < 2.94 < across[3]
    assert riser[0] <= 1.0 <= riser[2]
