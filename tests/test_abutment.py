"""Abutment check"""

import itertools
import shutil
from collections import Counter

import klayout.db as db
import pytest

from sprig import ROOT, abutment, build, cli

LEFT = ["sp_tgmux2_1", "sp_xnx2_1", "sp_dca_1"]
RIGHT = ["sp_dfrbp4_1"]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for name in LEFT + RIGHT:
        print(f"[test] building {name}")
        paths[name] = folder / f"{name}.gds"
        build.write_gds(name, paths[name])
    return paths


def junctions(array):
    """x in um of every place where two cells of one slot meet"""
    places = []
    for first, second in zip(array.placements, array.placements[1:]):
        if first.row == second.row and first.y == second.y:
            end = round(first.x + array.widths[first.cell], 3)
            if abs(end - second.x) < 1e-6:
                places.append(end)
    return places


def test_placements_cover_every_order_and_flip(cells, tmp_path):
    array = abutment.build(LEFT, RIGHT, cells, tmp_path)

    # count the slots against an independent list
    wanted = set()
    for a, b in itertools.product(LEFT, RIGHT):
        for left, right in ((a, b), (b, a)):
            for left_flip in ("R0", "MY"):
                for right_flip in ("R0", "MY"):
                    wanted.add((left, right, left_flip, right_flip))
    assert len(wanted) == len(LEFT) * len(RIGHT) * 2 * 4
    placed = [(pair.left, pair.right, pair.left_flip, pair.right_flip) for pair in array.pairs]
    assert len(placed) == len(wanted)
    assert set(placed) == wanted

    # read the written array back and count its instances by row and orientation
    layout = db.Layout()
    layout.read(str(array.path))
    top = layout.cell(abutment.TOP)
    seen = Counter()
    height = 3780
    for instance in top.each_inst():
        box = instance.cell.bbox_per_layer(layout.layer(189, 4)).transformed(instance.trans)
        seen[(box.bottom // height, instance.cell.name, str(instance.trans).split()[0])] += 1
    slots = len(wanted)
    for name in LEFT:
        for orientation in ("r0", "m90"):
            assert seen[(0, name, orientation)] == 4, (name, orientation)
        for row in (-1, 1):
            for orientation in ("m0", "r180"):
                assert seen[(row, name, orientation)] == 4, (row, name, orientation)
    for name in RIGHT:
        for orientation in ("r0", "m90"):
            assert seen[(0, name, orientation)] == slots / 2
    assert sum(seen.values()) == 3 * 2 * slots
    print(f"[test] {slots} slots, {sum(seen.values())} instances")


def test_planted_overlap_fails(cells, tmp_path, rules):
    # copy sp_tgmux2_1 and put a Metal1 bar across its right edge, beside the neighbour's Metal1
    layout = db.Layout()
    layout.read(str(cells["sp_tgmux2_1"]))
    cell = layout.cell("sp_tgmux2_1")
    width = cell.bbox_per_layer(layout.layer(189, 4)).width()
    bar = db.Box(width - 50, 500, width + 150, 1100)
    metal = layout.layer(8, 0)

    # keep the bar clear of the cell's own Metal1, so that only a neighbour can break the rule
    spacing = round(rules["M1_b"] * 1000)
    near = db.Region(cell.begin_shapes_rec(metal)) & db.Region(bar.enlarged(spacing, spacing))
    assert near.is_empty()
    cell.shapes(metal).insert(bar)
    planted = tmp_path / "planted"
    planted.mkdir()
    layout.write(str(planted / "sp_tgmux2_1.gds"))
    shutil.copy(cells["sp_xnx2_1"], planted / "sp_xnx2_1.gds")

    # run the back-end deck alone, which holds M1.b, and read its report against the same array
    out = tmp_path / "run"
    gds = {name: planted / f"{name}.gds" for name in ("sp_tgmux2_1", "sp_xnx2_1")}
    back = [run for run in abutment.RUNS if run[0] == "back"]
    array, reports = abutment.check(["sp_tgmux2_1"], ["sp_xnx2_1"], gds, out, runs=back)
    assert not reports[0].failure, reports[0].failure
    found = Counter()
    for report in reports:
        found.update(report.items)
    print(f"[test] planted bar: {dict(found)}")
    assert found["M1.b"] > 0

    # every item sits at a junction
    places = junctions(array)
    for report in reports:
        for rule, x, y in report.spots:
            assert x is not None, rule
            assert min(abs(x - place) for place in places) < 0.5, (rule, x, y)


@pytest.mark.parametrize("items, failure", [(1, ""), (0, "klayout exited with 1")])
def test_command_line_fails_on_an_item_or_a_failed_run(monkeypatch, tmp_path, capsys, items, failure):
    def found(left, right, gds, out, numbers=None, runs=abutment.RUNS):
        reports = [abutment.Report(name) for name, _, _ in runs]
        reports[0].items["M1.b"] = items
        reports[1].failure = failure
        return abutment.Array(tmp_path / "a.gds", [], [], [], {}), reports

    monkeypatch.setattr(abutment, "check", found)
    assert cli.main(["abut", "--left", "sp_tgmux2_1", "--right", "sp_xnx2_1", "--out", str(tmp_path)]) == 1
    assert "abutment fails" in capsys.readouterr().err


def test_missing_gds_fails(cells, tmp_path, capsys):
    gds = dict(cells, sp_dca_1=tmp_path / "nothing.gds")
    with pytest.raises(abutment.AbutmentError, match="GDS of sp_dca_1 not found"):
        abutment.build(LEFT, RIGHT, gds, tmp_path)

    # the command line says so and exits with 1
    pattern = str(tmp_path / "{cell}.gds")
    assert cli.main(["abut", "--left", "sp_tgmux2_1", "--right", "sp_dfrbp4_1", "--gds", pattern,
                     "--out", str(tmp_path / "out")]) == 1
    assert "not found" in capsys.readouterr().err


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space</description></category>
 </categories>
 <cells><cell><name>abutment</name></cell></cells>
 <items>
{items} </items>
</report-database>
"""
ITEM = """  <item><category>'M1.b'</category><cell>abutment</cell>
   <values><value>edge-pair: (2.88,0.5;2.88,1.1)/(3.04,1.01;3.04,0.5)</value></values></item>
"""


def test_reports_are_read_strictly(tmp_path):
    clean = tmp_path / "clean.lyrdb"
    clean.write_text(REPORT.format(items=""))
    report = abutment.read_report(clean)
    assert report.count == 0 and report.rules == 1

    one = tmp_path / "one.lyrdb"
    one.write_text(REPORT.format(items=ITEM))
    report = abutment.read_report(one)
    assert report.items == {"M1.b": 1}
    assert report.spots == [("M1.b", 2.88, 0.5)]

    # cut off, empty, sectionless and missing reports all fail
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text(REPORT.format(items=ITEM)[:300])
    with pytest.raises(abutment.AbutmentError, match="not a readable report"):
        abutment.read_report(garbled)
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("")
    with pytest.raises(abutment.AbutmentError, match="not a readable report"):
        abutment.read_report(empty)
    sectionless = tmp_path / "sectionless.lyrdb"
    sectionless.write_text(REPORT.format(items="").replace(" <items>\n </items>\n", ""))
    with pytest.raises(abutment.AbutmentError, match="section is missing"):
        abutment.read_report(sectionless)
    with pytest.raises(abutment.AbutmentError, match="no report"):
        abutment.read_report(tmp_path / "absent.lyrdb")


def test_failed_deck_run_fails(cells, tmp_path):
    array = abutment.build(["sp_tgmux2_1"], ["sp_xnx2_1"], cells, tmp_path)
    deck = tmp_path / "deck.drc"
    deck.write_text("")

    # a run that exits non-zero, and one that exits cleanly without a report
    name, _, options = abutment.RUNS[0]
    report = abutment.run_deck(name, deck, options, array.path, tmp_path, "false")
    assert report.failure.startswith("klayout exited with 1")
    assert not report.clean
    report = abutment.run_deck(name, deck, options, array.path, tmp_path, "true")
    assert "no report" in report.failure
    assert not report.clean
    report = abutment.run_deck(name, tmp_path / "absent.drc", options, array.path, tmp_path, "true")
    assert "deck not found" in report.failure
