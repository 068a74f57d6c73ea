# ---------------------------------------------------------------------------
# arcs.py  Timing arcs and their sensitising side states
# ---------------------------------------------------------------------------

import itertools
import math
import numbers
from dataclasses import dataclass

from tavis.logic.function import FunctionError, parse_function
from ..errors import TavisError

EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}

# polarities each sense covers
SENSES = {
    "positive_unate": ("positive",),
    "negative_unate": ("negative",),
    "non_unate":      ("positive", "negative"),
}


class ArcError(TavisError, ValueError):
    pass


# --- Side states -------------------------------------------------------------

def _sensitising(expression, pin, inputs):
    others = [name for name in inputs if name != pin]
    for levels in itertools.product((False, True), repeat=len(others)):
        state = dict(zip(others, levels))
        low = expression.evaluate({**state, pin: False})
        high = expression.evaluate({**state, pin: True})
        if low != high:
            yield ("positive" if high else "negative"), state


def side_states(expression, pin, inputs):
    if isinstance(expression, str):
        expression = parse_function(expression)
    if pin not in inputs:
        raise ArcError(f"pin {pin} is not among the inputs {list(inputs)}")

    states = {"positive": [], "negative": []}
    for polarity, state in _sensitising(expression, pin, inputs):
        states[polarity].append(state)
    return states


def state_key(side_state):
    return tuple((name, int(level)) for name, level in side_state.items())


# --- Arcs --------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    arc: int
    output_edge: str
    input_edge: str
    side_state: tuple

    def __post_init__(self):
        for edge in (self.input_edge, self.output_edge):
            if edge not in EDGES:
                raise ArcError(f"edge {edge!r} is neither rise nor fall")
        # A side state given as a dict is kept as (pin, level) pairs, so that
        # a case can key a dict.
        object.__setattr__(self, "side_state", state_key(dict(self.side_state)))

    @property
    def state(self) -> dict:
        return dict(self.side_state)


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str
    when: str | None
    cases: list

    def __post_init__(self):
        if self.timing_type != "combinational":
            raise NotImplementedError(f"timing_type {self.timing_type} on pin {self.pin} is not supported")
        if self.timing_sense not in SENSES:
            raise ArcError(f"pin {self.pin} related_pin {self.related_pin}: "
                           f"unknown timing_sense {self.timing_sense!r}")

    def cases_for(self, output_edge):
        if output_edge not in EDGES:
            raise ArcError(f"edge {output_edge!r} is neither rise nor fall")
        return [case for case in self.cases if case.output_edge == output_edge]

    def states(self, output_edge):
        return [(case.input_edge, case.state) for case in self.cases_for(output_edge)]


def arcs_for_output(function_text, output_pin, inputs, timings):
    expression = parse_function(function_text)
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise ArcError(f"pin {output_pin}: inputs {inputs} repeat a name")
    missing = [name for name in expression.inputs if name not in inputs]
    if missing:
        raise ArcError(f"pin {output_pin}: function {function_text!r} uses {missing}, which are not inputs")

    return [_arc(expression, output_pin, inputs, timing, index) for index, timing in enumerate(timings)]


def _arc(expression, output_pin, inputs, timing, index):
    for key in ("related_pin", "timing_sense"):
        if key not in timing:
            raise ArcError(f"pin {output_pin}: timing group {timing} has no {key}")
    related_pin = timing["related_pin"]
    sense = timing["timing_sense"]
    timing_type = timing.get("timing_type", "combinational")
    when = timing.get("when")
    label = f"pin {output_pin} related_pin {related_pin} {sense}"

    if timing_type != "combinational":
        raise NotImplementedError(f"{label}: timing_type {timing_type} is not supported")
    if sense not in SENSES:
        raise ArcError(f"{label}: unknown timing_sense")
    if related_pin not in inputs:
        raise ArcError(f"{label}: related_pin is not an input of {inputs}")

    # when condition
    condition = None
    if when is not None:
        try:
            condition = parse_function(when)
        except FunctionError as error:
            raise ArcError(f"{label}: {error}") from error
        if related_pin in condition.inputs:
            raise ArcError(f"{label}: when {when!r} names the related pin")
        strangers = [name for name in condition.inputs if name not in inputs]
        if strangers:
            raise ArcError(f"{label}: when {when!r} uses {strangers}, which are not inputs")

    # cases, input edge outermost
    allowed = [(polarity, state) for polarity, state in _sensitising(expression, related_pin, inputs)
               if polarity in SENSES[sense] and (condition is None or condition.evaluate(state))]
    if not allowed:
        raise ArcError(f"{label}: no side state of {expression.text!r} gives this sense"
                       + (f" under when {when!r}" if when is not None else ""))

    cases = []
    for input_edge in EDGES:
        for polarity, state in allowed:
            output_edge = input_edge if polarity == "positive" else OPPOSITE[input_edge]
            cases.append(Case(index, output_edge, input_edge, state))
    return Arc(related_pin, output_pin, sense, timing_type, when, cases)


# --- Worst case --------------------------------------------------------------

def pick_slowest(values_by_state):
    if not values_by_state:
        raise ArcError("no delays to compare")

    slowest = None
    for key, value in values_by_state.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ArcError(f"side state {key}: delay {value!r} is not a finite number")
        if slowest is None or value > slowest[1]:
            slowest = (key, value)
    return slowest
