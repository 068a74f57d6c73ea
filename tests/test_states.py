# ---------------------------------------------------------------------------
# test_states.py  Each point's side state in the record
# ---------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from tavis.characterise.states import RecordError, arc_states
from tavis.cli import main

from conftest import EXTRACTED
from point import falling_output, rising_output

CONFIG = Path(__file__).parent / "cases" / "flow" / "mux2i_1.toml"
CELL = "sky130_fd_sc_hd__mux2i_1"


# --- Records written in the test ------------------------------------------------

def two_state_arc():
    """An arc of a 2 by 3 grid whose rising output was swept in two states and falling in one."""
    first = np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])
    second = np.array([[1.5, 1.0, 3.5], [3.0, 5.5, 6.5]])
    rising = np.array([[0.3, 0.4, 0.5], [0.6, 0.7, 0.8]])
    other = rising + np.array([[0.1, -0.1, 0.1], [-0.1, 0.1, -0.1]])
    return {
        "related_pin": "A0", "timing_sense": "negative_unate", "index_1": [0.01, 1.5], "index_2": [0.1, 0.2, 0.3],
        "swept": {"rise": [{"A1": 0, "S": 0, "input_edge": "fall"}, {"A1": 1, "S": 0, "input_edge": "fall"}],
                  "fall": [{"A1": 1, "S": 0, "input_edge": "rise"}]},
        "tables": {"cell_rise": np.maximum(first, second).tolist(), "rise_transition": np.maximum(rising, other).tolist(),
                   "cell_fall": (first / 2).tolist(), "fall_transition": (rising / 2).tolist()},
        "picks": {"rise": {"delay": (second > first).astype(int).tolist(), "slew": (other > rising).astype(int).tolist()},
                  "fall": {"delay": [[0, 0, 0], [0, 0, 0]], "slew": [[0, 0, 0], [0, 0, 0]]}},
        "state_tables": {"rise": {"cell_rise": [first.tolist(), second.tolist()],
                                  "rise_transition": [rising.tolist(), other.tolist()]}},
    }


def test_each_point_names_the_state_that_gave_it():
    found = arc_states(two_state_arc(), "case")
    assert found["rise"].state("cell_rise", 0, 0) == {"A1": 1, "S": 0, "input_edge": "fall"}
    assert found["rise"].state("cell_rise", 0, 1) == {"A1": 0, "S": 0, "input_edge": "fall"}
    assert found["rise"].state("rise_transition", 0, 1) == {"A1": 0, "S": 0, "input_edge": "fall"}
    assert found["fall"].state("cell_fall", 1, 2) == {"A1": 1, "S": 0, "input_edge": "rise"}
    assert found["fall"].tables["cell_fall"].shape == (1, 2, 3)


def garbled(change):
    arc = two_state_arc()
    change(arc)
    return arc


@pytest.mark.parametrize("arc, words", [
    (garbled(lambda arc: arc.pop("picks")), "no side-state record (KeyError: 'picks')"),
    (garbled(lambda arc: arc["state_tables"].pop("rise")), "no side-state record (KeyError: 'rise')"),
    (garbled(lambda arc: arc["picks"]["rise"]["delay"][1].__setitem__(2, 2)), "rise delay picks are not states 0 to 1"),
    (garbled(lambda arc: arc["picks"]["fall"]["slew"].pop()), "fall slew picks are not states 0 to 0 on a 2 by 3"),
    (garbled(lambda arc: arc["state_tables"]["rise"]["cell_rise"].pop()), "cell_rise holds 1 state tables"),
    (garbled(lambda arc: arc["picks"]["rise"]["delay"][0].__setitem__(0, 0)),
     "cell_rise is not the picked state's table at every point"),
])
def test_garbled_state_record_fails_naming_where(arc, words):
    with pytest.raises(RecordError, match="^build/char/case.json mux2i_1 A0: .*" + words.replace("(", r"\(")
                       .replace(")", r"\)")):
        arc_states(arc, "build/char/case.json mux2i_1 A0")


