"""sprig command line"""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sprig import KIT, ROOT, abutment, bench, build, draw, logic, pcells, pins, signofftimes, template
from sprig.block import flow as block_flow
from sprig.block import rtl
from sprig.block.vectors import VectorError
from sprig.char import liberty as liberty_writer
from sprig.char import run as char_run
from sprig.char import sequential as char_sequential
from sprig.char.bisect import BisectError
from sprig.char.deck import DeckError
from sprig.char.waves import WaveError
from sprig.compare import CompareError
from sprig.views import cdl, lef, library, verilog


class Step:
    def __init__(self, text):
        self.text = text

    def __enter__(self):
        self.start = time.monotonic()
        print(f"[sprig] {self.text}", flush=True)

    def __exit__(self, kind, value, trace):
        if kind is None:
            print(f"[sprig] {self.text}: done in {time.monotonic() - self.start:.1f} s", flush=True)


def make_cell(name, out):
    declaration = pcells.CELLS[name]
    numbers = template.load()

    with Step(f"{name}: layout"):
        layout, cell = build.write_gds(name, out / "gds" / f"{name}.gds")

    with Step(f"{name}: pin access"):
        points = pins.check(layout, cell, numbers, draw.load_rules(), declaration.PINS)
        for pin, crossings in points.items():
            print(f"    {pin}: Via1 on " + ", ".join(f"({x:g}, {y:g})" for x, y in crossings))

    with Step(f"{name}: CDL"):
        cdl.write(ROOT / "cells" / f"{name}.spice", name, declaration.PINS, out / "cdl" / f"{name}.cdl")

    with Step(f"{name}: LEF"):
        lef.write(layout, cell, numbers, declaration.PINS, out / "lef" / f"{name}.lef")

    with Step(f"{name}: Verilog"):
        write_model(name, numbers, out)


def typical(numbers):
    for corner in numbers["corner"]:
        if corner["process"] == "tt":
            return corner
    raise template.TemplateError("the template has no typical corner")


def cell_delays(name, numbers, out):
    """Delays from the freshly characterised Liberty where there is one, else from the committed library"""
    corner = typical(numbers)
    fresh = out / "lib" / corner["name"] / f"{name}.lib"
    committed = ROOT / "lib" / f"{library.library_name(corner)}.lib"
    for path in (fresh, committed):
        if path.is_file():
            delays, source = library.model_delays(name, path)
            if delays is not None:
                return delays, source
    return None, None


def write_model(name, numbers, out):
    delays, source = cell_delays(name, numbers, out)
    library.write_model(name, out / "verilog" / f"{name}.v", delays, source)
    print(f"    delays: {source or 'none, no Liberty holds the cell yet'}")


def command_cell(args):
    for name in cell_names(args):
        make_cell(name, Path(args.out))


def command_model(args):
    numbers = template.load()
    for name in cell_names(args, drafts=True):
        with Step(f"{name}: Verilog model"):
            write_model(name, numbers, Path(args.out))


def corners(text, numbers):
    """Corners named in full, or by their first word where that is unique, such as typ or slow"""
    known = numbers["corner"] + numbers.get("extra_corner", [])
    chosen = []
    for word in text.split(","):
        matches = [c for c in known if word == c["name"]]
        matches = matches or [c for c in numbers["corner"] if word == c["name"].split("_")[0]]
        if len(matches) != 1:
            names = ", ".join(c["name"] for c in known)
            raise template.TemplateError(f"corner {word!r} is not one of {names}")
        chosen.append(matches[0])
    return chosen


def netlist_path(pattern, name, out):
    """The netlist to characterise: the extracted one unless a pattern such as cells/{cell}.spice is given"""
    if not pattern:
        return Path(out) / "extracted" / f"{name}.spice"
    return Path(pattern.replace("{cell}", name))


