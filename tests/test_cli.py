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
