"""Library views: merged Liberty, LEF and Verilog"""

import re
from pathlib import Path

from sprig import ROOT, pcells, read_json
from sprig.char import liberty
from sprig.pcells.dfrbp4 import Dfrbp4
from sprig.views import verilog

GENERATOR = "sprig views"

# cells that are characterised before their PCell is registered in the library
DRAFTS = {Dfrbp4.NAME: Dfrbp4}


class ViewError(Exception):
    pass


def library_name(corner):
    return f"sprig_{corner['name']}"


def result_path(out, cell, corner):
    return Path(out) / "char" / cell / corner["name"] / "result.json"


def read_result(out, cell, corner):
    path = result_path(out, cell, corner)
    result = read_json(path, ViewError, f"{cell} is not characterised at {corner['name']}; run sprig char first")
    if not isinstance(result, dict) or not isinstance(result.get("corner"), dict):
        raise ViewError(f"{path}: not a characterisation result")
    if result.get("cell") != cell or result["corner"].get("name") != corner["name"]:
        raise ViewError(f"{path}: holds another cell or corner")
    return result


def declaration(cell):
    if cell in pcells.CELLS:
        return pcells.CELLS[cell]
    if cell in DRAFTS:
        return DRAFTS[cell]
    raise ViewError(f"unknown cell {cell}")


def sequential(cell):
    return getattr(declaration(cell), "SEQUENTIAL", None)


def area(cell, numbers):
    return round(declaration(cell).SITES * numbers["row"]["site_width"] * numbers["row"]["height"], 4)


def cell_group(result, numbers):
    found = declaration(result["cell"])
    if result.get("sequential"):
        return liberty.sequential_group(result, area(result["cell"], numbers), found.PINS, found.SEQUENTIAL,
                                        found.NOTES)
    return liberty.cell_group(result, area(result["cell"], numbers), found.PINS, found.FUNCTIONS, found.NOTES)


def extra_templates(results, numbers):
    """The flip-flop templates, where any of the results needs them"""
    if not any(result.get("sequential") for result in results):
        return []
    return liberty.sequential_templates(results[0]["slews_ns"], numbers["char"]["constraint_slews_ns"])


def write_cell_liberty(result, numbers, out, generator="sprig char"):
    """A library of one cell, beside the run, for sprig cell and quick looks"""
    corner = result["corner"]
    text = liberty.library(library_name(corner), corner, result["slews_ns"], result["loads_pf"],
                           [cell_group(result, numbers)], generator, extra_templates([result], numbers))
    path = Path(out) / "lib" / corner["name"] / f"{result['cell']}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_liberty(cells, corner, numbers, out, part=""):
    """The library of the cells at one corner; a part is a sign-off configuration's own subset, in lib/PART/"""
    if part and not re.fullmatch(r"[a-z0-9][a-z0-9_-]*", part):
        raise ViewError(f"part {part!r} is not a plain configuration name")
    results = [read_result(out, cell, corner) for cell in cells]
    grid = results[0]
    groups = [cell_group(result, numbers) for result in results]
    text = liberty.library(library_name(corner), corner, grid["slews_ns"], grid["loads_pf"], groups, GENERATOR,
                           extra_templates(results, numbers))
    path = Path(out) / "lib" / part / f"{library_name(corner)}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_lef(cells, out):
    macros = []
    for cell in cells:
        path = Path(out) / "lef" / f"{cell}.lef"
        try:
            lines = path.read_text().splitlines()
        except OSError:
            raise ViewError(f"{path}: no LEF; run sprig cell first") from None
        start = next((i for i, line in enumerate(lines) if line.startswith(f"MACRO {cell}")), None)
        end = next((i for i, line in enumerate(lines) if line == f"END {cell}"), None)
        if start is None or end is None:
            raise ViewError(f"{path}: no MACRO {cell} ... END {cell}")
        macros += lines[start:end + 1] + [""]
    text = "\n".join([f"# sprig.lef: written by {GENERATOR} from the cells' LEF; do not edit",
                      "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""] + macros + ["END LIBRARY"])
    path = Path(out) / "lef" / "sprig.lef"
    path.write_text(text + "\n")
    return path


def shown(liberty_path):
    name = Path(liberty_path)
    return name.relative_to(ROOT) if name.is_absolute() and ROOT in name.parents else name


def model_delays(cell, liberty_path):
    """Specify delays of a cell from a Liberty file, or None where the file lacks the cell

    For a flip-flop cell the delays are a pair of paths and timing checks.
    """
    if sequential(cell):
        found = verilog.sequential_from_liberty(liberty_path, cell)
        if found is None:
            return None, None
        paths, checks, (slew, load, constraint_slew) = found
        return (paths, checks), (f"{shown(liberty_path)}, delays at input slew {slew:g} ns and load {load:g} pF, "
                                 f"checks at data and clock slews of {constraint_slew:g} ns")
    found = verilog.delays_from_liberty(liberty_path, cell)
    if found is None:
        return None, None
    paths, (slew, load) = found
    return paths, f"{shown(liberty_path)}, at input slew {slew:g} ns and load {load:g} pF"


def write_model(cell, path, delays, source):
    """The Verilog model of one cell, combinational or sequential"""
    found = declaration(cell)
    if sequential(cell):
        verilog.write_sequential(cell, found.PINS, found.SEQUENTIAL, path, delays, source)
    else:
        verilog.write(cell, found.PINS, found.FUNCTIONS, path, delays, source)


def write_verilog(cells, typical_liberty, out):
    models = []
    for cell in cells:
        delays, source = model_delays(cell, typical_liberty)
        if delays is None:
            raise ViewError(f"{typical_liberty}: no cell {cell}")
        path = Path(out) / "verilog" / f"{cell}.v"
        write_model(cell, path, delays, source)
        models.append(path.read_text())
    path = Path(out) / "verilog" / "sprig.v"
    path.write_text(f"// sprig.v: written by {GENERATOR} from the cell models; do not edit\n\n" + "\n".join(models))
    return path