def cpu_seconds():
    """CPU time of this process and of the children it has waited for, ngspice among them"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write_cost(folder, name, corner, wall, cpu, result):
    parts = result.get("seconds") or {}
    cost = {"cell": name, "corner": corner["name"], "wall_s": round(wall, 3), "cpu_s": round(cpu, 3),
            "parts_s": dict(parts)}
    (folder / "cost.json").write_text(json.dumps(cost, indent=1) + "\n")


def characterise_one(name, corner, out, netlist_pattern=None):
    """One cell at one corner, in a process of its own"""
    # take the costs as deltas, since a pool worker runs several jobs in turn
    start = time.monotonic()
    cpu_start = cpu_seconds()

    numbers = template.load()
    declaration = library.declaration(name)
    netlist = netlist_path(netlist_pattern, name, out)
    grid = dict(numbers["char"])
    folder = Path(out) / "char" / name / corner["name"]
    if getattr(declaration, "SEQUENTIAL", None):
        result = char_sequential.characterise(name, declaration.PINS, declaration.SEQUENTIAL, netlist, corner, grid,
                                              draw.kit_root(), folder)
    else:
        if declaration.SETTLE_NS:
            grid["settle_ns"] = declaration.SETTLE_NS
        result = char_run.characterise(name, declaration.PINS, declaration.FUNCTIONS, netlist, corner, grid,
                                       draw.kit_root(), folder, declaration.PAIRS, declaration.SHARED)
    path = library.write_cell_liberty(result, numbers, out)

    # record the cost beside the run
    wall = time.monotonic() - start
    cpu = cpu_seconds() - cpu_start
    write_cost(folder, name, corner, wall, cpu, result)
    return name, corner["name"], path, wall, cpu


def characterise_all(names, chosen, out, jobs=0, netlist=""):
    work = [(name, corner) for name in names for corner in chosen]
    workers = max(1, min(jobs or os.cpu_count() or 1, len(work)))
    print(f"[sprig] characterising {len(work)} cell corners in {workers} processes", flush=True)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(characterise_one, name, corner, out, netlist) for name, corner in work]
        for future in futures:
            name, corner, path, wall, cpu = future.result()
            print(f"[sprig] {name} at {corner}: {path} in {wall:.1f} s, {cpu / 60:.2f} core-minutes", flush=True)


def command_char(args):
    numbers = template.load()
    chosen = corners(args.corner, numbers)
    names = cell_names(args, drafts=True)
    characterise_all(names, chosen, args.out, args.jobs, args.netlist)


def command_bench_char(args):
    numbers = template.load()
    chosen = numbers["corner"]
    names = cell_names(args, drafts=True)

    # refuse a cell without a share before characterising
    for name in names:
        bench.share(name)

    characterise_all(names, chosen, args.out, args.jobs, args.netlist)
    with Step("characterisation cost table"):
        path = Path(args.out) / "char.md"
        text = bench.write_table(names, [corner["name"] for corner in chosen], args.out, path)
        print(text, end="")
        print(f"    {path}")


def command_views(args):
    numbers = template.load()
    names = cell_names(args)
    out = Path(args.out)
    if args.part:
        # each sign-off configuration reads a library of its own cells only
        with Step(f"Liberty of {args.part}"):
            for corner in numbers["corner"]:
                print(f"    {library.write_liberty(names, corner, numbers, out, args.part)}")
        return
    if args.corner:
        # the other corners get Liberty alone, since LEF and Verilog follow the typical corner
        with Step("library Liberty"):
            for corner in corners(args.corner, numbers):
                print(f"    {library.write_liberty(names, corner, numbers, out)}")
        return
    with Step("library views"):
        for corner in numbers["corner"]:
            print(f"    {library.write_liberty(names, corner, numbers, out)}")
        print(f"    {library.write_lef(names, out)}")
        typical_lib = out / "lib" / f"{library.library_name(typical(numbers))}.lib"
        print(f"    {library.write_verilog(names, typical_lib, out)}")


KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


def compare_flops(args):
    """A multi-bit flip-flop against the kit flip-flops it replaces, both through sprig's own characteriser"""
    from sprig import compare_flops as flops

    numbers = template.load()
    declaration = pcells.CELLS[args.name]
    bits = len(declaration.SEQUENTIAL["bits"])
    out = Path(args.out)
    grid = dict(numbers["char"])
    for corner in corners(args.corner, numbers):
        with Step(f"{args.name} against {bits} {args.kit_cell} at {corner['name']}"):
            ours = flops.read_result(library.result_path(out, args.name, corner))
            folder = out / "compare" / f"{args.name}_{args.kit_cell}_{corner['name']}"
            theirs = flops.kit_result(args.kit_cell, corner, grid, draw.kit_root(),
                                      out / "extracted" / f"{args.kit_cell}.spice", folder / "char")
            kit = flops.figures(theirs, flops.KIT_FLOPS[args.kit_cell]["area"],
                                flops.KIT_FLOPS[args.kit_cell]["sequential"])
            # the characteriser times setup and hold on four bits at once, so the one-bit kit cell's come from
            # the kit's own Liberty, whose criterion may differ
            liberty = flops.kit_liberty_constraints(draw.kit_root() / KIT_LIBERTY.format(corner=corner["name"]),
                                                    args.kit_cell)
            borrowed = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
            kit.update({key: liberty[key] for key in borrowed})
            text = flops.table(flops.figures(ours, library.area(args.name, numbers), declaration.SEQUENTIAL), kit,
                               args.name, args.kit_cell, corner, borrowed)
            (folder / "table.md").write_text(text)
            print(text)


