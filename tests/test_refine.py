# ---------------------------------------------------------------------------
# test_refine.py  Index points where linear interpolation misses
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from tavis.characterise.between import ALONG_LOAD, ALONG_SLEW, CENTRE, Between, between_points
from tavis.characterise.engine import Job, arc_cases
from tavis.characterise.plan import ArcPlan
from tavis.characterise.probe import Edge
from tavis.characterise.refine import (RefineError, Refining, added_points, axes_of, bow, find_misses, misses,
                                       merge_added, read_refinement, refine_plans, refinement_text)
from tavis.config import Corner
from tavis.logic.arcs import arcs_for_output

SLEWS = np.array([0.01, 0.1, 1.5])
LOADS = np.array([0.001, 0.01, 0.1])


class Bench:
    time_unit = 1e-9
    cell = "case__inv"
    kit = SimpleNamespace(short=lambda cell: cell.removeprefix("case__"))

    class thresholds:
        derate = 1.0

    def input_threshold_time(self, slew, edge):
        return 0.0


def inverter():
    """Tables whose entries around every interval differ, and every point between them at its
    interpolation."""
    arc, = arcs_for_output("!A", "Y", ["A"], [{"related_pin": "A", "timing_sense": "negative_unate"}])
    job = Job(Bench(), [ArcPlan(arc, SLEWS.copy(), LOADS.copy())])
    base = np.array([[1.0, 2.0, 4.0], [1.5, 3.0, 7.0], [3.0, 5.0, 12.0]])
    for output_edge in ("rise", "fall"):
        case, = arc_cases(0, job.arcs[0], output_edge)
        job.swept[(0, output_edge)] = [case]
        delay, slew = ("cell_rise", "rise_transition") if output_edge == "rise" else ("cell_fall", "fall_transition")
        job.tables[(0, delay)] = base.copy()
        job.tables[(0, slew)] = base / 2
        for point in between_points(job.arcs[0]):
            i = int(np.searchsorted(SLEWS, point.slew, side="right")) - 1
            j = int(np.searchsorted(LOADS, point.load, side="right")) - 1
            rows = [i, i + 1] if point.kind != ALONG_LOAD else [i]
            columns = [j, j + 1] if point.kind != ALONG_SLEW else [j]
            mean = float(base[np.ix_(rows, columns)].mean())
            job.edges[(case, point.key)] = Edge(mean * 1e-9, 0.75 * mean * 1e-9, 1.25 * mean * 1e-9)
    return job


def test_bound_just_past_either_side():
    assert not misses(1.0499, 1.0, 0.002) and misses(1.0501, 1.0, 0.002)
    assert not misses(0.9501, 1.0, 0.002) and misses(0.9499, 1.0, 0.002)
    # a small value is held to 2 ps
    assert not misses(0.0119, 0.010, 0.002) and misses(0.0121, 0.010, 0.002)
    with pytest.raises(RefineError):
        misses(float("nan"), 1.0, 0.002)


def test_half_the_bound_just_past_either_side():
    assert not misses(1.0249, 1.0, 0.002, 0.5) and misses(1.0251, 1.0, 0.002, 0.5)
    assert not misses(0.0109, 0.010, 0.002, 0.5) and misses(0.0111, 0.010, 0.002, 0.5)


@pytest.mark.parametrize("share", [0.0, -0.5, 1.01])
def test_a_share_outside_zero_to_one_is_refused(share):
    with pytest.raises(RefineError, match="share of the bound"):
        Refining(None, 1, share=share)


def test_corners_outside_the_models_are_not_refined():
    refining = Refining.__new__(Refining)
    refining.config = SimpleNamespace(corners=(Corner("tt_025C_1v80", "tt", 1.8, 25.0),
                                               Corner("tt_126C_1v30", "tt", 1.3, 126.0),
                                               Corner("tt_n41C_1v30", "tt", 1.3, -41.0)))
    assert [corner.name for corner in refining.skipped] == ["tt_126C_1v30", "tt_n41C_1v30"]


def test_every_kind_of_point_between_index_points():
    points = between_points(ArcPlan(None, SLEWS, LOADS))
    # 2 slew intervals on 3 load lines, 2 load intervals on 3 slew lines, 4 grid-cell centres
    assert [sum(point.kind == kind for point in points) for kind in (ALONG_SLEW, ALONG_LOAD, CENTRE)] == [6, 6, 4]
    assert Between(ALONG_SLEW, 0.8, 0.1) in points and Between(ALONG_LOAD, 1.5, 0.055) in points
    assert Between(CENTRE, 0.8, 0.055) in points


def test_a_centre_off_its_cell_mean_gains_both_midpoints():
    job = inverter()
    assert find_misses(job) == []
    # cell (1, 1): mean 6.75 ns, simulated 7.2 ns is 6.3 % off; slew 3.9 ns against 3.375 ns
    case, = job.swept[(0, "rise")]
    job.edges[(case, (CENTRE, 0.8, 0.055))] = Edge(7.2e-9, 5e-9, 8.9e-9)
    found = find_misses(job)
    assert [(miss.kind, miss.point) for miss in found] == [("cell_rise", Between(CENTRE, 0.8, 0.055)),
                                                           ("rise_transition", Between(CENTRE, 0.8, 0.055))]
    assert found[0].interpolated == pytest.approx(6.75) and found[0].simulated == pytest.approx(7.2)
    # the cell bends along slew (5 to 12 ns across loads) more than twice as much as along load
    assert added_points(job, found) == {0: ([0.8], [])}


