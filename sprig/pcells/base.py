"""PCell base for SPRIG cells"""

import klayout.db as db

from sprig import draw, template


class SprigCell(db.PCellDeclarationHelper):
    """A row cell whose geometry is drawn by draw_cell from the template and the kit's rules"""

    name = None
    sites = None
    pins = {}
    functions = {}
    sizes = {}

    def __init__(self):
        super().__init__()
        for key, (text, default) in self.sizes.items():
            self.param(key, self.TypeDouble, text, default=default)

    def display_text_impl(self):
        return self.name

    @property
    def width(self):
        return self.sites * self._template["row"]["site_width"]

    def produce_impl(self):
        self._template = template.load()
        canvas = draw.Canvas(self.layout, self.cell, self._template, draw.load_rules())
        sizes = {key: getattr(self, key) for key in self.sizes}
        canvas.row(self.width)
        self.draw_cell(canvas, **sizes)

    def draw_cell(self, canvas, **sizes):
        raise NotImplementedError