def command_compare(args):
    from sprig import compare
    from sprig import compare_flops as flops

    # the nearest kit cell and the driver must have been extracted with signoff extract
    numbers = template.load()
    if args.kit_cell in flops.KIT_FLOPS and getattr(pcells.CELLS.get(args.name), "SEQUENTIAL", None):
        compare_flops(args)
        return
    if args.kit_cell not in compare.KIT_CELLS:
        raise compare.CompareError(f"no comparison is set up against {args.kit_cell}; "
                                   f"known: {', '.join(compare.KIT_CELLS)}")
    if args.name not in pcells.CELLS:
        raise build.UnknownCell(f"unknown cell {args.name}")
    declaration = pcells.CELLS[args.name]
    kit_cell = compare.KIT_CELLS[args.kit_cell]
    sprig_side = compare.Side(args.name, [p for p, k in declaration.PINS.items() if k == "INPUT"],
                              [p for p, k in declaration.PINS.items() if k == "OUTPUT"],
                              declaration.FUNCTIONS, library.area(args.name, numbers))
    sprig_side.pairs = declaration.PAIRS
    kit_side = compare.Side(args.kit_cell, kit_cell["inputs"], list(kit_cell["functions"]), kit_cell["functions"],
                            kit_cell["area"])
    out = Path(args.out)
    parts = kit_cell.get("parts", []) + [compare.DRIVER]
    netlists = {cell: out / "extracted" / f"{cell}.spice" for cell in [args.name, args.kit_cell] + parts}
    if "netlist" in kit_cell:
        netlists[args.kit_cell] = ROOT / kit_cell["netlist"]
    for corner in corners(args.corner, numbers):
        with Step(f"{args.name} against {args.kit_cell} at {corner['name']}"):
            folder = out / "compare" / f"{args.name}_{args.kit_cell}_{corner['name']}"
            result = compare.compare(sprig_side, kit_side, corner, draw.kit_root(), netlists, folder)
            text = compare.table(result, sprig_side, kit_side, corner)
            (folder / "table.md").write_text(text)
            print(text)


