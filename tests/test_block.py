"""csla16_central: generator, proof and routed block"""

import copy
import json

import pytest

from sprig import ROOT
from sprig.block import flow, rtl

BLOCK = ROOT / "build" / "block" / "csla16_central"
LIBRARIES = [flow.platform_libs("typ"), ROOT / "build" / "lib" / "sprig_typ_1p20V_25C.lib"]


@pytest.mark.parametrize("width, first_tgs, points", [
    (2, 1, []), (3, 1, [1]), (4, 1, [1]), (5, 1, [1, 3]),
    (2, 0, []), (3, 0, []), (4, 0, [2]), (5, 0, [2]),
])
def test_pairs_follow_every_second_carry_tg(width, first_tgs, points):
    assert rtl.restoring_points(width, first_tgs, 2) == points


def test_interval_moves_the_pairs():
    assert rtl.restoring_points(5, 1, 1) == [0, 1, 2, 3]
    assert rtl.restoring_points(5, 1, 3) == [2]
    with pytest.raises(rtl.RtlError, match="at least 1"):
        rtl.restoring_points(5, 1, 0)


@pytest.mark.parametrize("split", [[], [2, 0, 3], [2, 2.5]])
def test_bad_split_fails(split):
    with pytest.raises(rtl.RtlError):
        rtl.stages(split)


def test_split_must_fill_registers():
    with pytest.raises(rtl.RtlError, match="whole sp_dfrbp4_1"):
        rtl.central("csla16_central", [2, 3])


def test_unknown_adder_fails():
    with pytest.raises(rtl.RtlError, match="no such adder"):
        rtl.central("nokit_adder")


def test_central_cell_counts():
    counts = rtl.counts(rtl.central())
    assert counts == {"sp_dfrbp4_1": 13, "sp_xnx2_1": 16, "sp_dca_1": 16, "sp_tgmux2_1": 21,
                      "sg13g2_inv_1": 16, "sg13g2_buf_4": 5}


def test_core_adds():
    print("proving the core of csla16_central in Yosys")
    assert rtl.prove(rtl.central(), LIBRARIES)


def test_miswired_carry_fails_the_proof():
    # swap A and CI1 of a bit inside a stage, which the six Table 1 vectors do not see
    adder = copy.deepcopy(rtl.central())
    for cell, name, pins in adder.instances:
        if name == "dca9":
            pins["A"], pins["CI1"] = pins["CI1"], pins["A"]
    with pytest.raises(rtl.RtlError, match="not proved"):
        rtl.prove(adder, LIBRARIES)


def test_missing_liberty_fails_the_proof(tmp_path):
    with pytest.raises(rtl.RtlError, match="not proved"):
        rtl.prove(rtl.central(), [tmp_path / "missing.lib"])


@pytest.mark.parametrize("found, words", [
    ({"sp_dca_1": 15}, "15 in the final database against 16"),
    ({"sp_dca_1": 17}, "17 in the final database against 16"),
    ({"sp_dca_1": 16, "sg13g2_buf_4": 4}, "fewer than the RTL's 5"),
])
def test_counts_must_match(found, words):
    problems = flow.count_problems({"sp_dca_1": 16, "sg13g2_buf_4": 5}, {"sg13g2_buf_4": 5, **found})
    assert any(words in problem for problem in problems), problems


def test_flow_may_add_kit_cells():
    assert flow.count_problems({"sp_dca_1": 16, "sg13g2_buf_4": 5}, {"sp_dca_1": 16, "sg13g2_buf_4": 8}) == []


def test_liberty_must_be_read_at_both_corners(tmp_path):
    log = tmp_path / "3_place.log"
    log.write_text("read_liberty -corner typ /x/build/lib/sprig_typ_1p20V_25C.lib\n")
    assert flow.liberty_problems(tmp_path) == ["the flow logs never read sprig_slow_1p08V_125C.lib at corner slow"]
    log.write_text(log.read_text() + "read_liberty -corner slow /x/build/lib/sprig_slow_1p08V_125C.lib\n")
    assert flow.liberty_problems(tmp_path) == []
    assert flow.liberty_problems(tmp_path / "none") == [f"{tmp_path / 'none'}: no flow logs"]


def test_path_through_dca_must_be_timed(tmp_path):
    assert len(flow.path_problems(tmp_path)) == 2
    for corner in ("typ", "slow"):
        (tmp_path / f"sta_{corner}_dca.rpt").write_text("   0.128    0.874 ^ dca0/CO1 (sp_dca_1)\n"
                                                        "            1.970   data arrival time\n")
    assert flow.path_problems(tmp_path) == []
    (tmp_path / "sta_slow_dca.rpt").write_text("No paths found.\n")
    assert flow.path_problems(tmp_path) == [f"{tmp_path / 'sta_slow_dca.rpt'}: no timed path through sp_dca_1"]


def test_summary_is_read_strictly(tmp_path):
    path = tmp_path / "summary.json"
    with pytest.raises(flow.BlockError, match="no block summary"):
        flow.read_summary(path)
    path.write_text("{ garbled")
    with pytest.raises(flow.BlockError, match="not valid JSON"):
        flow.read_summary(path)
    path.write_text(json.dumps({"instances": 3}))
    with pytest.raises(flow.BlockError, match="has no core_um"):
        flow.read_summary(path)


def test_routed_block_holds_the_rtl():
    # read the block that make block routed in this build
    print(f"reading {BLOCK}")
    summary = flow.read_summary(BLOCK / "summary.json")
    adder = rtl.central()
    flow.check(adder, summary, BLOCK / "orfs" / "logs" / "ihp-sg13g2" / "csla16_central" / "base", BLOCK)
    assert summary["open_supplies"] == []
    for cell, count in rtl.counts(adder).items():
        if cell.startswith("sp_"):
            assert summary["masters"][cell] == count


def lef_sizes(*paths):
    sizes, macro = {}, None
    for path in paths:
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == ["MACRO"]:
                macro = words[1]
            elif words[:1] == ["SIZE"] and macro:
                sizes[macro] = float(words[1]) * float(words[3])
    return sizes


def test_cell_area_against_the_lef_sizes():
    # add up each master's LEF size by count, apart from OpenROAD's own sum
    summary = flow.read_summary(BLOCK / "summary.json")
    sizes = lef_sizes(flow.flow_home() / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef",
                      ROOT / "build" / "lef" / "sprig.lef")
    area = sum(sizes[cell] * count for cell, count in summary["masters"].items() if "fill" not in cell)
    print(f"cell area {area:.3f} um2 from the LEF sizes, {summary['cell_area_um2']} um2 from the database")
    assert area == pytest.approx(float(summary["cell_area_um2"]), abs=0.01)
    assert summary["core_um"][0] * summary["core_um"][1] > area
