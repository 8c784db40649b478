"""Row template against the kit's own cells"""

from pathlib import Path

import klayout.db as db

from sprig import draw

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1")
STEP = 0.005


class KitCheckError(Exception):
    pass


def _region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _box(x0, y0, x1, y1):
    return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def full_width_band(region, width, y_from, y_to):
    """Lowest and highest y between y_from and y_to at which region spans the whole cell width"""
    inside = []
    steps = int(round((y_to - y_from) / STEP))
    for index in range(steps):
        y = y_from + index * STEP
        if (db.Region(_box(0, y, width, y + STEP)) - region).is_empty():
            inside.append(y)
    if not inside:
        return None
    return (round(inside[0], 3), round(inside[-1] + STEP, 3))


def measure(layout, cell, template):
    """The template's numbers as this cell draws them"""
    layers = template["layers"]
    boundary = cell.bbox_per_layer(layout.layer(*layers["boundary"]))
    if boundary.empty():
        raise KitCheckError(f"{cell.name} has no prBoundary")
    width = round(boundary.width() / 1000, 3)
    height = round(boundary.height() / 1000, 3)
    figures = {"row.height": height}

    # rails as Metal1 pins across the cell
    pins = _region(layout, cell, layers["metal1_pin"])
    figures["rails.vss_y"] = full_width_band(pins, width, -0.5, 0.5)
    figures["rails.vdd_y"] = full_width_band(pins, width, height - 0.5, height + 0.5)

    # tap rows
    activ = _region(layout, cell, layers["activ"])
    figures["taps.substrate_activ_y"] = full_width_band(activ, width, -0.5, 0.5)
    figures["taps.nwell_activ_y"] = full_width_band(activ, width, height - 0.5, height + 0.5)

    # implants and well
    psd = _region(layout, cell, layers["psd"])
    low = (psd & db.Region(_box(-1, -1, width + 1, 1.0))).bbox()
    high = (psd & db.Region(_box(-1, 1.0, width + 1, height + 1))).bbox()
    figures["taps.substrate_psd_y"] = (round(low.bottom / 1000, 3), round(low.top / 1000, 3))
    figures["taps.psd_overhang_x"] = round(-low.left / 1000, 3)
    figures["pmos_psd.y"] = (round(high.bottom / 1000, 3), round(high.top / 1000, 3))
    figures["pmos_psd.overhang_x"] = round(-high.left / 1000, 3)
    well = _region(layout, cell, layers["nwell"]).bbox()
    figures["nwell.y"] = (round(well.bottom / 1000, 3), round(well.top / 1000, 3))
    figures["nwell.overhang_x"] = round(-well.left / 1000, 3)
    figures["right_overhangs"] = (round(low.right / 1000 - width, 3), round(high.right / 1000 - width, 3),
                                  round(well.right / 1000 - width, 3))

    # tap contacts
    contacts = set()
    index = layout.find_layer(*layers["cont"])
    if index is not None:
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            box = iterator.shape().bbox().transformed(iterator.trans())
            contacts.add((box.left, box.bottom, box.right, box.top))
            iterator.next()
    # keep the contacts under the rails
    figures["tap_contacts"] = sorted(
        tuple(round(v / 1000, 3) for v in box) for box in contacts
        if box[3] <= 300 or box[1] >= round(height * 1000) - 300)
    figures["width"] = width
    return figures


def expected(template, width, variant=None):
    """The same figures as the template gives them for a cell of this width"""
    taps = template["taps"]
    size = round(taps["vss_contact_y"][1] - taps["vss_contact_y"][0], 3)
    contacts = []
    x = taps["contact_x0"]
    while x + size <= width - taps["contact_x0"] + 1e-9:
        for y0, y1 in (taps["vss_contact_y"], taps["vdd_contact_y"]):
            contacts.append((round(x, 3), y0, round(x + size, 3), y1))
        x += taps["contact_pitch"]
    figures = {
        "row.height": template["row"]["height"],
        "rails.vss_y": tuple(template["rails"]["vss_y"]),
        "rails.vdd_y": tuple(template["rails"]["vdd_y"]),
        "taps.substrate_activ_y": tuple(taps["substrate_activ_y"]),
        "taps.nwell_activ_y": tuple(taps["nwell_activ_y"]),
        "taps.substrate_psd_y": tuple(taps["substrate_psd_y"]),
        "taps.psd_overhang_x": taps["psd_overhang_x"],
        "pmos_psd.y": tuple(template["pmos_psd"]["y"]),
        "pmos_psd.overhang_x": template["pmos_psd"]["overhang_x"],
        "nwell.y": tuple(template["nwell"]["y"]),
        "nwell.overhang_x": template["nwell"]["overhang_x"],
        "right_overhangs": (taps["psd_overhang_x"], template["pmos_psd"]["overhang_x"],
                            template["nwell"]["overhang_x"]),
        "tap_contacts": sorted(contacts),
        "width": width,
    }
    if variant:
        figures["nwell.y"] = (variant["nwell_y0"], figures["nwell.y"][1])
        figures["pmos_psd.y"] = (variant["psd_y0"], figures["pmos_psd.y"][1])
    return figures


def compare(template, cell_name, gds=None):
    """Differences between the template and one kit cell, as text lines"""
    path = Path(gds) if gds else draw.kit_root() / KIT_GDS
    if not path.is_file():
        raise KitCheckError(f"{path}: kit GDS not found")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise KitCheckError(f"{path}: no cell {cell_name}")
    measured = measure(layout, cell, template)
    variant = template.get("kit_variants", {}).get(cell_name)
    wanted = expected(template, measured["width"], variant)
    differences = []
    for key, value in wanted.items():
        if isinstance(value, tuple):
            value = tuple(round(v, 3) for v in value)
        elif isinstance(value, float):
            value = round(value, 3)
        if measured.get(key) != value:
            differences.append(f"{cell_name} {key}: template {value}, kit {measured.get(key)}")
    return differences
