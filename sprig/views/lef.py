"""LEF abstract from the drawn layout"""

import klayout.db as db


class LefError(Exception):
    pass


def _rects(region, dbu):
    rects = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if piece.num_points() != 4 or db.Polygon(box) != piece:
                raise LefError(f"metal shape {polygon} is not Manhattan")
            rects.append(tuple(round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(rects)


def pin_regions(layout, cell, template):
    """Metal1 of each labelled pin: the pin shapes and all Metal1 joined to them"""
    layers = template["layers"]
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layers["metal1"]))).merged()
    pins = db.Region(cell.begin_shapes_rec(layout.layer(*layers["metal1_pin"]))).merged()
    labels = {}
    for shape in cell.each_shape(layout.layer(*layers["metal1_text"])):
        if shape.is_text():
            labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)

    # give every pin shape exactly one label
    owner = {}
    for polygon in pins.each():
        names = {name for name, points in labels.items() if any(polygon.inside(point) for point in points)}
        if not names:
            raise LefError(f"{cell.name}: pin shape at {polygon.bbox()} has no label")
        if len(names) > 1:
            raise LefError(f"{cell.name}: pin shape at {polygon.bbox()} has labels {sorted(names)}")
        owner.setdefault(names.pop(), db.Region()).insert(polygon)

    for name in labels:
        if name not in owner:
            raise LefError(f"{cell.name}: label {name} is not on a Metal1 pin shape")

    # grow each pin by the Metal1 it touches
    result = {}
    for name, region in owner.items():
        result[name] = metal.interacting(region)
    taken = db.Region()
    for region in result.values():
        if (taken & region).area():
            raise LefError(f"{cell.name}: two pins share Metal1")
        taken += region
    return result, metal - taken


def antenna_areas(layout, cell, template, regions):
    """Gate and diffusion area under each pin, in um2, from the layers as drawn"""
    layers = template["layers"]

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name]))).merged()

    activ, poly, contacts = region("activ"), region("gatpoly"), region("cont")
    channels = activ & poly
    diffusion = activ - poly
    scale = layout.dbu * layout.dbu
    result = {}
    for name, metal in regions.items():
        touching = contacts.interacting(metal)
        gates = poly.interacting(touching - activ) & channels
        islands = diffusion.interacting(touching)
        result[name] = (round(gates.area() * scale, 4), round(islands.area() * scale, 4))
    return result


def write(layout, cell, template, pins, path):
    """pins maps each pin name to its LEF direction, in the schematic's order"""
    regions, obstruction = pin_regions(layout, cell, template)
    for name in pins:
        if name not in regions:
            raise LefError(f"{cell.name}: pin {name} is not drawn in the layout")
    for name in regions:
        if name not in pins:
            raise LefError(f"{cell.name}: the layout draws pin {name}, which the cell does not declare")

    antennas = antenna_areas(layout, cell, template, regions)
    row = template["row"]
    width = round(cell.bbox_per_layer(layout.layer(*template["layers"]["boundary"])).width() * layout.dbu, 3)
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {width:g} BY {row['height']:g} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {row['site']} ;",
    ]
    for name, direction in pins.items():
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {direction} ;")
        if name in ("VDD", "VSS"):
            lines.append(f"    USE {'POWER' if name == 'VDD' else 'GROUND'} ;")
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.append("    USE SIGNAL ;")
            gate, diffusion = antennas[name]
            if gate:
                lines.append("    ANTENNAMODEL OXIDE1 ;")
                lines.append(f"      ANTENNAGATEAREA {gate:g} LAYER Metal1 ;")
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {diffusion:g} LAYER Metal1 ;")
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        for rect in _rects(regions[name], layout.dbu):
            lines.append("        RECT {:g} {:g} {:g} {:g} ;".format(*rect))
        lines.append("    END")
        lines.append(f"  END {name}")
    # every other metal, the upper layers of cells that route inside on them included
    blocked = [("Metal1", _rects(obstruction, layout.dbu))]
    for name, key in (("Metal2", "metal2"), ("Metal3", "metal3")):
        if key in template["layers"]:
            region = db.Region(cell.begin_shapes_rec(layout.layer(*template["layers"][key]))).merged()
            blocked.append((name, _rects(region, layout.dbu)))
    if any(rects for _, rects in blocked):
        lines.append("  OBS")
        for name, rects in blocked:
            if not rects:
                continue
            lines.append(f"    LAYER {name} ;")
            for rect in rects:
                lines.append("      RECT {:g} {:g} {:g} {:g} ;".format(*rect))
        lines.append("  END")
    lines.append(f"END {cell.name}")
    lines.append("")
    lines.append("END LIBRARY")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
