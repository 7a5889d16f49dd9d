import pytest

from knit_corners.cells import (Arc, FunctionError, combinational_arcs, group_conditions, evaluate, parse_function, parse_when,
                                sensitising_states, slowest, three_state_arcs, when_string)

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


def test_xor_pin_gets_a_group_for_each_sense():
    states = sensitising_states("A^B", ["A", "B"], "A")
    assert [(s.values, s.positive) for s in states] == [({"B": 0}, True), ({"B": 1}, False)]
    positive, negative, _, _ = combinational_arcs("A^B", ["A", "B"], "Y")
    assert (positive.related_pin, positive.timing_sense, positive.label) == ("A", "positive_unate", "A->Y~pos")
    assert (negative.related_pin, negative.timing_sense, negative.label) == ("A", "negative_unate", "A->Y~neg")
    assert [s.values for s in positive.states] == [{"B": 0}] and [s.values for s in negative.states] == [{"B": 1}]


def test_a_group_of_both_senses_is_refused():
    arc = Arc("A", "Y", sensitising_states("A^B", ["A", "B"], "A"))
    with pytest.raises(FunctionError, match="both senses"):
        arc.timing_sense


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


# THE SPECIFICATION'S OTHER CELLS

A221OI = "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"
A221OI_INPUTS = ["A1", "A2", "B1", "B2", "C1"]
MUX2I = "(!A0&!S) | (!A1&S)"
FA_SUM = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"
FA_COUT = "(A&B) | (A&CIN) | (B&CIN)"


def test_a221oi_side_states():
    arcs = {arc.related_pin: arc for arc in combinational_arcs(A221OI, A221OI_INPUTS, "Y")}
    assert {pin: len(arc.states) for pin, arc in arcs.items()} == {"A1": 3, "A2": 3, "B1": 3, "B2": 3, "C1": 9}
    assert all(arc.timing_sense == "negative_unate" for arc in arcs.values())
    for state in arcs["A1"].states:
        assert state.values["A2"] == 1 and state.values["C1"] == 0
        assert not (state.values["B1"] and state.values["B2"])
    # C1 sees every pair of (A1, A2) and (B1, B2) that leaves both ANDs low, the mirror pairs among them
    pairs = {((s.values["A1"], s.values["A2"]), (s.values["B1"], s.values["B2"])) for s in arcs["C1"].states}
    assert ((0, 1), (1, 0)) in pairs and ((1, 0), (0, 1)) in pairs and len(pairs) == 9


def test_mux2i_select_gets_two_sense_groups():
    arcs = {arc.label: arc for arc in combinational_arcs(MUX2I, ["A0", "A1", "S"], "Y")}
    assert {label: len(arc.states) for label, arc in arcs.items()} == {
        "A0->Y": 2, "A1->Y": 2, "S->Y~pos": 1, "S->Y~neg": 1}
    assert arcs["A0->Y"].timing_sense == arcs["A1->Y"].timing_sense == "negative_unate"
    assert [s.values for s in arcs["S->Y~pos"].states] == [{"A0": 1, "A1": 0}]
    assert [s.values for s in arcs["S->Y~neg"].states] == [{"A0": 0, "A1": 1}]


def test_full_adder_sum_sense_groups_and_carry_positive():
    inputs = ["A", "B", "CIN"]
    total = combinational_arcs(FA_SUM, inputs, "SUM")
    carry = combinational_arcs(FA_COUT, inputs, "COUT")
    assert sum(len(arc.states) for arc in total + carry) == 18
    assert [arc.label for arc in total] == [f"{pin}->SUM~{sense}" for pin in inputs for sense in ("pos", "neg")]
    assert all(len(arc.states) == 2 for arc in total)
    (a_rising, a_falling) = total[:2]
    assert sorted((s.values["B"], s.values["CIN"]) for s in a_rising.states) == [(0, 0), (1, 1)]
    assert sorted((s.values["B"], s.values["CIN"]) for s in a_falling.states) == [(0, 1), (1, 0)]
    assert all(arc.timing_sense == "positive_unate" and len(arc.states) == 2 for arc in carry)
    (a_carry,) = [arc for arc in carry if arc.related_pin == "A"]
    assert sorted((s.values["B"], s.values["CIN"]) for s in a_carry.states) == [(0, 1), (1, 0)]


def test_sense_group_conditions():
    inputs = ["A", "B", "CIN"]
    positive, negative = combinational_arcs(FA_SUM, inputs, "SUM")[:2]
    assert group_conditions(positive.states, inputs) == (
        "(!B&!CIN)|(B&CIN)", "(B == 1'b0 && CIN == 1'b0) || (B == 1'b1 && CIN == 1'b1)")
    assert group_conditions(negative.states, inputs)[0] == "(!B&CIN)|(B&!CIN)"
    select = [arc for arc in combinational_arcs(MUX2I, ["A0", "A1", "S"], "Y") if arc.sense_group]
    assert [group_conditions(arc.states, ["A0", "A1", "S"]) for arc in select] == [
        ("A0&!A1", "A0 == 1'b1 && A1 == 1'b0"), ("!A0&A1", "A0 == 1'b0 && A1 == 1'b1")]
    with pytest.raises(FunctionError):
        group_conditions([], inputs)


def test_three_state_buffer_arcs():
    combinational = combinational_arcs("(A)", ["A", "TE_B"], "Z", three_state="(TE_B)")
    (arc,) = combinational
    assert arc.related_pin == "A" and [s.values for s in arc.states] == [{"TE_B": 0}]
    assert arc.timing_sense == "positive_unate"
    enable, disable = three_state_arcs("(A)", "(TE_B)", ["A", "TE_B"], "Z")
    assert (enable.timing_type, enable.timing_sense) == ("three_state_enable", "negative_unate")
    assert (disable.timing_type, disable.timing_sense) == ("three_state_disable", "positive_unate")
    assert [(s.values, s.positive) for s in enable.states] == [({"A": 0}, False), ({"A": 1}, True)]
    assert sum(len(a.states) for a in combinational + [enable, disable]) == 5


def test_active_high_enable_senses():
    enable, disable = three_state_arcs("(A)", "(!EN)", ["A", "EN"], "Z")
    assert enable.timing_sense == "positive_unate" and disable.timing_sense == "negative_unate"


def test_enable_that_sets_the_level_refused():
    with pytest.raises(FunctionError, match="both enables"):
        three_state_arcs("(A&TE_B)", "(TE_B)", ["A", "TE_B"], "Z")


def test_garbled_three_state_refused():
    with pytest.raises(FunctionError):
        three_state_arcs("(A)", "(TE_B", ["A", "TE_B"], "Z")
    with pytest.raises(FunctionError, match="not inputs"):
        combinational_arcs("(A)", ["A", "TE_B"], "Z", three_state="(OE)")
