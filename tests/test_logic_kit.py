# ---------------------------------------------------------------------------
# test_logic_kit.py  Logic and arcs against the kit Liberty
# ---------------------------------------------------------------------------

import re

import pytest

from tavis.characterise.plan import described
from tavis.liberty.tree import Group
from tavis.logic import ArcError, FunctionError, arcs_for_output, parse_function

# Latch outputs follow an internal node (IQ) and clock gate outputs carry no
# function, so their combinational groups must be rejected.
INTERNAL_STATE = re.compile(r"sky130_fd_sc_hd__(dlr|dlx|dlclkp|sdlclkp|lpflow_inputisolatch)")


@pytest.fixture(scope="module")
def cells(reference):
    return reference.cells


# --- Function text used in the other tests ------------------------------------

@pytest.mark.parametrize("cell, pin, text", [
    ("inv_1",    "Y", "(!A)"),
    ("buf_8",    "X", "(A)"),
    ("nand2_1",  "Y", "(!A) | (!B)"),
    ("nor3_2",   "Y", "(!A&!B&!C)"),
    ("or4_1",    "X", "(A) | (B) | (C) | (D)"),
    ("xor2_4",   "X", "(A&!B) | (!A&B)"),
    ("mux2i_1",  "Y", "(!A0&!S) | (!A1&S)"),
    ("a222oi_1", "Y", "(!A1&!B1&!C1) | (!A1&!B1&!C2) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | "
                      "(!A1&!B2&!C2) | (!A2&!B1&!C2) | (!A2&!B2&!C1) | (!A2&!B2&!C2)"),
])
def test_function_text_matches_kit(cells, cell, pin, text):
    assert cells[f"sky130_fd_sc_hd__{cell}"].pin(pin).function == text


# --- Whole library -----------------------------------------------------------

def test_every_function_and_when_parses(cells):
    texts = []
    pending = [cell.group for cell in cells.values()]
    while pending:
        group = pending.pop()
        for item in group.items:
            if type(item) is Group:
                pending.append(item)
            elif item.name in ("function", "when"):
                texts.append(str(item.value))
    assert len(texts) == 483 + 6270
    for text in texts:
        parse_function(text)


def test_every_combinational_group_gives_arcs(cells):
    arc_count = latch_pins = 0
    for name, cell in cells.items():
        inputs = [pin.name for pin in cell.inputs]
        for pin in cell.pins.values():
            timings = [described(timing) for timing in pin.timings
                       if (timing.timing_type or "combinational") == "combinational"]
            if not timings:
                continue
            if INTERNAL_STATE.match(name):
                with pytest.raises((ArcError, FunctionError)):
                    arcs_for_output(pin.function or "", pin.name, inputs, timings)
                latch_pins += 1
                continue
            arcs = arcs_for_output(pin.function, pin.name, inputs, timings)
            assert all(arc.states("rise") and arc.states("fall") for arc in arcs), f"{name} {pin.name}"
            arc_count += len(arcs)
    assert (arc_count, latch_pins) == (1147, 31)
