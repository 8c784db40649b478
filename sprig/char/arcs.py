"""Timing arcs of a combinational cell"""

from dataclasses import dataclass, field

from sprig.logic import Expression, LogicError, minterm, states

FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    when: str | None
    # side states that sensitise the arc, each a dict of the other inputs in the output's function
    sides: list = field(default_factory=list)
    # the input that always moves against the related one, such as XN against X
    paired: str | None = None
    # an arc of the paired input copies the tables of this arc, with the sense turned over
    mirror_of: int | None = None


def legal(state, pairs):
    """state with each paired input set against its leader"""
    full = dict(state)
    for leader, follower in pairs.items():
        if leader in full:
            full[follower] = 1 - full[leader]
    return full


def independent(inputs, pairs):
    followers = set((pairs or {}).values())
    return [pin for pin in inputs if pin not in followers]


def find(inputs, functions, pairs=None):
    """Arcs of every output from every input, split by when where the sense changes with the side state

    pairs maps an input to the one that is always its inverse; the follower gets mirrored arcs only.
    """
    pairs = pairs or {}
    for leader, follower in pairs.items():
        if leader not in inputs or follower not in inputs:
            raise LogicError(f"pair {leader} and {follower} are not both inputs")
    free = independent(inputs, pairs)
    arcs = []
    for output, text in functions.items():
        function = Expression(text)
        unknown = [pin for pin in function.pins() if pin not in inputs]
        if unknown:
            raise LogicError(f"{output} = {text} names {', '.join(unknown)}, which are not inputs")
        support = [pin for pin in free if pin in function.pins() or pairs.get(pin) in function.pins()]
        for related in free:
            others = [pin for pin in support if pin != related]
            groups = {"positive_unate": [], "negative_unate": []}
            for side in states(others):
                low = function.value(legal({**side, related: 0}, pairs))
                high = function.value(legal({**side, related: 1}, pairs))
                if low != high:
                    groups["positive_unate" if high else "negative_unate"].append(side)
            split = all(groups.values())
            for sense, sides in groups.items():
                if not sides:
                    continue
                when = " | ".join(minterm(side) for side in sides) if split else None
                arcs.append(Arc(related, output, sense, when, sides, pairs.get(related)))

    # the follower of a pair moves with its leader, so its arcs are the leader's turned over
    for index, arc in enumerate(list(arcs)):
        if arc.paired:
            arcs.append(Arc(arc.paired, arc.output, FLIP[arc.sense], arc.when, arc.sides, arc.related, index))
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
