"""Library views: Verilog delays from Liberty and the merged files"""

import json

import pytest

from sprig import ROOT, cli, pcells, template
from sprig.views import library, verilog

CASES = ROOT / "tests" / "cases"
RESULT = json.loads((CASES / "char_result_mux.json").read_text())
CELL = "sp_tgmux2_1"


@pytest.fixture
def fresh(tmp_path):
    """A build folder whose typical Liberty of sp_tgmux2_1 comes from the test result"""
    library.write_cell_liberty(RESULT, template.load(), tmp_path)
    return tmp_path


def test_specify_delays_come_from_the_second_slew_and_load(fresh):
    path = fresh / "lib" / RESULT["corner"]["name"] / f"{CELL}.lib"
    paths, entry = verilog.delays_from_liberty(path, CELL)
    assert entry == pytest.approx((0.0966, 0.0234))
    first = RESULT["arcs"][0]
    assert paths[0] == (None, first["related"], "X", pytest.approx(first["cell_rise"][1][1]),
                        pytest.approx(first["cell_fall"][1][1]))


def test_conditional_paths_in_the_model(fresh, tmp_path):
    delays, source = library.model_delays(CELL, fresh / "lib" / RESULT["corner"]["name"] / f"{CELL}.lib")
    declaration = pcells.CELLS[CELL]
    out = tmp_path / "model.v"
    verilog.write(CELL, declaration.PINS, declaration.FUNCTIONS, out, delays, source)
    text = out.read_text()
    assert "if (~A0 & A1) (S => X)" in text
    assert "(A0 => X) = (" in text
    assert "at input slew 0.0966 ns and load 0.0234 pF" in text


def test_cell_missing_from_liberty_gives_no_delays(fresh):
    assert verilog.delays_from_liberty(fresh / "lib" / RESULT["corner"]["name"] / f"{CELL}.lib",
                                       "sp_xnx2_1") is None


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(verilog.DelayError, match="not found"):
        verilog.delays_from_liberty(tmp_path / "none.lib", CELL)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { cell (sp_tgmux2_1) { area : ; ")
    with pytest.raises(verilog.DelayError, match="cannot parse"):
        verilog.delays_from_liberty(path, CELL)


def test_fresh_liberty_comes_before_the_committed_one(fresh):
    delays, source = cli.cell_delays(CELL, template.load(), fresh)
    assert str(fresh) in source


def test_committed_liberty_serves_a_clean_build(tmp_path):
    delays, source = cli.cell_delays(CELL, template.load(), tmp_path)
    assert delays and source.startswith("lib/sprig_typ_1p20V_25C.lib")


def test_views_without_a_result_fail(tmp_path):
    numbers = template.load()
    with pytest.raises(library.ViewError, match="not characterised"):
        library.write_liberty([CELL], numbers["corner"][0], numbers, tmp_path)


def store(folder, corner):
    """The test result filed as the characterisation of corner"""
    path = library.result_path(folder, CELL, corner)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(RESULT))


def test_result_of_another_corner_fails(tmp_path):
    slow = template.load()["corner"][1]
    store(tmp_path, slow)
    with pytest.raises(library.ViewError, match="another cell or corner"):
        library.read_result(tmp_path, CELL, slow)


def test_part_holds_only_its_cells(tmp_path):
    numbers = template.load()
    typical = numbers["corner"][0]
    store(tmp_path, typical)
    merged = library.write_liberty([CELL], typical, numbers, tmp_path).read_text()
    part = library.write_liberty([CELL], typical, numbers, tmp_path, "central")
    assert part == tmp_path / "lib" / "central" / "sprig_typ_1p20V_25C.lib"
    assert part.read_text() == merged


@pytest.mark.parametrize("name", ["../lib", "a/b", "Central"])
def test_part_name_must_be_plain(tmp_path, name):
    numbers = template.load()
    with pytest.raises(library.ViewError, match="plain configuration name"):
        library.write_liberty([CELL], numbers["corner"][0], numbers, tmp_path, name)


@pytest.mark.parametrize("text", ["[1, 2]", '{"cell": "sp_tgmux2_1", "corner": "typ"}'])
def test_result_that_is_no_record_fails(tmp_path, text):
    typical = template.load()["corner"][0]
    path = library.result_path(tmp_path, CELL, typical)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(library.ViewError, match="not a characterisation result"):
        library.read_result(tmp_path, CELL, typical)
