# ---------------------------------------------------------------------------
# test_logic_arcs.py  Side states, arcs and worst-case choice
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from tavis.logic import (Arc, ArcError, Case, FunctionError, arcs_for_output, parse_function,
                         pick_slowest, side_states, state_key)

A222OI = ("(!A1&!B1&!C1) | (!A1&!B1&!C2) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | "
          "(!A1&!B2&!C2) | (!A2&!B1&!C2) | (!A2&!B2&!C1) | (!A2&!B2&!C2)")
A222OI_INPUTS = ["A1", "A2", "B1", "B2", "C1", "C2"]
MUX2I = "(!A0&!S) | (!A1&S)"
XOR2 = "(A&!B) | (!A&B)"


def group(related_pin, timing_sense, **extra):
    return {"related_pin": related_pin, "timing_sense": timing_sense, **extra}


def single_arc(function_text, output_pin, inputs, timing):
    arcs = arcs_for_output(function_text, output_pin, inputs, [timing])
    assert len(arcs) == 1
    return arcs[0]


# --- Kit cells ---------------------------------------------------------------

def test_inv_1():
    arc = single_arc("(!A)", "Y", ["A"], group("A", "negative_unate", timing_type="combinational"))
    assert (arc.related_pin, arc.pin, arc.timing_sense, arc.when) == ("A", "Y", "negative_unate", None)
    assert arc.cases == [Case(0, "fall", "rise", {}), Case(0, "rise", "fall", {})]
    assert arc.states("fall") == [("rise", {})]
    assert arc.states("rise") == [("fall", {})]


def test_nand2_1():
    arcs = arcs_for_output("(!A) | (!B)", "Y", ["A", "B"],
                           [group("A", "negative_unate"), group("B", "negative_unate")])
    assert arcs[0].states("fall") == [("rise", {"B": 1})]
    assert arcs[1].states("rise") == [("fall", {"A": 1})]


def test_nor3_2():
    arc = single_arc("(!A&!B&!C)", "Y", ["A", "B", "C"], group("A", "negative_unate"))
    assert arc.states("fall") == [("rise", {"B": 0, "C": 0})]
    assert arc.states("rise") == [("fall", {"B": 0, "C": 0})]


def test_mux2i_1():
    arcs = arcs_for_output(MUX2I, "Y", ["A0", "A1", "S"], [
        group("A0", "negative_unate"), group("A1", "negative_unate"),
        group("S", "negative_unate"), group("S", "positive_unate")])

    assert arcs[0].states("fall") == [("rise", {"A1": 0, "S": 0}), ("rise", {"A1": 1, "S": 0})]
    assert arcs[1].states("fall") == [("rise", {"A0": 0, "S": 1}), ("rise", {"A0": 1, "S": 1})]
    assert arcs[2].cases == [Case(2, "fall", "rise", {"A0": 0, "A1": 1}),
                             Case(2, "rise", "fall", {"A0": 0, "A1": 1})]
    assert arcs[3].cases == [Case(3, "rise", "rise", {"A0": 1, "A1": 0}),
                             Case(3, "fall", "fall", {"A0": 1, "A1": 0})]


def test_mux2i_1_side_states():
    states = side_states(parse_function(MUX2I), "S", ["A0", "A1", "S"])
    assert states == {"positive": [{"A0": 1, "A1": 0}], "negative": [{"A0": 0, "A1": 1}]}
    assert side_states(MUX2I, "A0", ["A0", "A1", "S"]) == {
        "positive": [], "negative": [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]}


def test_a222oi_1_has_nine_states_on_a1():
    states = side_states(parse_function(A222OI), "A1", A222OI_INPUTS)
    assert states["positive"] == []
    assert len(states["negative"]) == 9
    for state in states["negative"]:
        assert state["A2"] and not (state["B1"] and state["B2"]) and not (state["C1"] and state["C2"])

    # binary counting, first input most significant
    assert [state_key(state) for state in states["negative"][:2]] == [
        (("A2", 1), ("B1", 0), ("B2", 0), ("C1", 0), ("C2", 0)),
        (("A2", 1), ("B1", 0), ("B2", 0), ("C1", 0), ("C2", 1))]

    arc = single_arc(A222OI, "Y", A222OI_INPUTS, group("A1", "negative_unate"))
    assert len(arc.states("fall")) == 9 and len(arc.states("rise")) == 9