def command_abut(args):
    left = [name for name in args.left.split(",") if name]
    right = [name for name in args.right.split(",") if name]
    gds = {name: Path(args.gds.replace("{cell}", name)) for name in left + right}
    with Step(f"abutment of {', '.join(left)} with {', '.join(right)}"):
        array, reports = abutment.check(left, right, gds, Path(args.out))
    failed = [report.name for report in reports if report.failure]
    found = sum(report.count for report in reports)
    if failed or found:
        counts = ", ".join(f"{report.name} {'failed' if report.failure else report.count}" for report in reports)
        raise abutment.AbutmentError(f"abutment fails: {counts}")
    print(f"[sprig] abutment clean: {len(array.pairs)} slots, zero items in {len(reports)} deck runs")


def command_rtl(args):
    adder = rtl.central(args.name, [int(width) for width in args.split.split(",")] if args.split else None,
                        args.interval)
    path = Path(args.out) / f"{args.name}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(rtl.verilog(adder, f"sprig rtl {args.name}"))
    print(f"[sprig] wrote {path}: {', '.join(f'{count} {cell}' for cell, count in sorted(rtl.counts(adder).items()))}")


def command_block(args):
    with Step(f"block {args.name}"):
        block_flow.build_block(args.name, Path(args.out), args.cores)


def cell_names(args, drafts=False):
    """Named cells; drafts admits cells whose PCell is not registered yet"""
    known = set(pcells.CELLS) | (set(library.DRAFTS) if drafts else set())
    unknown = [name for name in args.names if name not in known]
    if unknown:
        raise build.UnknownCell(f"unknown cell {', '.join(unknown)}; the library has {', '.join(sorted(known))}")
    names = sorted(pcells.CELLS) if args.all else args.names
    if not names:
        raise build.UnknownCell("name at least one cell, or give --all")
    return names


def command_signoff_times(args):
    for folder in args.folders:
        with Step(f"times of {folder}"):
            print(signofftimes.table(folder), end="")


def command_vectors(args):
    from sprig.block import vectors

    failures = vectors.table1(args.out, args.jobs)
    for failure in failures:
        print(f"sprig: {failure}", file=sys.stderr)
    if failures:
        raise VectorError(f"Table 1 vectors: {len(failures)} failures")
    print("[vectors] every vector passed in both models")


