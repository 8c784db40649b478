"""SPRIG PCell library"""

import klayout.db as db

from sprig.pcells.dca import Dca
from sprig.pcells.dfrbp4 import Dfrbp4
from sprig.pcells.tgmux2 import TgMux2
from sprig.pcells.xnx2 import Xnx2

CELLS = {cell.NAME: cell for cell in (TgMux2, Xnx2, Dca, Dfrbp4)}

LIBRARY = "SPRIG"


class SprigLibrary(db.Library):
    def __init__(self):
        self.description = "SPRIG cells for IHP SG13G2"
        for name, cell in CELLS.items():
            self.layout().register_pcell(name, cell())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = SprigLibrary()
    return _library