# --- Record of a build, against a second simulation ---------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory, workers):
    folder = tmp_path_factory.mktemp("states")
    (folder / "extracted").symlink_to(EXTRACTED)
    text = CONFIG.read_text().replace('output    = "out"', f'output    = "{folder / "out"}"')
    (folder / "case.toml").write_text(text.replace('extracted = "extracted"', f'extracted = "{folder / "extracted"}"'))
    assert main(["build", str(folder / "case.toml"), "--workers", str(workers)]) == 0
    path = folder / "out" / "char" / "tt_025C_1v80.json"
    return folder, path, json.loads(path.read_text())["cells"][CELL]


@pytest.mark.ngspice
def test_built_record_keeps_every_state_of_a_swept_pair(built):
    _, path, cell = built
    arc = next(arc for arc in cell["arcs"] if arc["related_pin"] == "A0")
    found = arc_states(arc, f"{path} {CELL} A0")
    assert len(found["fall"].states) == 2 and set(found["fall"].delay.flatten()) <= {0, 1}
    # S has one state a timing group, so its tables are the arc's own
    for other in cell["arcs"]:
        if other["related_pin"] == "S":
            assert other["state_tables"] == {} and arc_states(other, "S")["rise"].tables["cell_rise"].shape[0] == 1
    with pytest.raises(RecordError, match="is not the picked state's table"):
        changed = copy.deepcopy(arc)
        changed["tables"]["cell_fall"][0][0] *= 1.01
        arc_states(changed, f"{path} {CELL} A0")


def both_states(folder, header, bench, arc, found, kind, i, j) -> tuple[dict, dict]:
    """The state recorded for one point of a table and the other state, each run in a deck of its own
    with the side inputs at that state's levels; both runs' values by table kind."""
    run = falling_output if kind in ("cell_fall", "fall_transition") else rising_output
    slew, load = arc["index_1"][i], arc["index_2"][j]
    picked = found.state(kind, i, j)
    other = next(state for state in found.states if state != picked)
    sides = lambda state: {pin: level for pin, level in state.items() if pin != "input_edge"}
    return (run(folder, header, bench, "a0", slew, load, sides(picked), f"{kind}_picked"),
            run(folder, header, bench, "a0", slew, load, sides(other), f"{kind}_other"))


@pytest.mark.ngspice
def test_recorded_state_is_the_slower_in_a_direct_run(built, header, make_bench):
    folder, path, cell = built
    bench, _ = make_bench("mux2i_1", 1.80)
    arc = next(arc for arc in cell["arcs"] if arc["related_pin"] == "A0")
    found = arc_states(arc, f"{path} {CELL} A0")["fall"]
    # the first slew and the last load: 398.5 ps with A1 low against 388.6 ps with A1 high when first run
    i, j = 0, len(arc["index_2"]) - 1
    slower, faster = both_states(folder, header, bench, arc, found, "cell_fall", i, j)
    assert slower["cell_fall"] > faster["cell_fall"], (slower, faster)
    assert arc["tables"]["cell_fall"][i][j] == pytest.approx(slower["cell_fall"], rel=0.01)


@pytest.mark.ngspice
def test_recorded_slew_state_of_a_rise_point_is_the_longer_in_a_direct_run(built, header, make_bench):
    # A0 rise: the point where the two states' slews lie furthest apart, read from the record
    folder, path, cell = built
    bench, _ = make_bench("mux2i_1", 1.80)
    arc = next(arc for arc in cell["arcs"] if arc["related_pin"] == "A0")
    found = arc_states(arc, f"{path} {CELL} A0")["rise"]
    assert len(found.states) == 2
    slews = found.tables["rise_transition"]
    i, j = np.unravel_index(np.argmax(np.abs(slews[0] - slews[1]) / slews.min(axis=0)), slews.shape[1:])
    longer, shorter = both_states(folder, header, bench, arc, found, "rise_transition", i, j)
    assert longer["rise_transition"] > shorter["rise_transition"], (longer, shorter)
    assert arc["tables"]["rise_transition"][i][j] == pytest.approx(longer["rise_transition"], rel=0.01)