@pytest.mark.parametrize("point, added", [(Between(ALONG_SLEW, 0.8, 0.001), {0: ([0.8], [])}),
                                          (Between(ALONG_LOAD, 0.01, 0.0055), {0: ([], [0.0055])})])
def test_a_midpoint_off_its_chord_splits_its_own_interval(point, added):
    job = inverter()
    case, = job.swept[(0, "fall")]
    edge = job.edges[(case, point.key)]
    # 6 % above the chord, past the bound
    job.edges[(case, point.key)] = Edge(edge.mid * 1.06, edge.near, edge.far)
    found = find_misses(job)
    assert [(miss.kind, miss.point) for miss in found] == [("cell_fall", point)]
    assert added_points(job, found) == added
    # within half the bound it would still miss
    job.edges[(case, point.key)] = Edge(edge.mid * 1.03, edge.near, edge.far)
    assert find_misses(job) == [] and len(find_misses(job, share=0.5)) == 1


def test_bow_of_a_quadratic_by_hand():
    # x squared at 0.5 is 0.25 below the chord from 0 to 1
    assert bow(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 4.0]), 0) == pytest.approx(0.25)
    assert bow(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 4.0]), 1) == pytest.approx(0.25)
    assert bow(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 2.0]), 0) == 0.0


@pytest.mark.parametrize("slew_bend, load_bend, axes", [(1.0, 0.0, (True, False)), (0.0, 1.0, (False, True)),
                                                         (1.0, 0.6, (True, True)), (1.0, 0.4, (True, False)),
                                                         (0.4, 1.0, (False, True))])
def test_axes_that_bend_a_cell(slew_bend, load_bend, axes):
    grid = np.array([0.0, 1.0, 2.0])
    plan = ArcPlan(None, grid, grid)
    table = slew_bend * grid[:, None] ** 2 + load_bend * grid[None, :] ** 2 + 3.0
    assert axes_of(plan, table, 0, 0) == axes


def test_file_round_trip_and_refined_plans(tmp_path):
    job = inverter()
    path = tmp_path / "refinement.toml"
    path.write_text(refinement_text("tavis refine case.toml", merge_added({}, [job], [{0: ([0.8], [0.055])}]), 0.5))
    assert path.read_text().startswith("# Written by TAVIS (tavis refine case.toml)")
    assert "missed 50 % of the bound" in path.read_text() and "held before the run" not in path.read_text()
    assert "The points that start.toml held before the run are kept" in refinement_text("c", {}, 1.0, "start.toml")
    entries = read_refinement(path)
    assert entries[("inv", 1)]["slews"] == [0.8]
    again = merge_added(entries, [job], [{0: ([0.4, 0.8], [])}])
    assert again[("inv", 1)]["slews"] == [0.4, 0.8] and again[("inv", 1)]["loads"] == [0.055]
    assert entries[("inv", 1)]["slews"] == [0.8]
    plans = refine_plans("inv", [ArcPlan(job.arcs[0].arc, SLEWS.copy(), LOADS.copy())], entries, path)
    assert list(plans[0].slews) == [0.01, 0.1, 0.8, 1.5] and list(plans[0].loads) == [0.001, 0.01, 0.055, 0.1]
    # a cell the file does not name keeps its grid
    other = refine_plans("nand2_1", [ArcPlan(job.arcs[0].arc, SLEWS.copy(), LOADS.copy())], entries, path)
    assert list(other[0].slews) == list(SLEWS)


@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    ("[[arc]]\ncell = 'inv'\n", "needs exactly"),
    ("[[arc]]\ncell = 'inv'\ngroup = 1\nrelated_pin = 'A'\ntiming_sense = 'negative_unate'\nslews = [-1]\n"
     "loads = []\n", "slews must be positive numbers"),
    ("[[arc]\n", "inv"),
    ("other = 1\n", "unknown keys"),
])
def test_garbled_refinement_fails(tmp_path, text, words):
    path = tmp_path / "refinement.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RefineError, match=words if text != "[[arc]\n" else str(path)):
        read_refinement(path)


def test_refinement_of_another_arc_or_outside_the_table_fails(tmp_path):
    job = inverter()
    plan = ArcPlan(job.arcs[0].arc, SLEWS.copy(), LOADS.copy())
    wrong = {("inv", 1): {"related_pin": "B", "timing_sense": "negative_unate", "slews": [0.8], "loads": []}}
    with pytest.raises(RefineError, match="group 1 is A negative_unate, not B"):
        refine_plans("inv", [plan], wrong, "case.toml")
    outside = {("inv", 1): {"related_pin": "A", "timing_sense": "negative_unate", "slews": [2.0], "loads": []}}
    with pytest.raises(RefineError, match="outside the table"):
        refine_plans("inv", [plan], outside, "case.toml")
