"""Repeated characterisation of sp_tgmux2_1"""

from sprig import ROOT, cli, template

BUILD = ROOT / "build"
CELL = "sp_tgmux2_1"


def test_two_runs_give_the_same_liberty(tmp_path):
    netlist = BUILD / "extracted" / f"{CELL}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract first"
    corner = cli.corners("typ", template.load())[0]

    # characterise twice into folders of their own
    texts = []
    for run in ("first", "second"):
        out = tmp_path / run
        print(f"{CELL} at {corner['name']}, {run} run in {out}", flush=True)
        _, _, path, wall, _ = cli.characterise_one(CELL, corner, out, netlist_pattern=str(netlist))
        print(f"    {path} in {wall:.1f} s", flush=True)
        texts.append(path.read_bytes())

    # compare the Liberty files byte for byte
    assert texts[0], "the first run wrote an empty Liberty file"
    same = texts[0] == texts[1]
    print(f"Liberty files of {len(texts[0])} and {len(texts[1])} bytes, {'equal' if same else 'different'}")
    assert same, "two runs on the same sources gave different Liberty files"
