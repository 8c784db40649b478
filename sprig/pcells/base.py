"""PCell base for SPRIG cells"""

import klayout.db as db

from sprig import draw, template


class SprigCell(db.PCellDeclarationHelper):
    """A row cell whose geometry is drawn by draw_cell from the template and the kit's rules"""

    NAME = None
    SITES = None
    PINS = {}
    FUNCTIONS = {}
    NOTES = {}
    PAIRS = {}
    SHARED = False
    # time in ns for each characterised edge to settle, where the template's is too short for the cell
    SETTLE_NS = None
    SIZES = {}

    def __init__(self):
        super().__init__()
        for key, (text, default) in self.SIZES.items():
            self.param(key, self.TypeDouble, text, default=default)

    def display_text_impl(self):
        return self.NAME

    @property
    def width(self):
        return self.SITES * self._template["row"]["site_width"]

    def produce_impl(self):
        self._template = template.load()
        canvas = draw.Canvas(self.layout, self.cell, self._template, draw.load_rules())
        sizes = {key: getattr(self, key) for key in self.SIZES}
        canvas.row(self.width)
        self.draw_cell(canvas, **sizes)

    def draw_cell(self, canvas, **sizes):
        raise NotImplementedError
