"""Boolean functions and the timing arcs they imply."""

import pytest

from fulcrum.function import Function, FunctionError, arcs, condition, states

MUX2 = {"X": "(A0&!S) | (A1&S)"}


def arc_list(found, pin):
    return [(arc["sense"], arc["when"]) for arc in found if arc["pin"] == pin]


def test_mux2_select_splits():
    found = arcs(["A0", "A1", "S"], MUX2)
    assert arc_list(found, "S") == [("positive_unate", "!A0&A1"), ("negative_unate", "A0&!A1")]


def test_mux2_data_is_unate():
    found = [arc for arc in arcs(["A0", "A1", "S"], MUX2) if arc["pin"] == "A0"]
    assert [(arc["sense"], arc["when"]) for arc in found] == [("positive_unate", None)]
    assert found[0]["states"] == [{"A1": False, "S": False}, {"A1": True, "S": False}]


def test_xor3_splits_with_two_states():
    found = arcs(["A", "B", "C"], {"X": "A^B^C"})
    assert len(found) == 6
    assert all(len(arc["states"]) == 2 and arc["when"] for arc in found)
    assert arc_list(found, "A") == [("positive_unate", "!B&!C | B&C"), ("negative_unate", "!B&C | B&!C")]


def test_inverter():
    found = arcs(["A"], {"Y": "!A"})
    assert [(arc["sense"], arc["when"], arc["states"]) for arc in found] == [("negative_unate", None, [{}])]


@pytest.mark.parametrize("text, state, value", [
    ("!A&B", {"A": 0, "B": 0}, False),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, True),
    ("A&B|C", {"A": 0, "B": 0, "C": 1}, True),
    ("A^B|C", {"A": 1, "B": 1, "C": 1}, True),
    ("A|B^C", {"A": 1, "B": 1, "C": 1}, True),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, False),
    ("A^B&C", {"A": 1, "B": 0, "C": 1}, True),
    ("A&B^C", {"A": 0, "B": 1, "C": 1}, False),
    ("A&B^C", {"A": 1, "B": 1, "C": 0}, True),
    ("!(A|B)", {"A": 0, "B": 1}, False),
])
def test_precedence(text, state, value):
    assert Function(text)(state) is value


def test_states_and_condition():
    assert list(states(["A", "B"]))[1] == {"A": False, "B": True}
    assert condition({"A": True, "B": False}) == "A&!B"
    assert condition({}) == "1"


@pytest.mark.parametrize("text", ["", "  ", "(A&B", "A&B)", "A$B", "A&", "A|", "!", "()", "A B"])
def test_garbled_function(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_output_uses_unknown_pin():
    with pytest.raises(FunctionError, match="B"):
        arcs(["A"], {"Y": "A&B"})


def test_repeated_input():
    with pytest.raises(FunctionError, match="A"):
        arcs(["A", "A"], {"Y": "A"})


def test_missing_value():
    with pytest.raises(FunctionError, match="B"):
        Function("A&B")({"A": True})


def test_value_not_a_level():
    with pytest.raises(FunctionError):
        Function("A&B")({"A": True, "B": "0"})


MUXS = {"X": "(S&!S_N&A1) | (!S&S_N&A0)"}


def test_pair_moves_as_complements():
    found = arcs(["A0", "A1", "S", "S_N"], MUXS, {"S_N": "S"}, "S ^ S_N")
    assert arc_list(found, "S") == [("positive_unate", "!A0&A1"), ("negative_unate", "A0&!A1")]
    assert arc_list(found, "S_N") == [("positive_unate", "A0&!A1"), ("negative_unate", "!A0&A1")]
    assert all("S_N" not in state for arc in found if arc["pin"] == "S" for state in arc["states"])


def test_single_rail_arcs_differ_from_paired_ones():
    # moved alone, S leaves the legal states, which the legal condition then removes
    found = arcs(["A0", "A1", "S", "S_N"], MUXS, None, "S ^ S_N")
    assert arc_list(found, "S") == []
    assert arc_list(arcs(["A0", "A1", "S", "S_N"], MUXS), "S") != []


def test_legal_drops_states_on_either_side_of_a_move():
    found = arcs(["A", "B"], {"Y": "A|B"}, None, "!(A&B)")
    assert [arc["states"] for arc in found if arc["pin"] == "A"] == [[{"B": False}]]


@pytest.mark.parametrize("complement, message", [
    ({"S_N": "T"}, "must both be inputs"),
    ({"S": "S"}, "cannot be a pair"),
    ({"S_N": "S", "A0": "S"}, "cannot be a pair"),
])
def test_bad_pairs(complement, message):
    with pytest.raises(FunctionError, match=message):
        arcs(["A0", "A1", "S", "S_N"], MUXS, complement)


def test_legal_with_unknown_pin():
    with pytest.raises(FunctionError, match="legal uses Q"):
        arcs(["A0", "A1", "S", "S_N"], MUXS, None, "S ^ Q")


# Three-state outputs

EBUFN = {"Z": "A"}


def test_three_state_data_arc_only_where_driven():
    found = [arc for arc in arcs(["A", "TE_B"], EBUFN, three_state={"Z": "TE_B"}) if arc["pin"] == "A"]
    assert [(arc["kind"], arc["sense"], arc["states"]) for arc in found] == [("combinational", "positive_unate", [{"TE_B": False}])]


def test_three_state_enable_and_disable_arcs():
    found = [arc for arc in arcs(["A", "TE_B"], EBUFN, three_state={"Z": "TE_B"}) if arc["pin"] == "TE_B"]
    assert [(arc["kind"], arc["sense"]) for arc in found] == [("three_state_enable", "negative_unate"),
                                                              ("three_state_disable", "positive_unate")]
    enable, disable = found
    assert enable["edge_states"] == {"rise": [{"A": True}], "fall": [{"A": False}]}
    # a disable arc's rise is 0 to Z, so it is made where the driven output was low
    assert disable["edge_states"] == {"rise": [{"A": False}], "fall": [{"A": True}]}


def test_three_state_with_an_active_high_enable():
    found = [arc for arc in arcs(["A", "TE"], {"Z": "!A"}, three_state={"Z": "!TE"}) if arc["pin"] == "TE"]
    assert [(arc["kind"], arc["sense"]) for arc in found] == [("three_state_enable", "positive_unate"),
                                                              ("three_state_disable", "negative_unate")]
    assert found[0]["edge_states"] == {"rise": [{"A": False}], "fall": [{"A": True}]}


@pytest.mark.parametrize("three_state, message", [
    ({"Y": "TE_B"}, "not an output"),
    ({"Z": "EN"}, "not an input"),
    ({"Z": "TE_B | !TE_B"}, "some states"),
    ({"Z": "TE_B & !TE_B"}, "some states"),
    ({"Z": "TE_B &"}, "operand"),
])
def test_three_state_errors(three_state, message):
    with pytest.raises(FunctionError, match=message):
        arcs(["A", "TE_B"], EBUFN, three_state=three_state)
