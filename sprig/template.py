"""Row template"""

from pathlib import Path

from sprig import ROOT, read_toml

TEMPLATE = ROOT / "tech" / "template.toml"

REQUIRED = {
    "layers": ["activ", "gatpoly", "cont", "metal1", "metal1_pin", "metal1_text", "psd", "nwell", "boundary"],
    "row": ["height", "site_width", "site"],
    "rails": ["vss_y", "vdd_y"],
    "taps": ["substrate_activ_y", "substrate_psd_y", "nwell_activ_y", "psd_overhang_x",
             "contact_x0", "contact_pitch", "vss_contact_y", "vdd_contact_y"],
    "nwell": ["overhang_x", "y"],
    "pmos_psd": ["overhang_x", "y"],
    "tracks": ["metal1_pitch_y", "metal2_pitch_x"],
}


class TemplateError(Exception):
    pass


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{path}: {key} must be a number, not {value!r}")
    return float(value)


def _check(path, section, key, value):
    where = f"{section}.{key}"
    if section == "layers":
        if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) for v in value)):
            raise TemplateError(f"{path}: {where} must be [layer, datatype]")
        return
    if key == "site":
        if not isinstance(value, str) or not value:
            raise TemplateError(f"{path}: {where} must be a site name")
        return
    if isinstance(value, list):
        if len(value) != 2:
            raise TemplateError(f"{path}: {where} must be [low, high]")
        low, high = (_number(path, where, v) for v in value)
        if low >= high:
            raise TemplateError(f"{path}: {where} is empty ({low} to {high})")
        return
    if _number(path, where, value) < 0:
        raise TemplateError(f"{path}: {where} is negative")


def load(path=TEMPLATE):
    path = Path(path)

    # read the numbers
    numbers = read_toml(path, TemplateError, "template")

    # check that every number is there and sane
    for section, keys in REQUIRED.items():
        if section not in numbers:
            raise TemplateError(f"{path}: section [{section}] is missing")
        for key in keys:
            if key not in numbers[section]:
                raise TemplateError(f"{path}: {section}.{key} is missing")
            _check(path, section, key, numbers[section][key])

    # check the row against the routing grid
    row = numbers["row"]
    tracks = numbers["tracks"]
    if abs(row["height"] / tracks["metal1_pitch_y"] - round(row["height"] / tracks["metal1_pitch_y"])) > 1e-6:
        raise TemplateError(f"{path}: row height {row['height']} is not on the Metal1 grid")
    if abs(row["site_width"] - tracks["metal2_pitch_x"]) > 1e-6:
        raise TemplateError(f"{path}: site width {row['site_width']} differs from the Metal2 pitch")

    return numbers
