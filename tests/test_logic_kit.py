# ---------------------------------------------------------------------------
# test_logic_kit.py  Logic and arcs against the kit Liberty
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from tavis.logic import ArcError, FunctionError, arcs_for_output, parse_function

LIBERTY = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
           / "sky130_fd_sc_hd__tt_025C_1v80.lib")

# Latch outputs follow an internal node (IQ) and clock gate outputs carry no
# function, so their combinational groups must be rejected.
INTERNAL_STATE = re.compile(r"sky130_fd_sc_hd__(dlr|dlx|dlclkp|sdlclkp|lpflow_inputisolatch)")

_ITEM = re.compile(r'/\*.*?\*/|(\w+)\s*\(([^)]*)\)\s*\{|(\})|(\w+)\s*:\s*("[^"]*"|[^;]*?)\s*;'
                   r"|\w+\s*\([^;]*\)\s*;", re.S)


def read_cells(path):
    root = {"groups": []}
    stack = [root]
    for match in _ITEM.finditer(path.read_text()):
        if match.group(1):
            opened = {"type": match.group(1), "name": match.group(2).strip('" '), "attributes": {},
                      "groups": []}
            stack[-1]["groups"].append(opened)
            stack.append(opened)
        elif match.group(3):
            stack.pop()
        elif match.group(4):
            stack[-1]["attributes"][match.group(4)] = match.group(5).strip('"')
    assert len(stack) == 1, f"unbalanced braces in {path}"
    return {cell["name"]: cell for library in root["groups"] for cell in library["groups"]
            if cell["type"] == "cell"}


@pytest.fixture(scope="module")
def cells():
    return read_cells(LIBERTY)


def pins_of(cell):
    return [group for group in cell["groups"] if group["type"] == "pin"]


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
    found = {group["name"]: group for group in pins_of(cells[f"sky130_fd_sc_hd__{cell}"])}
    assert found[pin]["attributes"]["function"] == text


# --- Whole library -----------------------------------------------------------

def test_every_function_and_when_parses(cells):
    texts = []
    pending = list(cells.values())
    while pending:
        group = pending.pop()
        texts += [group["attributes"][key] for key in ("function", "when") if key in group["attributes"]]
        pending += group["groups"]
    assert len(texts) == 483 + 6270
    for text in texts:
        parse_function(text)


def test_every_combinational_group_gives_arcs(cells):
    arc_count = latch_pins = 0
    for name, cell in cells.items():
        inputs = [pin["name"] for pin in pins_of(cell) if pin["attributes"].get("direction") == "input"]
        for pin in pins_of(cell):
            timings = [dict(group["attributes"]) for group in pin["groups"] if group["type"] == "timing"
                       and group["attributes"].get("timing_type", "combinational") == "combinational"]
            if not timings:
                continue
            if INTERNAL_STATE.match(name):
                with pytest.raises((ArcError, FunctionError)):
                    arcs_for_output(pin["attributes"].get("function", ""), pin["name"], inputs, timings)
                latch_pins += 1
                continue
            arcs = arcs_for_output(pin["attributes"]["function"], pin["name"], inputs, timings)
            assert all(arc.states("rise") and arc.states("fall") for arc in arcs), f"{name} {pin['name']}"
            arc_count += len(arcs)
    assert (arc_count, latch_pins) == (1147, 31)
