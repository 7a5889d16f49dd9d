import pytest

from knit_corners.cells import (FunctionError, combinational_arcs, evaluate, parse_function, parse_when,
                                sensitising_states, slowest, when_string)

NOR4B = "(!A&!B&!C&D_N)"
NOR4B_INPUTS = ["A", "B", "C", "D_N"]


def test_nor4b_arcs_and_senses():
    arcs = {arc.related_pin: arc for arc in combinational_arcs(NOR4B, NOR4B_INPUTS, "Y")}
    assert sorted(arcs) == NOR4B_INPUTS
    for pin in ("A", "B", "C"):
        assert arcs[pin].timing_sense == "negative_unate"
        (state,) = arcs[pin].states
        assert state.values == {**{p: 0 for p in ("A", "B", "C") if p != pin}, "D_N": 1}
    assert arcs["D_N"].timing_sense == "positive_unate"
    (state,) = arcs["D_N"].states
    assert state.values == {"A": 0, "B": 0, "C": 0}
    assert state.positive


def test_inverter():
    (arc,) = combinational_arcs("!A", ["A"], "Y")
    assert arc.timing_sense == "negative_unate"
    assert arc.states[0].values == {}


def test_non_unate_xor():
    states = sensitising_states("A^B", ["A", "B"], "A")
    assert [(s.values, s.positive) for s in states] == [({"B": 0}, True), ({"B": 1}, False)]
    (arc, _) = combinational_arcs("A^B", ["A", "B"], "Y")
    assert arc.timing_sense == "non_unate"


@pytest.mark.parametrize("text, values, expected", [
    ("A B", {"A": 1, "B": 1}, True),
    ("A B", {"A": 1, "B": 0}, False),
    ("A'+B", {"A": 1, "B": 0}, False),
    ("!(A|B)&C", {"A": 0, "B": 0, "C": 1}, True),
    ("A^B^C", {"A": 1, "B": 1, "C": 1}, True),
])
def test_liberty_operators(text, values, expected):
    assert evaluate(parse_function(text), values) is expected


@pytest.mark.parametrize("text", ["", "A&", "(A|B", "A$B", "A)"])
def test_garbled_function_refused(text):
    with pytest.raises(FunctionError):
        parse_function(text)


def test_function_with_unknown_pin_refused():
    with pytest.raises(FunctionError, match="not inputs"):
        combinational_arcs("!(A&Q)", ["A"], "Y")


def test_when_round_trip():
    values = {"A": 1, "B": 0, "C": 0, "D_N": 1}
    text = when_string(values)
    assert text == "A&!B&!C&D_N"
    assert parse_when(text, NOR4B_INPUTS) == values


@pytest.mark.parametrize("text", ["A&!B&!C", "A&!B&!C&D_N&A", "A|B|C|D_N", "A&!B&!C&E", "A&&B&C&D_N"])
def test_garbled_when_refused(text):
    with pytest.raises(FunctionError):
        parse_when(text, NOR4B_INPUTS)


def test_slowest_both_orders():
    assert slowest([1.0, 1.2]) == 1
    assert slowest([1.2, 1.0]) == 0
    assert slowest([0.5, 0.5]) == 0


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        slowest([])
