"""Cell builds through the PCell library"""

import klayout.db as db

from sprig import pcells


class UnknownCell(Exception):
    pass


def layout(name, **sizes):
    if name not in pcells.CELLS:
        known = ", ".join(sorted(pcells.CELLS))
        raise UnknownCell(f"unknown cell {name!r}; the library has {known}")
    pcells.library()

    # instantiate the PCell and freeze it under the cell's own name
    result = db.Layout()
    result.dbu = 0.001
    proxy = result.create_cell(name, pcells.LIBRARY, sizes)
    if proxy is None:
        raise UnknownCell(f"the {pcells.LIBRARY} library could not make {name}")
    static = result.cell(result.convert_cell_to_static(proxy.cell_index()))
    result.delete_cell(proxy.cell_index())
    result.cleanup()
    static.name = name
    return result, static


def write_gds(name, path, **sizes):
    result, cell = layout(name, **sizes)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    result.write(str(path), options)
    return result, cell
