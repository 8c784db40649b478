"""Abutment check between cell groups"""

import itertools
import re
import shlex
import shutil
import subprocess
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from sprig import draw, template

DECK = "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
MAXIMAL = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
TOP = "abutment"
FLIPS = ("R0", "MY")
ORIENTATIONS = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0, "R180": db.Trans.R180}
UPSIDE_DOWN = {"R0": "MX", "MY": "R180"}

# Keep the slots 10 sites apart, well past the 1.8 um NWell spacing (NW.b1), so that every
# violation belongs to the junctions of one slot.
GAP_SITES = 10
MOST_SLOTS = 500

# the kit's decks as signoff runs them on its abutment array
COMMON = (("top_cell", TOP), ("topcell", TOP), ("thr", "1"), ("threads", "1"))
RUNS = (
    ("back", DECK, (("run_mode", "flat"), ("log", "/dev/null"), ("no_recommended", "false"), ("no_feol", "true"))),
    ("extra", MAXIMAL, (("run_mode", "flat"), ("log", "/dev/null"), ("no_recommended", "false"))),
    ("front", DECK, (("run_mode", "deep"), ("log", "/dev/null"), ("no_recommended", "false"), ("no_beol", "true"),
                     ("no_offgrid", "true"), ("no_angle", "true"), ("no_pin", "true"), ("no_forbidden", "true"))),
)
NUMBER_PAIR = re.compile(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)")


class AbutmentError(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    left: str
    right: str
    left_flip: str
    right_flip: str


@dataclass(frozen=True)
class Placement:
    row: str
    cell: str
    orientation: str
    x: float
    y: float


@dataclass
class Array:
    path: Path
    pairs: list
    slots: list
    placements: list
    widths: dict


@dataclass
class Report:
    name: str
    rules: int = 0
    items: Counter = field(default_factory=Counter)
    spots: list = field(default_factory=list)
    failure: str = ""

    @property
    def count(self):
        return sum(self.items.values())

    @property
    def clean(self):
        return not self.failure and self.count == 0


def pairs(group_a, group_b):
    """Every cell of one group beside every cell of the other, both orders, every horizontal flip"""
    result = []
    for a, b in itertools.product(group_a, group_b):
        for left, right in ((a, b), (b, a)):
            for left_flip, right_flip in itertools.product(FLIPS, FLIPS):
                result.append(Pair(left, right, left_flip, right_flip))
    return result


def read_cell(layout, name, path, numbers):
    """Copy one cell from its GDS into layout; its width in dbu"""
    path = Path(path)
    if not path.is_file():
        raise AbutmentError(f"{path}: GDS of {name} not found")
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise AbutmentError(f"{path}: cannot read ({error})") from None
    cell = source.cell(name)
    if cell is None:
        raise AbutmentError(f"{path}: no cell {name}")
    if abs(source.dbu - layout.dbu) > 1e-12:
        raise AbutmentError(f"{path}: database unit {source.dbu} differs from {layout.dbu}")

    # check the frame against the row
    boundary = cell.bbox_per_layer(source.layer(*numbers["layers"]["boundary"]))
    if boundary.empty():
        raise AbutmentError(f"{path}: {name} has no prBoundary")
    height = draw.um(numbers["row"]["height"])
    site = draw.um(numbers["row"]["site_width"])
    if boundary.height() != height or boundary.width() % site:
        raise AbutmentError(f"{path}: {name} is {boundary.width()} by {boundary.height()} dbu, "
                            f"not whole {site} dbu sites by the {height} dbu row")

    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target, boundary


def place(top, cell, boundary, orientation, x, y):
    """Put the cell's prBoundary in the given orientation with its lower left corner at x, y"""
    rotation = db.Trans(ORIENTATIONS[orientation])
    corner = boundary.transformed(rotation).p1
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(ORIENTATIONS[orientation], x - corner.x, y - corner.y)))


