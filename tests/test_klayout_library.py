"""SPRIG PCells in the KLayout application"""

import subprocess

from sprig import ROOT, pcells


def test_library_places_every_cell_in_klayout():
    result = subprocess.run(
        ["klayout", "-b", "-rm", str(ROOT / "scripts" / "sprig_pcells.py"),
         "-r", str(ROOT / "tests" / "cases" / "klayout_place.py")],
        capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    placed = sorted(line.split()[1] for line in result.stdout.splitlines() if line.startswith("placed "))
    assert placed == sorted(pcells.CELLS)
