"""Re-simulation of one Liberty entry of sp_xnx2_1"""

import re

import pytest

from sprig import ROOT, entrycheck, template

BUILD_LIB = ROOT / "build" / "lib" / "sprig_typ_1p20V_25C.lib"
COMMITTED_LIB = ROOT / "lib" / "sprig_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "sp_xnx2_1.spice"
CASES = ROOT / "tests" / "cases"
CORNER = "typ_1p20V_25C"

# the entry that a 0.7 scaling got past the arcs check of signoff: positions count from 0
ENTRY = dict(cell="sp_xnx2_1", related="B", output="X", when="!A", table="fall_transition", slew_index=6,
             load_index=4)
SCALE = 0.7


def typical():
    return entrycheck.corner_of(CORNER, template.load())


def read(path, **changes):
    return entrycheck.read_entry(path, **{**ENTRY, **changes}, corner=typical())


def scaled_copy(source, target, factor):
    """The Liberty with ENTRY multiplied by factor; every other line unchanged"""
    lines = source.read_text().splitlines(keepends=True)

    # find the cell, the pin, the timing group and the table in order
    def after(start, pattern, stop=None):
        for number in range(start, len(lines)):
            if stop and number > start and re.search(stop, lines[number]):
                break
            if re.search(pattern, lines[number]):
                return number
        raise AssertionError(f"{source}: no line matches {pattern!r} after line {start + 1}")

    cell = after(0, rf"^\s*cell \({ENTRY['cell']}\)")
    pin = after(cell, rf"^\s*pin \({ENTRY['output']}\)", r"^\s*cell \(")
    timing = pin
    while True:
        timing = after(timing + 1, r"^\s*timing \(\)", r"^\s*pin \(")
        head = "".join(lines[timing:timing + 6])
        if f'related_pin : "{ENTRY["related"]}";' in head and f'when : "{ENTRY["when"]}";' in head:
            break
    table = after(timing, rf"^\s*{ENTRY['table']} \(", r"^\s*timing \(\)")
    values = after(table, r"^\s*values \(")
    row = values + 1 + ENTRY["slew_index"]

    # scale the one number
    numbers = re.findall(r"[-0-9.e]+", lines[row].split('"')[1])
    numbers[ENTRY["load_index"]] = f"{float(numbers[ENTRY['load_index']]) * factor:.6g}"
    indent = lines[row][:len(lines[row]) - len(lines[row].lstrip())]
    tail = lines[row].split('"')[2]
    lines[row] = f'{indent}"{", ".join(numbers)}"{tail}'
    target.write_text("".join(lines))
    return target


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """One ngspice run of the entry on the built Liberty and netlist, shared by the tests below"""
    for path, step in ((BUILD_LIB, "make views"), (NETLIST, "make extract")):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run {step} first, because this check reads what the build wrote")
    folder = tmp_path_factory.mktemp("entry")
    print(f"simulating {ENTRY} at {CORNER} in {folder}")
    entry, verdict = entrycheck.check(BUILD_LIB, **ENTRY, netlist=NETLIST, corner_name=CORNER, folder=folder)
    print(verdict.message)
    return entry, verdict


# the built entry and a scaled copy
def test_true_entry_passes(simulated):
    entry, verdict = simulated
    print(f"{entry.table} at {entry.slew_ns} ns and {entry.load_pf} pF: {verdict.message}")
    assert verdict.passed, verdict.message


def test_scaled_entry_fails(simulated, tmp_path):
    entry, verdict = simulated
    copy = scaled_copy(BUILD_LIB, tmp_path / "scaled.lib", SCALE)
    scaled = read(copy)
    print(f"copy holds {scaled.value_ns} ns where the build wrote {entry.value_ns} ns")
    assert scaled.value_ns == pytest.approx(entry.value_ns * SCALE, rel=1e-5)
    assert (scaled.slew_ns, scaled.load_pf) == (entry.slew_ns, entry.load_pf)
    result = entrycheck.compare(scaled.value_ns, verdict.simulated_ns)
    print(result.message)
    assert not result.passed
    assert f"{scaled.value_ns * 1e3:.1f} ps" in result.message
    assert f"{verdict.simulated_ns * 1e3:.1f} ps" in result.message


