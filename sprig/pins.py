"""Router access of Metal1 pins"""

import math

import klayout.db as db

from sprig.draw import via1_landing
from sprig.views.lef import pin_regions


class PinError(Exception):
    pass


def landings(rules):
    """Metal1 boxes that a Via1 needs, as half widths in x and y, in both orientations"""
    return [via1_landing(rules, "x"), via1_landing(rules, "y")]


def access_points(region, bbox, template, rules, dbu):
    """Track crossings (x on the Metal2 pitch, y on the Metal1 pitch) where a Via1 lands inside region"""
    pitch_x = template["tracks"]["metal2_pitch_x"]
    pitch_y = template["tracks"]["metal1_pitch_y"]
    left, bottom, right, top = (v * dbu for v in (bbox.left, bbox.bottom, bbox.right, bbox.top))
    points = []
    for i in range(math.floor(left / pitch_x), math.ceil(right / pitch_x) + 1):
        for j in range(math.floor(bottom / pitch_y), math.ceil(top / pitch_y) + 1):
            x, y = i * pitch_x, j * pitch_y
            for half_x, half_y in landings(rules):
                box = db.Box(round((x - half_x) / dbu), round((y - half_y) / dbu),
                             round((x + half_x) / dbu), round((y + half_y) / dbu))
                if (db.Region(box) - region).is_empty():
                    points.append((round(x, 3), round(y, 3)))
                    break
    return points


def check(layout, cell, template, rules, pins):
    """Each signal pin must have a Via1 landing on a track crossing; returns the crossings per pin"""
    regions, _ = pin_regions(layout, cell, template)
    boundary = cell.bbox_per_layer(layout.layer(*template["layers"]["boundary"]))
    result = {}
    for name, direction in pins.items():
        if name in ("VDD", "VSS"):
            continue
        if name not in regions:
            raise PinError(f"{cell.name}: pin {name} is not drawn")
        points = access_points(regions[name], boundary, template, rules, layout.dbu)
        if not points:
            raise PinError(f"{cell.name}: pin {name} holds no Via1 on a track crossing "
                           f"(x on {template['tracks']['metal2_pitch_x']} um, y on {template['tracks']['metal1_pitch_y']} um)")
        result[name] = points
    return result
