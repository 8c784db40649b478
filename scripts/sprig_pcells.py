"""SPRIG PCell library for KLayout"""

import sys
from pathlib import Path

# make the sprig package importable from this checkout
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sprig import pcells  # noqa: E402

pcells.library()
