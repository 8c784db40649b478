"""Delay tables that grow with their load"""

import re

import pytest

from sprig import ROOT
from sprig.views.tables import TableError, falling_entries

COMMITTED = [ROOT / "lib" / "sprig_typ_1p20V_25C.lib", ROOT / "lib" / "sprig_slow_1p08V_125C.lib"]

SMALL = """library (probe) {
  cell (probe_1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.10, ROW1, 0.30", "0.12, 0.22, 0.32");
        }
      }
    }
  }
}
"""


def small(tmp_path, middle):
    path = tmp_path / "probe.lib"
    path.write_text(SMALL.replace("ROW1", middle))
    return path


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.name)
def test_committed_delays_grow_with_load(path):
    assert falling_entries(path) == []


def test_drop_within_the_slack_passes(tmp_path):
    assert falling_entries(small(tmp_path, "0.0991")) == []


def test_drop_past_the_slack_is_found(tmp_path):
    found = falling_entries(small(tmp_path, "0.0989"))
    assert [entry[:6] for entry in found] == [("probe_1", "Y", "A", "cell_rise", 0, 1)]


def test_halved_clock_to_q_entry_is_found(tmp_path):
    text = COMMITTED[0].read_text()
    cell = text.index("cell (sp_dfrbp4_1)")
    start = text.index('related_pin : "CLK"', text.index("pin (Q0)", cell))
    table = text.index("cell_rise", start)
    rows = text.index("values (", table)
    second = text.index('"', text.index('"', text.index('"', rows) + 1) + 1)
    end = text.index('"', second + 1)
    values = text[second + 1:end].split(",")
    values[1] = f" {float(values[1]) / 2:g}"
    path = tmp_path / "halved.lib"
    path.write_text(text[:second + 1] + ",".join(values) + text[end:])
    found = falling_entries(path)
    assert ("sp_dfrbp4_1", "Q0", "CLK", "cell_rise", 1, 1) in [entry[:6] for entry in found]


def test_value_that_is_no_number_fails(tmp_path):
    with pytest.raises(TableError, match="no number"):
        falling_entries(small(tmp_path, "fast"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        falling_entries(tmp_path / "none.lib")


def test_library_without_tables_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text(re.sub(r"timing \(\) \{.*?\n      \}\n", "", SMALL, flags=re.S))
    with pytest.raises(TableError, match="no delay table"):
        falling_entries(path)
