"""Drawing kit for SPRIG cells"""

import json
import os
from pathlib import Path

import klayout.db as db

from sprig import KIT

RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class DrawError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrawError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise DrawError(f"{path} does not exist")
    return path


def load_rules():
    path = kit_root() / RULES_JSON
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise DrawError(f"{path}: cannot read the kit's rule values ({error})") from None
    return rules


def via1_landing(rules, long="y"):
    """Half widths in x and y of the Metal1 that a Via1 needs, with the end enclosure along long"""
    half = rules["V1_a"] / 2
    wide, narrow = half + rules["V1_c1"], half + rules["V1_c"]
    return (narrow, wide) if long == "y" else (wide, narrow)


def um(value):
    return int(round(value * 1000))


class Canvas:
    """One cell being drawn, in um, on the kit's layers"""

    def __init__(self, layout, cell, template, rules):
        self.layout = layout
        self.cell = cell
        self.template = template
        self.rules = rules
        self.layers = {name: layout.layer(*pair) for name, pair in template["layers"].items()}

    # basic shapes
    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        shape = db.Box(um(x0), um(y0), um(x1), um(y1))
        self.cell.shapes(self.layers[layer]).insert(shape)
        return (x0, y0, x1, y1)

    def activ(self, x0, y0, x1, y1):
        return self.box("activ", x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        return self.box("gatpoly", x0, y0, x1, y1)

    def metal(self, x0, y0, x1, y1):
        return self.box("metal1", x0, y0, x1, y1)

    def gate(self, x, y0, y1):
        half = self.rules["Gat_a"] / 2
        return self.poly(x - half, y0, x + half, y1)

    # contacts
    def contact(self, x, y):
        half = self.rules["Cnt_a"] / 2
        return self.box("cont", x - half, y - half, x + half, y + half)

    def diffusion_contacts(self, x, y0, y1, most=None, align="center"):
        """Contacts on Activ spanning y0..y1, with a Metal1 strip over them

        most caps the number of contacts, which then sit at the top or bottom
        of the Activ when align says so, to leave Metal1 room above or below.
        """
        size = self.rules["Cnt_a"]
        pitch = size + self.rules["Cnt_b"]
        inset = self.rules["Cnt_c"]
        room = (y1 - y0) - 2 * inset
        if room < size - 1e-9:
            raise DrawError(f"no room for a contact between y {y0} and {y1}")
        count = int((room - size) / pitch + 1e-9) + 1
        if most:
            count = min(count, most)
        span = (count - 1) * pitch
        if align == "top":
            first = y1 - inset - size / 2 - span
        elif align == "bottom":
            first = y0 + inset + size / 2
        else:
            first = (y0 + y1) / 2 - span / 2
        for index in range(count):
            self.contact(x, first + index * pitch)
        low = first - size / 2
        high = first + (count - 1) * pitch + size / 2
        cap = self.rules["M1_c1"]
        return self.metal(x - size / 2, low - cap, x + size / 2, high + cap)

    def contact_box(self, x, y, cap="y"):
        """One contact on Activ with its Metal1; cap says where Metal1 takes its end enclosure"""
        half = self.rules["Cnt_a"] / 2
        end = self.rules["M1_c1"]
        self.contact(x, y)
        if cap == "x":
            return self.metal(x - half - end, y - half, x + half + end, y + half)
        return self.metal(x - half, y - half - end, x + half, y + half + end)

    def poly_contact(self, x, y, cap="y"):
        """Contact on GatPoly with its pad; cap says where Metal1 takes its end enclosure"""
        half = self.rules["Cnt_a"] / 2
        pad = half + self.rules["Cnt_d"]
        end = self.rules["M1_c1"]
        self.contact(x, y)
        self.poly(x - pad, y - pad, x + pad, y + pad)
        if cap == "x":
            return self.metal(x - half - end, y - half, x + half + end, y + half)
        return self.metal(x - half, y - half - end, x + half, y + half + end)

    # routing grid
    @property
    def activ_end(self):
        """Activ beyond the centre of its last contact"""
        return self.rules["Cnt_a"] / 2 + self.rules["Cnt_c"]

    def track(self, column, row):
        """Crossing of Metal2 track column and Metal1 track row"""
        tracks = self.template["tracks"]
        return round(column * tracks["metal2_pitch_x"], 3), round(row * tracks["metal1_pitch_y"], 3)

    def landing(self, column, row, long="y"):
        """Metal1 box that holds a Via1 on a track crossing"""
        x, y = self.track(column, row)
        half_x, half_y = via1_landing(self.rules, long)
        return (round(x - half_x, 3), round(y - half_y, 3), round(x + half_x, 3), round(y + half_y, 3))

    # pins
    def pin(self, name, x0, y0, x1, y1, label=True):
        self.box("metal1", x0, y0, x1, y1)
        self.box("metal1_pin", x0, y0, x1, y1)
        if label:
            text = db.Text(name, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2)))
            self.cell.shapes(self.layers["metal1_text"]).insert(text)

    # row frame
    def row(self, width):
        t = self.template
        height = t["row"]["height"]
        site = t["row"]["site_width"]
        if abs(width / site - round(width / site)) > 1e-6:
            raise DrawError(f"width {width} is not a whole number of {site} um sites")

        # boundary and wells
        self.box("boundary", 0, 0, width, height)
        well = t["nwell"]
        self.box("nwell", -well["overhang_x"], well["y"][0], width + well["overhang_x"], well["y"][1])
        psd = t["pmos_psd"]
        self.box("psd", -psd["overhang_x"], psd["y"][0], width + psd["overhang_x"], psd["y"][1])

        # taps under the rails
        taps = t["taps"]
        self.activ(0, taps["substrate_activ_y"][0], width, taps["substrate_activ_y"][1])
        overhang = taps["psd_overhang_x"]
        self.box("psd", -overhang, taps["substrate_psd_y"][0], width + overhang, taps["substrate_psd_y"][1])
        self.activ(0, taps["nwell_activ_y"][0], width, taps["nwell_activ_y"][1])
        size = self.rules["Cnt_a"]
        x = taps["contact_x0"]
        while x + size <= width - taps["contact_x0"] + 1e-9:
            for y0, y1 in (taps["vss_contact_y"], taps["vdd_contact_y"]):
                self.box("cont", x, y0, x + size, y1)
            x += taps["contact_pitch"]

        # rails
        self.pin("VSS", 0, t["rails"]["vss_y"][0], width, t["rails"]["vss_y"][1])
        self.pin("VDD", 0, t["rails"]["vdd_y"][0], width, t["rails"]["vdd_y"][1])

    def poly_runs(self):
        """GatPoly runs below the NMOS and above the PMOS, clear of the tap Activ"""
        taps = self.template["taps"]
        grid = self.rules["grid"]
        width = self.rules["Gat_a"] + 2 * grid
        low = taps["substrate_activ_y"][1] + self.rules["Gat_d"] + 2 * grid
        high = taps["nwell_activ_y"][0] - 2 * self.rules["Gat_d"]
        return (round(low, 3), round(low + width, 3)), (round(high - width, 3), round(high, 3))

    def device_rows(self):
        """Lowest NMOS Activ and highest PMOS Activ that leave room for the poly runs

        An NMOS gate end must stay a gate spacing clear of a run that passes under it, and
        a run above the PMOS is reached only by the gates it joins.
        """
        low, high = self.poly_runs()
        bottom = low[1] + self.rules["Gat_c"] + self.rules["Gat_b"]
        top = min(high[0] - self.rules["Gat_d"] - 2 * self.rules["grid"],
                  self.template["pmos_psd"]["y"][1] - self.rules["pSD_i"])
        return round(bottom, 3), round(top, 3)

    def strap(self, x, y0, y1, rail):
        """Metal1 from a source contact strip to its rail"""
        half = self.rules["Cnt_a"] / 2
        rails = self.template["rails"]
        if rail == "VSS":
            return self.metal(x - half, sum(rails["vss_y"]) / 2, x + half, y1)
        return self.metal(x - half, y0, x + half, sum(rails["vdd_y"]) / 2)
