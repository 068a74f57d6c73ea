# ---------------------------------------------------------------------------
# test_probe.py  Step, window and retry rules of one transient
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tavis.characterise.probe import (ACCEPT_STEPS_PER_SLEW, MAX_ATTEMPTS, START_TOLERANCE, Edge, Probe,
                                      ProbeError, corner_estimate, corner_estimates, planned_window, settle,
                                      window_growth)

VDD = 1.0
RAMP = 100e-12


def probe(step=1e-12, stop=1e-9, attempt=1, output_edge="fall"):
    return Probe("a0fr0_0_0", 0, "rise", output_edge, (("B", 0),), 0.01, 0.0005, step, stop, attempt)


def done(v0=1.0, tmid=300e-12, tnear=280e-12, tfar=330e-12):
    return {"status": "done", "v0": v0, "vend": 0.0, "tmid": tmid, "tnear": tnear, "tfar": tfar}


# --- Acceptance --------------------------------------------------------------

def test_step_within_a_tenth_of_slew_is_kept():
    slew = Edge(300e-12, 280e-12, 330e-12).slew
    kept = settle(probe(step=slew / ACCEPT_STEPS_PER_SLEW), done(), VDD, RAMP)
    assert kept == Edge(300e-12, 280e-12, 330e-12)


def test_step_just_past_a_tenth_of_slew_is_rerun_finer():
    slew = Edge(300e-12, 280e-12, 330e-12).slew
    retry = settle(probe(step=slew / ACCEPT_STEPS_PER_SLEW * 1.001), done(), VDD, RAMP)
    assert isinstance(retry, Probe) and retry.attempt == 2
    assert retry.step == pytest.approx(slew / 20)
    assert retry.stop >= 330e-12


def test_coarse_step_reruns_on_the_planned_window_not_the_longer_one():
    # 1.3 x 330 ps + 3 x 50 ps, although the first window was 20 ns
    retry = settle(probe(step=30e-12, stop=20e-9), done(), VDD, RAMP)
    assert retry.stop == pytest.approx(579e-12) and retry.step == pytest.approx(2.5e-12)


def test_short_window_grows():
    # a tenth of the swing covered: ten times the window and the step
    retry = settle(probe(step=2e-12, stop=1e-9), {"status": "short", "v0": 1.0, "vend": 0.9}, VDD, RAMP)
    assert retry.stop == pytest.approx(10e-9) and retry.step == pytest.approx(20e-12)
    rising = settle(probe(step=2e-12, stop=1e-9, output_edge="rise"), {"status": "short", "v0": 0.0, "vend": 0.5},
                    VDD, RAMP)
    assert rising.stop == pytest.approx(4e-9) and rising.step == pytest.approx(8e-12)


@pytest.mark.parametrize("moved, growth", [(0.5, 4), (0.25, 4), (0.2, 5), (1 / 16 + 1e-9, 16), (1 / 16, 16),
                                           (0.01, 16), (0.0, 16)])
def test_window_grows_by_the_share_covered_within_bounds(moved, growth):
    assert window_growth(moved) == pytest.approx(growth)


def test_attempts_are_counted():
    last = probe(attempt=MAX_ATTEMPTS)
    with pytest.raises(ProbeError, match="attempts"):
        settle(last, {"status": "short", "v0": 1.0, "vend": 0.9}, VDD, RAMP)
    assert isinstance(settle(probe(attempt=MAX_ATTEMPTS - 1), {"status": "short", "v0": 1.0, "vend": 0.9},
                             VDD, RAMP), Probe)


# --- Bad results -------------------------------------------------------------

def test_start_rail_limit():
    inside = 1.0 - START_TOLERANCE * VDD * 0.999
    outside = 1.0 - START_TOLERANCE * VDD * 1.001
    assert isinstance(settle(probe(step=1e-13), done(v0=inside), VDD, RAMP), Edge)
    with pytest.raises(ProbeError, match="does not set up a fall edge"):
        settle(probe(step=1e-13), done(v0=outside), VDD, RAMP)


def test_rising_output_must_start_low():
    with pytest.raises(ProbeError):
        settle(probe(step=1e-13, output_edge="rise"), done(v0=1.0), VDD, RAMP)


def test_crossings_out_of_order_fail():
    with pytest.raises(ProbeError, match="out of order"):
        settle(probe(step=1e-13), done(tnear=340e-12, tfar=330e-12), VDD, RAMP)


def test_unknown_status_fails():
    with pytest.raises(ProbeError, match="unknown status"):
        settle(probe(), {"status": "odd", "v0": 1.0}, VDD, RAMP)


def test_missing_value_fails():
    record = done()
    del record["tfar"]
    with pytest.raises(KeyError):
        settle(probe(step=1e-13), record, VDD, RAMP)


# --- Window plan -------------------------------------------------------------

def test_window_covers_slow_input_ramp():
    step, stop = planned_window(ramp=2.5e-9, far=0.1e-9, slew=0.02e-9)
    assert stop >= 2.5e-9 and step == pytest.approx(1e-12)


# --- Estimate from table corners ---------------------------------------------

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
CORNERS = {  # every corner differs, and no axis swap maps one onto another
    (0.01, 0.001): Edge(1e-11, 0.5e-11, 2e-11),
    (0.01, 0.1): Edge(1e-10, 0.5e-10, 3e-10),
    (1.0, 0.001): Edge(2e-9, 1.9e-9, 2.1e-9),
    (1.0, 0.1): Edge(5e-9, 4e-9, 7e-9),
}


def test_estimate_reproduces_corners():
    for (slew, load), edge in CORNERS.items():
        far, edge_slew = corner_estimate(SLEWS, LOADS, CORNERS, slew, load)
        assert far == pytest.approx(edge.far) and edge_slew == pytest.approx(edge.slew)


@pytest.mark.parametrize("slew, load", [(0.1, 0.01), (0.03, 0.05), (0.7, 0.002), (0.5, 0.06)])
def test_estimate_off_grid_both_axes(slew, load):
    u = math.log(slew / 0.01) / math.log(100)
    v = (load - 0.001) / 0.099
    far = math.exp((1 - u) * math.log((1 - v) * 2e-11 + v * 3e-10) + u * math.log((1 - v) * 2.1e-9 + v * 7e-9))
    edge_slew = math.exp((1 - u) * math.log((1 - v) * 1.5e-11 + v * 2.5e-10)
                         + u * math.log((1 - v) * 0.2e-9 + v * 3e-9))
    assert corner_estimate(SLEWS, LOADS, CORNERS, slew, load) == pytest.approx((far, edge_slew))


def test_estimate_axis_swap_differs():
    straight = corner_estimate(SLEWS, LOADS, CORNERS, 0.7, 0.002)[0]
    swapped = {(load * 10, slew / 10): edge for (slew, load), edge in CORNERS.items()}
    assert corner_estimate(SLEWS, LOADS, swapped, 0.7, 0.002)[0] != pytest.approx(straight, rel=0.05)


def test_grid_estimates_are_the_single_estimates_exactly():
    fars, edge_slews = corner_estimates(SLEWS, LOADS, CORNERS)
    assert fars.shape == edge_slews.shape == (3, 3)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert (fars[i, j], edge_slews[i, j]) == corner_estimate(SLEWS, LOADS, CORNERS, slew, load)

    # rows follow the slews: the slow row is the slower
    assert np.all(fars[-1] > fars[0]) and np.all(fars[:, -1] > fars[:, 0])