# bounds of the compare step
@pytest.mark.parametrize("sign", [1, -1])
def test_share_just_past_and_just_inside(sign):
    simulated = 1.0
    outside = entrycheck.compare(simulated * (1 + sign * 0.0502), simulated)
    inside = entrycheck.compare(simulated * (1 + sign * 0.0498), simulated)
    print(outside.message)
    print(inside.message)
    assert not outside.passed
    assert inside.passed


@pytest.mark.parametrize("sign", [1, -1])
def test_floor_just_past_and_just_inside(sign):
    # 5% of 20 ps is 1 ps, so the 2 ps floor rules
    simulated = 0.020
    outside = entrycheck.compare(simulated + sign * 0.0021, simulated)
    inside = entrycheck.compare(simulated + sign * 0.0019, simulated)
    print(outside.message)
    print(inside.message)
    assert not outside.passed
    assert inside.passed


def test_share_is_taken_of_the_simulation():
    assert entrycheck.compare(1.0, 1.0526).passed
    assert not entrycheck.compare(1.0526, 1.0).passed


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "1.0"])
def test_compare_refuses_what_is_not_a_number(value):
    with pytest.raises(entrycheck.EntryError, match="not a number"):
        entrycheck.compare(value, 1.0)
    with pytest.raises(entrycheck.EntryError, match="not a number"):
        entrycheck.compare(1.0, value)


# inputs that stop the check
def test_missing_liberty(tmp_path):
    with pytest.raises(entrycheck.EntryError, match="cannot read the Liberty"):
        read(tmp_path / "none.lib")


def test_garbled_liberty():
    with pytest.raises(entrycheck.EntryError, match="cannot parse"):
        read(CASES / "liberty_garbled.lib")


@pytest.mark.parametrize("changes, says", [
    (dict(cell="sp_nocell_1"), "cell sp_nocell_1 is missing"),
    (dict(output="Y"), "no output pin Y"),
    (dict(related="C"), "no input pin C"),
    (dict(when=None), "arc B to X when None is missing"),
    (dict(when="!B"), "is missing"),
    (dict(table="rise_power"), "not one of"),
    (dict(slew_index=7), "position 7 lies off index_1"),
    (dict(load_index=-1), "position -1 lies off index_2"),
])
def test_missing_cell_arc_table_or_entry(changes, says):
    with pytest.raises(entrycheck.EntryError, match=re.escape(says)):
        read(COMMITTED_LIB, **changes)


def test_corner_other_than_the_liberty():
    corner = entrycheck.corner_of("slow_1p08V_125C", template.load())
    with pytest.raises(entrycheck.EntryError, match="nom_voltage"):
        entrycheck.read_entry(COMMITTED_LIB, **ENTRY, corner=corner)
    with pytest.raises(entrycheck.EntryError, match="nocorner"):
        entrycheck.corner_of("nocorner", template.load())


def test_missing_netlist(tmp_path):
    with pytest.raises(entrycheck.EntryError, match="not found"):
        entrycheck.simulate(read(COMMITTED_LIB), tmp_path / "none.spice", typical(), tmp_path / "run")


def test_ngspice_failure(tmp_path):
    with pytest.raises(entrycheck.EntryError, match="ngspice failed"):
        entrycheck.simulate(read(COMMITTED_LIB), CASES / "netlist_xnx2_unknown_model.spice", typical(),
                            tmp_path / "run")


def test_missing_crossing(tmp_path):
    with pytest.raises(entrycheck.EntryError, match="does not fall through"):
        entrycheck.simulate(read(COMMITTED_LIB), CASES / "netlist_xnx2_stuck.spice", typical(), tmp_path / "run")
