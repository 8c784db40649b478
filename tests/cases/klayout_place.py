"""Place each SPRIG PCell in the KLayout application"""

import pya

library = pya.Library.library_by_name("SPRIG")
layout = pya.Layout()
for name in library.layout().pcell_names():
    cell = layout.create_cell(name, "SPRIG", {})
    print(f"placed {name} {cell.bbox()}")
