"""Cell widths against the width rows"""

import shutil

import pytest

from sprig import ROOT, build, width

CASES = ROOT / "tests" / "cases"
BOUNDARY = [189, 4]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    build.write_gds("sp_tgmux2_1", folder / "sp_tgmux2_1.gds")
    return str(folder / "{cell}.gds")


def test_binding_met_and_stretch_missed(gds):
    rows = width.judge(CASES / "limits_widths.toml", gds, ["sp_tgmux2_1"], BOUNDARY)
    assert rows == [("sp_tgmux2_1_width", 2.88, 2.88, False, True),
                    ("sp_tgmux2_1_width_stretch", 2.88, 2.40, True, False)]


def test_just_past_the_binding_row_fails(gds):
    with pytest.raises(width.WidthError, match="sp_tgmux2_1_width 2.88 um"):
        width.judge(CASES / "limits_just_under.toml", gds, ["sp_tgmux2_1"], BOUNDARY)


def test_locked_rows_hold_for_the_built_cells(gds):
    rows = width.judge(ROOT / "signoff" / "central.limits.toml", gds, ["sp_tgmux2_1"], BOUNDARY)
    assert [row[0] for row in rows if not row[3]] == ["sp_tgmux2_1_width"]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(width.WidthError, match="layout not found"):
        width.judge(CASES / "limits_widths.toml", str(tmp_path / "{cell}.gds"), ["sp_tgmux2_1"], BOUNDARY)


def test_garbled_limits_fail(gds):
    with pytest.raises(width.WidthError, match="not valid TOML"):
        width.judge(CASES / "template_garbled.toml", gds, ["sp_tgmux2_1"], BOUNDARY)


def test_limits_without_width_rows_fail(gds):
    with pytest.raises(width.WidthError, match="no width rows"):
        width.judge(CASES / "limits_no_widths.toml", gds, ["sp_tgmux2_1"], BOUNDARY)


def test_layout_without_boundary_fails(gds, tmp_path):
    shutil.copy(gds.format(cell="sp_tgmux2_1"), tmp_path / "sp_tgmux2_1.gds")
    with pytest.raises(width.WidthError, match="no prBoundary"):
        width.judge(CASES / "limits_widths.toml", str(tmp_path / "{cell}.gds"), ["sp_tgmux2_1"], [189, 9])
