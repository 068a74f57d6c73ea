# ---------------------------------------------------------------------------
# test_logic_function.py  Liberty function parser and evaluator
# ---------------------------------------------------------------------------

import itertools

import pytest

from tavis.logic import FunctionError, parse_function


def truth_table(text, inputs):
    expression = parse_function(text)
    return [expression.evaluate(dict(zip(inputs, levels)))
            for levels in itertools.product((False, True), repeat=len(inputs))]


def reference_table(rule, count):
    return [bool(rule(*levels)) for levels in itertools.product((False, True), repeat=count)]


# --- Kit functions -----------------------------------------------------------

A222OI = ("(!A1&!B1&!C1) | (!A1&!B1&!C2) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | "
          "(!A1&!B2&!C2) | (!A2&!B1&!C2) | (!A2&!B2&!C1) | (!A2&!B2&!C2)")


@pytest.mark.parametrize("text, inputs, rule", [
    ("(!A)",                 ["A"],             lambda a: not a),
    ("(A)",                  ["A"],             lambda a: a),
    ("(!A) | (!B)",          ["A", "B"],        lambda a, b: not (a and b)),
    ("(!A&!B&!C)",           ["A", "B", "C"],   lambda a, b, c: not (a or b or c)),
    ("(A) | (B) | (C) | (D)", list("ABCD"),     lambda a, b, c, d: a or b or c or d),
    ("(A&!B) | (!A&B)",      ["A", "B"],        lambda a, b: a != b),
    ("(!A0&!S) | (!A1&S)",   ["A0", "A1", "S"], lambda a0, a1, s: not (a1 if s else a0)),
    (A222OI, ["A1", "A2", "B1", "B2", "C1", "C2"],
     lambda a1, a2, b1, b2, c1, c2: not (a1 and a2 or b1 and b2 or c1 and c2)),
])
def test_kit_function_truth_table(text, inputs, rule):
    assert truth_table(text, inputs) == reference_table(rule, len(inputs))


def test_inputs_in_order_of_first_appearance():
    assert parse_function("(!A0&!S) | (!A1&S)").inputs == ("A0", "S", "A1")
    assert parse_function(A222OI).inputs == ("A1", "B1", "C1", "C2", "B2", "A2")
    assert parse_function("A_N & B").inputs == ("A_N", "B")


def test_when_condition():
    condition = parse_function("!A0&!A1&S")
    assert condition.inputs == ("A0", "A1", "S")
    assert condition.evaluate({"A0": 0, "A1": 0, "S": 1}) is True
    assert condition.evaluate({"A0": 0, "A1": 1, "S": 1}) is False


# --- Operators ---------------------------------------------------------------

@pytest.mark.parametrize("text, rule", [
    ("A & B",  lambda a, b: a and b),
    ("A * B",  lambda a, b: a and b),
    ("A B",    lambda a, b: a and b),
    ("A(B)",   lambda a, b: a and b),
    ("A | B",  lambda a, b: a or b),
    ("A + B",  lambda a, b: a or b),
    ("A ^ B",  lambda a, b: a != b),
    ("A'",     lambda a, b: not a),
    ("(A B)'", lambda a, b: not (a and b)),
    ("!A'",    lambda a, b: a),
    ("A !B",   lambda a, b: a and not b),
    ("A & 1",  lambda a, b: a),
    ("A | 0",  lambda a, b: a),
    ("0",      lambda a, b: False),
    ("1",      lambda a, b: True),
])
def test_operator(text, rule):
    assert truth_table(text, ["A", "B"]) == reference_table(rule, 2)


# Liberty order, tightest first: negation, XOR, AND, OR.
@pytest.mark.parametrize("text, rule", [
    ("A | B & C",  lambda a, b, c: a or (b and c)),
    ("A & B | C",  lambda a, b, c: (a and b) or c),
    ("A + B C",    lambda a, b, c: a or (b and c)),
    ("A & B ^ C",  lambda a, b, c: a and (b != c)),
    ("A ^ B & C",  lambda a, b, c: (a != b) and c),
    ("A ^ B | C",  lambda a, b, c: (a != b) or c),
    ("A | B ^ C",  lambda a, b, c: a or (b != c)),
    ("!A ^ B",     lambda a, b, c: (not a) != b),
    ("A' B + C",   lambda a, b, c: (not a and b) or c),
    ("(A | B) C",  lambda a, b, c: (a or b) and c),
])
def test_precedence(text, rule):
    assert truth_table(text, ["A", "B", "C"]) == reference_table(rule, 3)


# --- Garbled text ------------------------------------------------------------

@pytest.mark.parametrize("text, position", [
    ("",            0),
    ("   ",         0),
    ("(A & B",      6),
    ("A & B)",      5),
    ("((A)",        4),
    ("A &",         3),
    ("| A",         0),
    ("A & | B",     4),
    ("!",           1),
    ("A $ B",       2),
    ("A & B;",      5),
    ("A[0]",        1),
    ("2",           0),
    ("A & 10",      4),
    ("()",          1),
])
def test_garbled_function_fails(text, position):
    with pytest.raises(FunctionError) as caught:
        parse_function(text)
    assert caught.value.position == position
    assert repr(text) in str(caught.value)


def test_function_that_is_no_string_fails():
    with pytest.raises(FunctionError, match="not a string"):
        parse_function(None)


# A low A settles the output, and B must still be asked for.
@pytest.mark.parametrize("level", [False, True])
def test_missing_input_value_fails(level):
    expression = parse_function("(!A) | (!B)")
    with pytest.raises(FunctionError, match="no value given for B"):
        expression.evaluate({"A": level})


@pytest.mark.parametrize("level", [None, "0", 2, 0.5])
def test_value_that_is_no_logic_level_fails(level):
    with pytest.raises(FunctionError, match="not a logic level"):
        parse_function("A & B").evaluate({"A": True, "B": level})
