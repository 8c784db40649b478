"""Shape of the delay tables in a Liberty file"""

from pathlib import Path

# a delay may fall by this much from one load to the next larger one before it counts as a fault, in ns;
# ngspice's own scatter between two runs of one entry stays well below it
SLACK_NS = 0.001

# transitions are left out, because a pass-gate output's slew can fall with its load where the input slew is slow
DELAY_TABLES = ("cell_rise", "cell_fall")


class TableError(Exception):
    pass


def falling_entries(path):
    """Every delay entry that is lower than the entry at the next smaller load

    Returns (cell, pin, related pin, table, slew index, load index, drop in ns) for each, so an empty list
    means that every table grows with its load.
    """
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError:
        raise TableError(f"{path}: Liberty not found") from None
    except Exception as error:
        raise TableError(f"{path}: cannot parse ({error})") from None

    found = []
    tables = 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                for kind in DELAY_TABLES:
                    groups = timing.get_groups(kind)
                    if not groups:
                        continue
                    table = groups[0]
                    try:
                        values = [[float(value) for value in row] for row in table.get_array("values")]
                    except (TypeError, ValueError) as error:
                        raise TableError(f"{path}: {cell.args[0]} {pin.args[0]} {kind} holds a value that is no "
                                         f"number ({error})") from None
                    tables += 1
                    for slew, row in enumerate(values):
                        for load in range(1, len(row)):
                            drop = row[load - 1] - row[load]
                            if drop > SLACK_NS:
                                found.append((str(cell.args[0]), str(pin.args[0]), related, kind, slew, load,
                                              round(drop, 6)))
    if not tables:
        raise TableError(f"{path}: holds no delay table")
    return found