def add_cells(parser):
    parser.add_argument("names", nargs="*", metavar="NAME")
    parser.add_argument("--all", action="store_true", help="every cell of the library")
    return parser


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sprig", description="SPRIG cells for IHP SG13G2")
    parser.add_argument("--kit", default=KIT, help=f"process kit (only {KIT})")
    commands = parser.add_subparsers(dest="command", required=True)

    cell = add_cells(commands.add_parser("cell", help="build cells through their PCells: GDS, CDL, LEF and Verilog"))
    cell.add_argument("--out", default="build", help="output folder (default build)")
    cell.set_defaults(run=command_cell)

    char = add_cells(commands.add_parser("char", help="characterise cells on their extracted netlists and write Liberty"))
    char.add_argument("--corner", default="typ,slow", help="corners, comma-separated (default typ,slow)")
    char.add_argument("--out", default="build", help="build folder that holds extracted/ (default build)")
    char.add_argument("--jobs", type=int, default=0, help="processes at once (default: one a core)")
    char.add_argument("--netlist", default="",
                      help="netlist of each cell, with {cell} for its name (default OUT/extracted/{cell}.spice)")
    char.set_defaults(run=command_char)

    bench_char = add_cells(commands.add_parser(
        "bench-char", help="characterise cells at the CI corners and table their core-minutes against their shares"))
    bench_char.add_argument("--out", default="build/bench", help="output folder (default build/bench)")
    bench_char.add_argument("--jobs", type=int, default=0, help="processes at once (default: one a core)")
    bench_char.add_argument("--netlist", default="build/extracted/{cell}.spice",
                            help="netlist of each cell, with {cell} for its name (default %(default)s)")
    bench_char.set_defaults(run=command_bench_char)

    model = add_cells(commands.add_parser("model", help="Verilog models of cells from their typical Liberty"))
    model.add_argument("--out", default="build", help="build folder (default build)")
    model.set_defaults(run=command_model)

    views = add_cells(commands.add_parser("views", help="merged Liberty, LEF and Verilog of the characterised cells"))
    views.add_argument("--out", default="build", help="build folder (default build)")
    views.add_argument("--corner", default="", help="write only the Liberty of these corners")
    views.add_argument("--part", default="",
                       help="write only the Liberty of these cells, in OUT/lib/PART/, for a sign-off configuration")
    views.set_defaults(run=command_views)

    times = commands.add_parser("signoff-times", help="wall time of each check and planted fault of signoff runs")
    times.add_argument("folders", nargs="+", metavar="FOLDER", help="a run's folder, such as build/signoff/central")
    times.set_defaults(run=command_signoff_times)

    compare_parser = commands.add_parser("compare", help="a cell against its nearest kit cell, after extraction")
    compare_parser.add_argument("name")
    compare_parser.add_argument("kit_cell")
    compare_parser.add_argument("--corner", default="typ,slow", help="corners, comma-separated (default typ,slow)")
    compare_parser.add_argument("--out", default="build", help="build folder that holds extracted/ (default build)")
    compare_parser.set_defaults(run=command_compare)

    abut = commands.add_parser("abut", help="each cell of one group beside each of another, through the kit's DRC")
    abut.add_argument("--left", required=True, help="first group, comma-separated")
    abut.add_argument("--right", required=True, help="second group, comma-separated")
    abut.add_argument("--gds", default="build/gds/{cell}.gds", help="GDS of each cell (default %(default)s)")
    abut.add_argument("--out", default="build/abut", help="output folder (default %(default)s)")
    abut.set_defaults(run=command_abut)

    rtl_parser = commands.add_parser("rtl", help="structural Verilog of an adder from its stage split")
    rtl_parser.add_argument("name")
    rtl_parser.add_argument("--split", default="", help="stage widths, comma-separated (default: the adder's own)")
    rtl_parser.add_argument("--interval", type=int, default=0,
                            help="carry TGs between restoring pairs (default: the adder's own)")
    rtl_parser.add_argument("--out", default="build/rtl", help="output folder (default %(default)s)")
    rtl_parser.set_defaults(run=command_rtl)

    block = commands.add_parser("block", help="RTL, place and route with ORFS, merged GDS and OpenSTA reports")
    block.add_argument("name")
    block.add_argument("--out", default="build", help="build folder (default build)")
    block.add_argument("--cores", type=int, default=2, help="cores for OpenROAD (default 2)")
    block.set_defaults(run=command_block)

    vectors_parser = commands.add_parser("vectors", help="vectors on the routed adder in Icarus and ngspice")
    vectors_parser.add_argument("table", choices=["table1"], help="vector set (table1: the six of Table 1)")
    vectors_parser.add_argument("--out", default="build",
                                help="build folder that holds block/, gds/ and lib/ (default build)")
    vectors_parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (default 3)")
    vectors_parser.set_defaults(run=command_vectors)

    args = parser.parse_args(argv)
    if args.kit != KIT:
        print(f"sprig: kit {args.kit!r} is not supported; SPRIG cells are drawn for {KIT} only", file=sys.stderr)
        return 2
    try:
        args.run(args)
    except (build.UnknownCell, template.TemplateError, draw.DrawError, lef.LefError,
            cdl.SchematicError, pins.PinError, logic.LogicError, char_run.CharError, DeckError, WaveError,
            liberty_writer.LibertyError, library.ViewError, verilog.DelayError, CompareError, BisectError,
            bench.BenchError, signofftimes.TimesError, abutment.AbutmentError, rtl.RtlError,
            block_flow.BlockError, VectorError, ValueError) as error:
        print(f"sprig: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
