"""Repeated characterisation of sp_tgmux2_1"""

from sprig import ROOT, cli, template
from sprig.views import library

BUILD = ROOT / "build"
CELL = "sp_tgmux2_1"


def test_two_runs_give_the_same_liberty(tmp_path):
    netlist = BUILD / "extracted" / f"{CELL}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract first"
    corner = cli.corners("typ", template.load())[0]

    # take the first run from the build, which make char writes before the tests
    result = library.result_path(BUILD, CELL, corner)
    assert result.is_file(), f"{result} is missing: run make char first, because the build holds the first run"
    library.read_result(BUILD, CELL, corner)

    # characterise a second time into a folder of its own
    print(f"{CELL} at {corner['name']}, second run in {tmp_path}", flush=True)
    _, _, path, wall, _ = cli.characterise_one(CELL, corner, tmp_path, netlist_pattern=str(netlist))
    print(f"    {path} in {wall:.1f} s", flush=True)

    # find the build's Liberty where the second run wrote its own
    built = BUILD / path.relative_to(tmp_path)
    assert built.is_file(), f"{built} is missing: run make char first, because the build holds the first run"
    assert built.stat().st_mtime >= netlist.stat().st_mtime, \
        f"{built} is older than {netlist}: run make char again, because the first run must use the same netlist"
    print(f"    first run {built}", flush=True)

    # compare the Liberty files byte for byte
    texts = [built.read_bytes(), path.read_bytes()]
    assert texts[0], "the first run wrote an empty Liberty file"
    same = texts[0] == texts[1]
    print(f"Liberty files of {len(texts[0])} and {len(texts[1])} bytes, {'equal' if same else 'different'}")
    assert same, f"{built} and a second run on the same sources differ (a build older than the sources also differs)"
