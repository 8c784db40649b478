"""Library views: merged Liberty, LEF and Verilog"""

import json
from pathlib import Path

from sprig import ROOT, pcells
from sprig.char import liberty
from sprig.views import verilog

GENERATOR = "sprig views"


class ViewError(Exception):
    pass


def library_name(corner):
    return f"sprig_{corner['name']}"


def result_path(out, cell, corner):
    return Path(out) / "char" / cell / corner["name"] / "result.json"


def read_result(out, cell, corner):
    path = result_path(out, cell, corner)
    try:
        result = json.loads(path.read_text())
    except OSError:
        raise ViewError(f"{path}: {cell} is not characterised at {corner['name']}; run sprig char first") from None
    except ValueError as error:
        raise ViewError(f"{path}: not valid JSON ({error})") from None
    if result.get("cell") != cell or result.get("corner", {}).get("name") != corner["name"]:
        raise ViewError(f"{path}: holds another cell or corner")
    return result


def area(cell, numbers):
    declaration = pcells.CELLS[cell]
    return round(declaration.SITES * numbers["row"]["site_width"] * numbers["row"]["height"], 4)


def cell_group(result, numbers):
    declaration = pcells.CELLS[result["cell"]]
    return liberty.cell_group(result, area(result["cell"], numbers), declaration.PINS, declaration.FUNCTIONS,
                              declaration.NOTES)


def write_cell_liberty(result, numbers, out, generator="sprig char"):
    """A library of one cell, beside the run, for sprig cell and quick looks"""
    corner = result["corner"]
    text = liberty.library(library_name(corner), corner, result["slews_ns"], result["loads_pf"],
                           [cell_group(result, numbers)], generator)
    path = Path(out) / "lib" / corner["name"] / f"{result['cell']}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_liberty(cells, corner, numbers, out):
    results = [read_result(out, cell, corner) for cell in cells]
    grid = results[0]
    groups = [cell_group(result, numbers) for result in results]
    text = liberty.library(library_name(corner), corner, grid["slews_ns"], grid["loads_pf"], groups, GENERATOR)
    path = Path(out) / "lib" / f"{library_name(corner)}.lib"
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


def model_delays(cell, liberty_path):
    """Specify delays of a cell from a Liberty file, or None where the file lacks the cell"""
    found = verilog.delays_from_liberty(liberty_path, cell)
    if found is None:
        return None, None
    paths, (slew, load) = found
    name = Path(liberty_path)
    shown = name.relative_to(ROOT) if name.is_absolute() and ROOT in name.parents else name
    return paths, f"{shown}, at input slew {slew:g} ns and load {load:g} pF"


def write_verilog(cells, typical_liberty, out):
    models = []
    for cell in cells:
        declaration = pcells.CELLS[cell]
        delays, source = model_delays(cell, typical_liberty)
        if delays is None:
            raise ViewError(f"{typical_liberty}: no cell {cell}")
        path = Path(out) / "verilog" / f"{cell}.v"
        verilog.write(cell, declaration.PINS, declaration.FUNCTIONS, path, delays, source)
        models.append(path.read_text())
    path = Path(out) / "verilog" / "sprig.v"
    path.write_text(f"// sprig.v: written by {GENERATOR} from the cell models; do not edit\n\n" + "\n".join(models))
    return path