def test_xor2_4_non_unate():
    arc = single_arc(XOR2, "X", ["A", "B"], group("A", "non_unate"))
    assert arc.states("rise") == [("rise", {"B": 0}), ("fall", {"B": 1})]
    assert arc.states("fall") == [("rise", {"B": 1}), ("fall", {"B": 0})]


def test_xor2_4_split_groups():
    positive, negative = arcs_for_output(XOR2, "X", ["A", "B"],
                                         [group("A", "positive_unate"), group("A", "negative_unate")])
    assert positive.cases == [Case(0, "rise", "rise", {"B": 0}), Case(0, "fall", "fall", {"B": 0})]
    assert negative.cases == [Case(1, "fall", "rise", {"B": 1}), Case(1, "rise", "fall", {"B": 1})]


def test_or4_1():
    arcs = arcs_for_output("(A) | (B) | (C) | (D)", "X", list("ABCD"),
                           [group(pin, "positive_unate") for pin in "ABCD"])
    assert arcs[3].cases == [Case(3, "rise", "rise", {"A": 0, "B": 0, "C": 0}),
                             Case(3, "fall", "fall", {"A": 0, "B": 0, "C": 0})]


def test_buf_8():
    arc = single_arc("(A)", "X", ["A"], group("A", "positive_unate"))
    assert arc.cases == [Case(0, "rise", "rise", {}), Case(0, "fall", "fall", {})]


# --- Cases as keys -----------------------------------------------------------

def test_case_keys_by_value():
    arcs = arcs_for_output(MUX2I, "Y", ["A0", "A1", "S"], [group("S", "negative_unate")])
    case = arcs[0].cases[0]
    assert case.side_state == (("A0", 0), ("A1", 1)) and case.state == {"A0": 0, "A1": 1}
    again = Case(0, "fall", "rise", (("A0", False), ("A1", True)))
    assert again == case and hash(again) == hash(case)
    assert {case: "found"}[again] == "found"
    assert Case(1, "fall", "rise", case.side_state) != case
    with pytest.raises(AttributeError):
        case.arc = 1



def test_when_keeps_only_the_states_it_allows():
    arc = single_arc(MUX2I, "Y", ["A0", "A1", "S"], group("A0", "negative_unate", when="A1&!S"))
    assert arc.when == "A1&!S"
    assert arc.states("fall") == [("rise", {"A1": 1, "S": 0})]


def test_when_that_excludes_every_state_fails():
    with pytest.raises(ArcError, match="pin Y related_pin A0 negative_unate"):
        single_arc(MUX2I, "Y", ["A0", "A1", "S"], group("A0", "negative_unate", when="S"))


def test_when_naming_the_related_pin_fails():
    with pytest.raises(ArcError, match="names the related pin"):
        single_arc(MUX2I, "Y", ["A0", "A1", "S"], group("A0", "negative_unate", when="!A0&!S"))


@pytest.mark.parametrize("when", ["Y", "A1 & D", "A1 &", ""])
def test_when_with_unknown_pin_or_garbled_text_fails(when):
    with pytest.raises(ArcError, match="related_pin A0"):
        single_arc(MUX2I, "Y", ["A0", "A1", "S"], group("A0", "negative_unate", when=when))


# --- Groups against the function ---------------------------------------------

@pytest.mark.parametrize("function_text, inputs, timing", [
    ("(!A)",        ["A"],             group("A", "positive_unate")),
    ("(A)",         ["A"],             group("A", "negative_unate")),
    ("(!A) | (!B)", ["A", "B"],        group("B", "positive_unate")),
    ("(A) | (B)",   ["A", "B", "C"],   group("C", "positive_unate")),
    ("(A) | (B)",   ["A", "B", "C"],   group("C", "non_unate")),
])
def test_sense_the_function_never_gives_fails(function_text, inputs, timing):
    label = f"pin Y related_pin {timing['related_pin']} {timing['timing_sense']}"
    with pytest.raises(ArcError, match=label):
        single_arc(function_text, "Y", inputs, timing)


