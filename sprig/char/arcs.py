"""Timing arcs of a combinational cell"""

from dataclasses import dataclass, field

from sprig.logic import Expression, LogicError, minterm, states


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    when: str | None
    # side states that sensitise the arc, each a dict of the other inputs
    sides: list = field(default_factory=list)


def find(inputs, functions):
    """Arcs of every output from every input, split by when where the sense changes with the side state"""
    arcs = []
    for output, text in functions.items():
        function = Expression(text)
        unknown = [pin for pin in function.pins() if pin not in inputs]
        if unknown:
            raise LogicError(f"{output} = {text} names {', '.join(unknown)}, which are not inputs")
        for related in inputs:
            others = [pin for pin in inputs if pin != related]
            groups = {"positive_unate": [], "negative_unate": []}
            for side in states(others):
                low = function.value({**side, related: 0})
                high = function.value({**side, related: 1})
                if low != high:
                    groups["positive_unate" if high else "negative_unate"].append(side)
            split = all(groups.values())
            for sense, sides in groups.items():
                if not sides:
                    continue
                when = " | ".join(minterm(side) for side in sides) if split else None
                arcs.append(Arc(related, output, sense, when, sides))
    return arcs


def quiet_sides(inputs, functions, related):
    """Side states in which related moves no output"""
    found = []
    others = [pin for pin in inputs if pin != related]
    compiled = [Expression(text) for text in functions.values()]
    for side in states(others):
        if all(f.value({**side, related: 0}) == f.value({**side, related: 1}) for f in compiled):
            found.append(side)
    return found
