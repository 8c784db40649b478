"""sprig command line"""

import argparse
import sys
import time
from pathlib import Path

from sprig import KIT, ROOT, build, draw, pcells, pins, template
from sprig.views import cdl, lef, verilog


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
        verilog.write(name, declaration.PINS, declaration.FUNCTIONS, out / "verilog" / f"{name}.v")


def command_cell(args):
    unknown = [name for name in args.names if name not in pcells.CELLS]
    if unknown:
        known = ", ".join(sorted(pcells.CELLS))
        raise build.UnknownCell(f"unknown cell {', '.join(unknown)}; the library has {known}")
    names = sorted(pcells.CELLS) if args.all else args.names
    if not names:
        raise build.UnknownCell("name at least one cell, or give --all")
    for name in names:
        make_cell(name, Path(args.out))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sprig", description="SPRIG cells for IHP SG13G2")
    parser.add_argument("--kit", default=KIT, help=f"process kit (only {KIT})")
    commands = parser.add_subparsers(dest="command", required=True)

    cell = commands.add_parser("cell", help="build cells through their PCells: GDS, CDL, LEF and Verilog")
    cell.add_argument("names", nargs="*", metavar="NAME")
    cell.add_argument("--all", action="store_true", help="every cell of the library")
    cell.add_argument("--out", default="build", help="output folder (default build)")
    cell.set_defaults(run=command_cell)

    args = parser.parse_args(argv)
    if args.kit != KIT:
        print(f"sprig: kit {args.kit!r} is not supported; SPRIG cells are drawn for {KIT} only", file=sys.stderr)
        return 2
    try:
        args.run(args)
    except (build.UnknownCell, template.TemplateError, draw.DrawError, lef.LefError,
            cdl.SchematicError, pins.PinError, ValueError) as error:
        print(f"sprig: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