def build(group_a, group_b, gds, out, numbers=None):
    """The abutment array of two groups as one GDS; gds maps each cell to its file"""
    numbers = numbers or template.load()
    overlap = sorted(set(group_a) & set(group_b))
    if not group_a or not group_b:
        raise AbutmentError("both groups need at least one cell")
    if overlap:
        raise AbutmentError(f"{', '.join(overlap)} is in both groups")
    every_pair = pairs(group_a, group_b)
    if len(every_pair) > MOST_SLOTS:
        raise AbutmentError(f"{len(every_pair)} slots is more than the {MOST_SLOTS} that one array holds")

    # copy the cells
    layout = db.Layout()
    layout.dbu = 0.001
    cells, boundaries = {}, {}
    for name in list(group_a) + list(group_b):
        cells[name], boundaries[name] = read_cell(layout, name, gds[name], numbers)
    top = layout.create_cell(TOP)

    # place each pair in the middle row, its reverse mirrored above and below to share both rails
    height = draw.um(numbers["row"]["height"])
    gap = GAP_SITES * draw.um(numbers["row"]["site_width"])
    rows = (("below", -height, True), ("middle", 0, False), ("above", height, True))
    placements, slots = [], []
    x = 0
    for pair in every_pair:
        slots.append(x)
        for row, y, mirrored in rows:
            if mirrored:
                sequence = ((pair.right, UPSIDE_DOWN[pair.right_flip]), (pair.left, UPSIDE_DOWN[pair.left_flip]))
            else:
                sequence = ((pair.left, pair.left_flip), (pair.right, pair.right_flip))
            position = x
            for name, orientation in sequence:
                place(top, cells[name], boundaries[name], orientation, position, y)
                placements.append(Placement(row, name, orientation, position / 1000, y / 1000))
                position += boundaries[name].width()
        x = position + gap

    # write it
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{TOP}.gds"
    layout.write(str(path))
    widths = {name: box.width() / 1000 for name, box in boundaries.items()}
    return Array(path, every_pair, [slot / 1000 for slot in slots], placements, widths)


def read_report(path, name=""):
    """Items of a KLayout report database, counted by rule"""
    path = Path(path)
    result = Report(name or path.stem)
    if not path.is_file():
        raise AbutmentError(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AbutmentError(f"{path}: not a readable report ({error})") from None
    if root.tag != "report-database":
        raise AbutmentError(f"{path}: root element is {root.tag}, not report-database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AbutmentError(f"{path}: the categories or items section is missing")

    # a deck that ran no rule leaves no categories
    result.rules = sum(1 for category in categories.iter("category") if category.findtext("name"))
    if not result.rules:
        raise AbutmentError(f"{path}: no rule was run")

    for item in items:
        if item.tag != "item":
            raise AbutmentError(f"{path}: unexpected element {item.tag} among the items")
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise AbutmentError(f"{path}: an item names no rule")
        result.items[rule] += 1
        where = NUMBER_PAIR.search(" ".join(value.text or "" for value in item.iter("value")))
        result.spots.append((rule, float(where.group(1)), float(where.group(2))) if where else (rule, None, None))
    return result


def klayout():
    found = shutil.which("klayout")
    if not found:
        raise AbutmentError("klayout is not on PATH")
    return found


def run_deck(name, deck, options, gds, folder, program):
    """One run of a kit deck on the array; a failed run comes back as a report with its reason"""
    report = folder / f"{name}.lyrdb"
    log = folder / f"{name}.log"
    report.unlink(missing_ok=True)
    command = [program, "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}"]
    for key, value in COMMON + options:
        command += ["-rd", f"{key}={value}"]
    (folder / f"{name}.cmd").write_text(shlex.join(command) + "\n")

    if not deck.is_file():
        return Report(name, failure=f"{deck}: deck not found")
    with log.open("w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0:
        return Report(name, failure=f"klayout exited with {done.returncode} (see {log})")
    try:
        return read_report(report, name)
    except AbutmentError as error:
        return Report(name, failure=str(error))


def slot_of(array, x):
    """The pair whose slot holds x, in um"""
    for index in range(len(array.slots) - 1, -1, -1):
        if x >= array.slots[index] - 1:
            return index, array.pairs[index]
    return None, None


def check(group_a, group_b, gds, out, numbers=None, runs=RUNS):
    """Build the array, run the decks and print the result; the reports come back"""
    out = Path(out)
    program = klayout()
    array = build(group_a, group_b, gds, out, numbers)

    # say what was placed
    print(f"[abut] {len(array.pairs)} slots of {len(group_a)} by {len(group_b)} cells, "
          f"{len(array.placements)} instances in 3 rows, in {array.path}", flush=True)
    for index, (pair, x) in enumerate(zip(array.pairs, array.slots)):
        print(f"    slot {index:3d} at x {x:9.2f}: {pair.left} {pair.left_flip} | {pair.right} {pair.right_flip}, "
              f"reversed and mirrored above and below")

    # run the decks one thread each
    root = draw.kit_root()
    reports = []
    for name, deck, options in runs:
        start = time.monotonic()
        report = run_deck(name, root / deck, options, array.path, out, program)
        seconds = time.monotonic() - start
        if report.failure:
            print(f"[abut] {name}: FAILED, {report.failure} ({seconds:.1f} s)", flush=True)
        else:
            print(f"[abut] {name}: {report.count} items in {report.rules} rules ({seconds:.1f} s)", flush=True)
        for rule, x, y in report.spots:
            if x is None:
                print(f"    {rule}: no location")
                continue
            index, pair = slot_of(array, x)
            where = "no slot"
            if pair:
                where = f"slot {index}, {pair.left} {pair.left_flip} | {pair.right} {pair.right_flip}"
            print(f"    {rule} at ({x:g}, {y:g}): {where}")
        reports.append(report)
    return array, reports
