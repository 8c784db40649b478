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


DCA = {"S1": "(XN & CI1) | (X & !CI1)", "CO1": "(XN & A) | (X & CI1)"}


def test_paired_input_moves_with_its_leader():
    found = arcs.find(["A", "X", "XN", "CI1"], DCA, {"X": "XN"})
    leaders = [arc for arc in found if arc.related == "X"]
    mirrors = [arc for arc in found if arc.related == "XN"]
    assert len(leaders) == len(mirrors) == 4
    for mirror in mirrors:
        leader = found[mirror.mirror_of]
        assert leader.related == "X" and leader.output == mirror.output and leader.when == mirror.when
        assert {leader.sense, mirror.sense} == {"positive_unate", "negative_unate"}
    assert {(arc.sense, arc.when) for arc in leaders if arc.output == "CO1"} == {
        ("positive_unate", "!A&CI1"), ("negative_unate", "A&!CI1")}


def test_side_states_of_a_pass_input_cover_only_its_output():
    found = arcs.find(["A", "X", "XN", "CI1"], DCA, {"X": "XN"})
    carry = [arc for arc in found if arc.related == "A"]
    assert len(carry) == 1 and carry[0].output == "CO1"
    assert carry[0].sides == [{"X": 0, "CI1": 0}, {"X": 0, "CI1": 1}]


def test_pair_of_an_unknown_input_fails():
    with pytest.raises(LogicError, match="not both inputs"):
        arcs.find(["A", "X"], {"S": "A & X"}, {"X": "XN"})
