# ---------------------------------------------------------------------------
# test_engine.py  Side-state choice and table assembly, without ngspice
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tavis.characterise.engine import (SETTLED, ArcPlan, CharacterisationError, Job, assemble, choose_states,
                                      delay_of, input_charge)
from tavis.characterise.probe import Edge
from tavis.logic.arcs import arcs_for_output

SLEWS = np.array([0.01, 1.5])
LOADS = np.array([0.0005, 0.09])
POINTS = [(0, 0), (0, 1), (1, 0), (1, 1)]


class Ramp:
    """Stands in for the bench: input threshold at half a linear ramp."""
    time_unit = 1e-9
    load_unit = 1e-12

    class thresholds:
        derate = 1.0

    def input_threshold_time(self, slew, edge):
        return 0.5 * slew / 0.6 * 1e-9


def mux_job():
    arcs = arcs_for_output("(!A0&!S) | (!A1&S)", "Y", ["A0", "A1", "S"],
                           [{"related_pin": "A0", "timing_sense": "negative_unate"}])
    return Job(Ramp(), [ArcPlan(arcs[0], SLEWS, LOADS)])


def cases(job, output_edge):
    return [(0, output_edge, input_edge, tuple((k, int(v)) for k, v in state.items()))
            for input_edge, state in job.arcs[0].arc.states(output_edge)]


def fill(job, output_edge, delays):
    """delays[state_index][point_index] in seconds after the input threshold."""
    for case, row in zip(cases(job, output_edge), delays):
        for point, delay in zip(POINTS, row):
            start = Ramp().input_threshold_time(SLEWS[point[0]], case[2])
            job.edges[(case, point)] = Edge(start + delay, start + delay - 1e-12, start + delay + 2e-12 * (1 + delay * 1e10))


@pytest.mark.parametrize("order", [0, 1])
def test_one_state_slowest_everywhere_is_swept_alone(order):
    job = mux_job()
    fast, slow = [1e-11, 2e-11, 3e-11, 4e-11], [2e-11, 3e-11, 4e-11, 5e-11]
    fill(job, "fall", [fast, slow] if order == 0 else [slow, fast])
    fill(job, "rise", [fast, fast])
    choose_states(job)
    assert job.swept[(0, "fall")] == [cases(job, "fall")[1 - order]]


def test_mixed_winners_sweep_every_state():
    job = mux_job()
    fill(job, "fall", [[1e-11, 5e-11, 3e-11, 4e-11], [2e-11, 3e-11, 4e-11, 5e-11]])
    fill(job, "rise", [[1e-11] * 4, [1e-11] * 4])
    choose_states(job)
    assert job.swept[(0, "fall")] == cases(job, "fall")


def test_slew_comes_from_the_state_that_set_the_delay():
    job = mux_job()
    fill(job, "fall", [[1e-11, 5e-11, 3e-11, 4e-11], [2e-11, 3e-11, 4e-11, 5e-11]])
    fill(job, "rise", [[1e-11] * 4, [2e-11] * 4])
    choose_states(job)
    assemble(job)
    delays = job.tables[(0, "cell_fall")]
    assert delays[0, 1] == pytest.approx(0.05) and delays[0, 0] == pytest.approx(0.02)
    picked = job.picks[(0, "fall")]
    assert picked[0][1] == dict(cases(job, "fall")[0][3])
    assert picked[0][0] == dict(cases(job, "fall")[1][3])
    slew_state0 = job.edges[(cases(job, "fall")[0], (0, 1))].slew
    assert job.tables[(0, "fall_transition")][0, 1] == pytest.approx(slew_state0 / 1e-9)


def test_negative_delay_from_positive_crossing():
    job = mux_job()
    case = cases(job, "fall")[0]
    start = Ramp().input_threshold_time(1.5, "rise")
    job.edges[(case, (1, 0))] = Edge(start - 60e-12, start - 70e-12, start - 50e-12)
    assert start - 60e-12 > 0
    assert delay_of(job, case, (1, 0), 1.5) == pytest.approx(-60e-12)


def test_capacitance_needs_a_settled_output():
    inside = {"vend": 1.0 - SETTLED * 0.999, "charge": -4e-15}
    outside = {"vend": 1.0 - SETTLED * 1.001, "charge": -4e-15}
    assert input_charge(inside, 1.0, "rise") == 4e-15
    with pytest.raises(CharacterisationError, match="not settled"):
        input_charge(outside, 1.0, "rise")
    with pytest.raises(CharacterisationError):
        input_charge({"vend": SETTLED * 1.001, "charge": 4e-15}, 1.0, "fall")
    with pytest.raises(KeyError):
        input_charge({"vend": 0.0}, 1.0, "fall")