def test_related_pin_that_is_no_input_fails():
    with pytest.raises(ArcError, match="pin Y related_pin C negative_unate"):
        single_arc("(!A) | (!B)", "Y", ["A", "B"], group("C", "negative_unate"))


def test_function_input_missing_from_inputs_fails():
    with pytest.raises(ArcError, match=r"pin Y: .* uses \['B'\]"):
        arcs_for_output("(!A) | (!B)", "Y", ["A"], [group("A", "negative_unate")])


def test_repeated_input_fails():
    with pytest.raises(ArcError, match="repeat"):
        arcs_for_output("(!A)", "Y", ["A", "A"], [group("A", "negative_unate")])


@pytest.mark.parametrize("missing", ["related_pin", "timing_sense"])
def test_group_without_a_required_key_fails(missing):
    timing = group("A", "negative_unate")
    del timing[missing]
    with pytest.raises(ArcError, match=f"no {missing}"):
        arcs_for_output("(!A)", "Y", ["A"], [timing])


def test_unknown_sense_fails():
    with pytest.raises(ArcError, match="unknown timing_sense"):
        single_arc("(!A)", "Y", ["A"], group("A", "negative"))


def test_sequential_timing_type_is_not_implemented():
    with pytest.raises(NotImplementedError, match="rising_edge"):
        single_arc("(!A)", "Y", ["A"], group("A", "negative_unate", timing_type="rising_edge"))
    with pytest.raises(NotImplementedError, match="setup_rising"):
        Arc("A", "Y", "non_unate", "setup_rising", None, [])


def test_garbled_function_fails():
    with pytest.raises(FunctionError):
        arcs_for_output("(!A) | ", "Y", ["A"], [group("A", "negative_unate")])


def test_side_states_for_a_pin_that_is_no_input_fails():
    with pytest.raises(ArcError):
        side_states("(!A)", "B", ["A"])


def test_edges_are_checked():
    with pytest.raises(ArcError):
        Case(0, "fall", "up", {})
    with pytest.raises(ArcError):
        Case(0, "down", "rise", {})
    arc = single_arc("(!A)", "Y", ["A"], group("A", "negative_unate"))
    with pytest.raises(ArcError):
        arc.states("high")


# --- Slowest side state ------------------------------------------------------

@pytest.mark.parametrize("delays, expected", [
    ({"B=0": 41.0e-12, "B=1": 57.0e-12}, ("B=1", 57.0e-12)),
    ({"B=0": 57.0e-12, "B=1": 41.0e-12}, ("B=0", 57.0e-12)),
    ({"B=0": 50.0e-12, "B=1": 50.0e-12}, ("B=0", 50.0e-12)),
    ({"B=0": -3.0e-12, "B=1": -2.0e-12}, ("B=1", -2.0e-12)),
    ({"B=0": numpy.float64(2.0), "B=1": 1}, ("B=0", 2.0)),
])
def test_pick_slowest(delays, expected):
    assert pick_slowest(delays) == expected


def test_pick_slowest_with_state_keys():
    states = side_states(MUX2I, "A0", ["A0", "A1", "S"])["negative"]
    delays = {state_key(states[0]): 30e-12, state_key(states[1]): 35e-12}
    assert pick_slowest(delays) == ((("A1", 1), ("S", 0)), 35e-12)


@pytest.mark.parametrize("failed", [math.nan, None, math.inf, "50e-12", True])
@pytest.mark.parametrize("position", [0, 1])
def test_pick_slowest_with_a_failed_measurement_fails(failed, position):
    delays = [20e-12, 90e-12]
    delays.insert(position, failed)
    with pytest.raises(ArcError, match="not a finite number"):
        pick_slowest({index: delay for index, delay in enumerate(delays)})


def test_pick_slowest_of_nothing_fails():
    with pytest.raises(ArcError):
        pick_slowest({})
