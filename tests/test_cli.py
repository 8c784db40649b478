"""sprig command line"""

from sprig import ROOT, cli


def test_unknown_cell_fails(capsys):
    assert cli.main(["cell", "sp_nothing_1"]) == 1
    assert "unknown cell sp_nothing_1" in capsys.readouterr().err


def test_wrong_kit_fails(capsys):
    assert cli.main(["--kit", "nokit", "cell", "sp_tgmux2_1"]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


def test_no_cell_named_fails(capsys):
    assert cli.main(["cell"]) == 1
    assert "name at least one cell" in capsys.readouterr().err


def test_cell_writes_its_views(tmp_path, capsys):
    assert cli.main(["cell", "sp_xnx2_1", "--out", str(tmp_path)]) == 0
    for path in ("gds/sp_xnx2_1.gds", "cdl/sp_xnx2_1.cdl", "lef/sp_xnx2_1.lef", "verilog/sp_xnx2_1.v"):
        assert (tmp_path / path).stat().st_size > 0
    assert "pin access" in capsys.readouterr().out


def test_missing_pdk_root_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["cell", "sp_tgmux2_1", "--out", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_corners_by_name_and_first_word():
    from sprig import template

    numbers = template.load()
    chosen = cli.corners("typ,slow_1p35V_125C", numbers)
    assert [corner["name"] for corner in chosen] == ["typ_1p20V_25C", "slow_1p35V_125C"]
    assert chosen[1]["process"] == "ss" and chosen[1]["vdd"] == 1.35


def test_ambiguous_or_unknown_corner_fails(capsys):
    assert cli.main(["char", "--corner", "fast", "sp_tgmux2_1"]) == 1
    assert "corner 'fast' is not one of" in capsys.readouterr().err
    assert cli.main(["char", "--corner", "nokit_corner", "sp_tgmux2_1"]) == 1


class Stop(Exception):
    pass


def _settle_of(monkeypatch, name):
    """The settling time that characterise_one hands the characteriser for one cell"""
    from sprig import template

    seen = {}

    def stub(cell, pins, functions, netlist, corner, grid, *rest):
        seen["settle_ns"] = grid["settle_ns"]
        raise Stop

    monkeypatch.setattr(cli.char_run, "characterise", stub)
    corner = template.load()["corner"][0]
    try:
        cli.characterise_one(name, corner, "build")
    except Stop:
        pass
    return seen["settle_ns"]


def test_cell_settling_time_overrides_the_template(monkeypatch):
    from sprig import pcells, template

    assert pcells.CELLS["sp_tgmux2_1"].SETTLE_NS is None
    assert _settle_of(monkeypatch, "sp_tgmux2_1") == template.load()["char"]["settle_ns"]
    assert pcells.CELLS["sp_xnx2_1"].SETTLE_NS > template.load()["char"]["settle_ns"]
    assert _settle_of(monkeypatch, "sp_xnx2_1") == pcells.CELLS["sp_xnx2_1"].SETTLE_NS
