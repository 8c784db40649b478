"""Cell functions and timing arcs"""

import pytest

from sprig.char import arcs
from sprig.logic import Expression, LogicError, minterm, states


def test_mux_function_in_both_syntaxes():
    mux = Expression("(!S & A0) | (S & A1)")
    assert mux.render("liberty") == "(!S & A0) | (S & A1)"
    assert mux.render("verilog") == "(~S & A0) | (S & A1)"
    assert [mux.value({"S": s, "A0": 1, "A1": 0}) for s in (0, 1)] == [1, 0]


def test_and_binds_tighter_than_xor_and_or():
    function = Expression("A | B & C ^ D")
    assert function.value({"A": 0, "B": 1, "C": 1, "D": 1}) == 0
    assert function.value({"A": 1, "B": 0, "C": 0, "D": 0}) == 1


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B", "", "A B"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        Expression(text)


def test_states_count_with_the_first_pin_lowest():
    assert [tuple(s.values()) for s in states(["A", "B"])] == [(0, 0), (1, 0), (0, 1), (1, 1)]
    assert minterm({"A0": 1, "A1": 0}) == "A0&!A1"


def test_mux_select_splits_by_when():
    found = arcs.find(["A0", "A1", "S"], {"X": "(!S & A0) | (S & A1)"})
    select = [arc for arc in found if arc.related == "S"]
    assert {(arc.sense, arc.when) for arc in select} == {("positive_unate", "!A0&A1"),
                                                         ("negative_unate", "A0&!A1")}
    data = [arc for arc in found if arc.related == "A0"]
    assert len(data) == 1 and data[0].when is None and data[0].sense == "positive_unate"
    assert [side["S"] for side in data[0].sides] == [0, 0]


def test_xor_arcs_carry_both_senses():
    found = arcs.find(["A", "B"], {"X": "A ^ B", "XN": "!(A ^ B)"})
    assert len(found) == 8
    a_to_xn = {arc.when: arc.sense for arc in found if arc.related == "A" and arc.output == "XN"}
    assert a_to_xn == {"!B": "negative_unate", "B": "positive_unate"}


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(LogicError, match="not inputs"):
        arcs.find(["A"], {"X": "A & C"})


def test_quiet_sides_of_the_mux_select():
    quiet = arcs.quiet_sides(["A0", "A1", "S"], {"X": "(!S & A0) | (S & A1)"}, "S")
    assert quiet == [{"A0": 0, "A1": 0}, {"A0": 1, "A1": 1}]
