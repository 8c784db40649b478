"""Schematic reader and CDL writer"""

import pytest

from sprig import ROOT, pcells
from sprig.views import cdl

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("name", sorted(pcells.CELLS))
def test_schematic_ports_follow_the_pins(name, tmp_path):
    out = tmp_path / f"{name}.cdl"
    cdl.write(ROOT / "cells" / f"{name}.spice", name, pcells.CELLS[name].PINS, out)
    text = out.read_text()
    assert f".SUBCKT {name} " + " ".join(pcells.CELLS[name].PINS) in text
    assert " w=" in text and text.rstrip().endswith(".ENDS")


def test_ports_in_another_order_fail(tmp_path):
    pins = dict(reversed(list(pcells.CELLS["sp_tgmux2_1"].PINS.items())))
    with pytest.raises(cdl.SchematicError, match="differ from the cell's pins"):
        cdl.write(ROOT / "cells" / "sp_tgmux2_1.spice", "sp_tgmux2_1", pins, tmp_path / "out.cdl")


def test_unclosed_subckt_fails():
    with pytest.raises(cdl.SchematicError, match="has no .ends"):
        cdl.devices(CASES / "schematic_no_ends.spice", "sp_tgmux2_1")


def test_unknown_model_fails():
    with pytest.raises(cdl.SchematicError, match="nfet_made_up"):
        cdl.devices(CASES / "schematic_unknown_model.spice", "sp_tgmux2_1")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cdl.SchematicError, match="schematic not found"):
        cdl.devices(tmp_path / "none.spice", "sp_tgmux2_1")


@pytest.mark.parametrize("text, um", [("0.42u", 0.42), ("130n", 0.13), ("4.2e-7", 0.42)])
def test_lengths(text, um):
    assert cdl.length(text) == pytest.approx(um)


def test_garbled_length_fails():
    with pytest.raises(cdl.SchematicError, match="cannot read the length"):
        cdl.length("wide")
