"""Template reader"""

import pytest

from sprig import ROOT, template

CASES = ROOT / "tests" / "cases"


def test_template_loads(numbers):
    assert numbers["row"]["height"] == 3.78
    assert numbers["row"]["site_width"] == 0.48


def test_missing_template_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="template not found"):
        template.load(tmp_path / "nothing.toml")


def test_garbled_template_fails():
    with pytest.raises(template.TemplateError, match="not valid TOML"):
        template.load(CASES / "template_garbled.toml")


def test_missing_section_fails():
    with pytest.raises(template.TemplateError, match=r"section \[rails\] is missing"):
        template.load(CASES / "template_no_rails.toml")


def _variant(tmp_path, old, new):
    text = (ROOT / "tech" / "template.toml").read_text()
    assert old in text
    path = tmp_path / "template.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_text_for_number_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="must be a number"):
        template.load(_variant(tmp_path, "height = 3.78", 'height = "3.78"'))


def test_empty_range_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="is empty"):
        template.load(_variant(tmp_path, "vss_y = [-0.22, 0.22]", "vss_y = [0.22, -0.22]"))


def test_height_off_the_metal1_grid_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="not on the Metal1 grid"):
        template.load(_variant(tmp_path, "height = 3.78", "height = 3.785"))
