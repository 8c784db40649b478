"""Template numbers against the kit's GDS"""

import copy

import pytest

from sprig import build, kitcheck, pcells


@pytest.mark.parametrize("cell", kitcheck.CELLS)
def test_template_matches_kit_cell(numbers, cell):
    print(f"comparing the template with {cell}")
    assert kitcheck.compare(numbers, cell) == []


def test_one_step_off_is_reported(numbers):
    changed = copy.deepcopy(numbers)
    changed["nwell"]["y"][0] = round(changed["nwell"]["y"][0] - 0.005, 3)
    differences = kitcheck.compare(changed, "sg13g2_inv_1")
    assert len(differences) == 1 and "nwell.y" in differences[0]


def test_contact_pitch_is_reported(numbers):
    changed = copy.deepcopy(numbers)
    changed["taps"]["contact_pitch"] = 0.96
    assert any("tap_contacts" in line for line in kitcheck.compare(changed, "sg13g2_nand2_1"))


def test_missing_kit_gds_fails(numbers, tmp_path):
    with pytest.raises(kitcheck.KitCheckError, match="kit GDS not found"):
        kitcheck.compare(numbers, "sg13g2_inv_1", gds=tmp_path / "none.gds")


def test_missing_kit_cell_fails(numbers):
    with pytest.raises(kitcheck.KitCheckError, match="no cell"):
        kitcheck.compare(numbers, "sg13g2_nokit_1")


@pytest.mark.parametrize("name", sorted(pcells.CELLS))
def test_library_cells_draw_the_template(numbers, name, tmp_path):
    path = tmp_path / f"{name}.gds"
    build.write_gds(name, path)
    assert kitcheck.compare(numbers, name, gds=path) == []
