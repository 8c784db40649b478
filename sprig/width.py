"""Cell widths from the prBoundary against the width rows"""

from pathlib import Path

import klayout.db as db

from sprig import read_toml


class WidthError(Exception):
    pass


def rows(limits_path):
    """Width rows of a limits file as (name, cell, max_um, stretch)"""
    path = Path(limits_path)
    limits = read_toml(path, WidthError, "limits file")
    result = []
    for spec in limits.get("spec", []):
        figure = spec.get("figure", "")
        if not figure.endswith(".width_um"):
            continue
        if "max" not in spec:
            raise WidthError(f"{path}: width row {spec.get('name')} has no max")
        result.append((spec["name"], figure[: -len(".width_um")], float(spec["max"]), bool(spec.get("stretch"))))
    if not result:
        raise WidthError(f"{path}: no width rows")
    return result


def boundary_width(gds, cell_name, boundary_layer):
    path = Path(gds)
    if not path.is_file():
        raise WidthError(f"{path}: layout not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WidthError(f"{path}: cannot read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise WidthError(f"{path}: no cell {cell_name}")
    index = layout.find_layer(*boundary_layer)
    if index is None or cell.bbox_per_layer(index).empty():
        raise WidthError(f"{path}: {cell_name} has no prBoundary on {boundary_layer[0]}/{boundary_layer[1]}")
    return round(cell.bbox_per_layer(index).width() * layout.dbu, 3)


def judge(limits_path, gds_pattern, cells, boundary_layer):
    """Each width row of a listed cell: (name, width, max, stretch, met); a missed binding row raises"""
    results = []
    for name, cell, limit, stretch in rows(limits_path):
        if cell not in cells:
            continue
        width = boundary_width(gds_pattern.format(cell=cell), cell, boundary_layer)
        results.append((name, width, limit, stretch, width <= limit + 1e-9))
    missed = [row for row in results if not row[3] and not row[4]]
    if missed:
        text = ", ".join(f"{name} {width:g} um (at most {limit:g})" for name, width, limit, _, _ in missed)
        raise WidthError(f"binding width rows missed: {text}")
    return results
