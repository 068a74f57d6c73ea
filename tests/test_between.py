# ---------------------------------------------------------------------------
# test_between.py  Points between index points and their interpolation
# ---------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tavis.characterise.between import (ALONG_LOAD, ALONG_SLEW, CENTRE, KINDS, LETTERS, LISTED, Between,
                                        BetweenError, around, bilinear, interval, read_between,
                                        slowest_between)
from tavis.characterise.engine import Job, arc_cases
from tavis.characterise.plan import ArcPlan
from tavis.characterise.probe import Edge
from tavis.config import Corner, load_config
from tavis.flow import wanted_between
from tavis.liberty.views import TABLE_KINDS
from tavis.logic.arcs import arcs_for_output

SLEWS = np.array([0.01, 0.1, 1.5])
LOADS = np.array([0.001, 0.01, 0.1])

# every entry differs, and no row or column is a multiple of another
TABLE = np.array([[1.0, 2.0, 4.0],
                  [1.5, 3.5, 7.0],
                  [3.0, 5.0, 13.0]])


def test_on_every_index_point_the_table_is_read_back():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[i, j], rel=1e-12)


def test_off_the_grid_in_both_axes_by_hand():
    # a quarter along slew from 0.01 to 0.1, three quarters along load from 0.001 to 0.01:
    # row 0 gives 1.75, row 1 gives 3.0, and a quarter of the way from 1.75 to 3.0 is 2.0625
    assert bilinear(SLEWS, LOADS, TABLE, 0.0325, 0.00775) == pytest.approx(2.0625, rel=1e-12)


def test_in_the_last_interval_of_both_axes_by_hand():
    # 0.8 is midway from 0.1 to 1.5 and 0.0775 three quarters from 0.01 to 0.1:
    # row 1 gives 6.125, row 2 gives 11.0, and midway is 8.5625
    assert bilinear(SLEWS, LOADS, TABLE, 0.8, 0.0775) == pytest.approx(8.5625, rel=1e-12)


def test_each_axis_alone_is_linear_in_its_own_axis():
    # along slew only, at the middle load line: midway from 3.5 to 5.0
    assert bilinear(SLEWS, LOADS, TABLE, 0.8, 0.01) == pytest.approx(4.25, rel=1e-12)
    # along load only, at the first slew line: midway from 2.0 to 4.0
    assert bilinear(SLEWS, LOADS, TABLE, 0.01, 0.055) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.009, 0.005), (1.6, 0.005), (0.5, 0.0009), (0.5, 0.11)])
def test_outside_the_table_fails(slew, load):
    with pytest.raises(BetweenError, match="outside the index"):
        bilinear(SLEWS, LOADS, TABLE, slew, load)


def test_a_table_of_another_shape_fails():
    with pytest.raises(BetweenError, match="on a 3 by 3 grid"):
        bilinear(SLEWS, LOADS, TABLE[:2], 0.5, 0.005)


def test_the_last_index_point_lies_in_the_last_interval():
    assert interval(SLEWS, 1.5) == 1 and interval(SLEWS, 0.01) == 0 and interval(SLEWS, 0.1) == 1


class Bench:
    time_unit = 1e-9

    class thresholds:
        derate = 1.0

    def input_threshold_time(self, slew, edge):
        return 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_gives_delay_and_slew_in_both_orders(order):
    # A0 of an inverting mux has two side states, A1 low and A1 high
    arc = arcs_for_output("!((A0&!S)|(A1&S))", "Y", ["A0", "A1", "S"],
                          [{"related_pin": "A0", "timing_sense": "negative_unate"}])[0]
    job = Job(Bench(), [ArcPlan(arc, SLEWS.copy(), LOADS.copy())])
    point = Between(CENTRE, 0.8, 0.055)
    # one state has the longer delay, the other the longer slew
    values = [(2e-9, 1e-9), (1.5e-9, 1.6e-9)][::order]
    for output_edge in ("rise", "fall"):
        cases = arc_cases(0, job.arcs[0], output_edge)
        assert len(cases) == 2
        job.swept[(0, output_edge)] = cases
        for case, (mid, slew) in zip(cases, values):
            job.edges[(case, point.key)] = Edge(mid, mid - slew / 2, mid + slew / 2)
    found = slowest_between(job, 0, [point])
    for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        assert found[delay][0] == pytest.approx(2.0) and found[transition][0] == pytest.approx(1.6)


def record(points=None, tables=None):
    points = [[ALONG_SLEW, 0.8, 0.001]] if points is None else points
    tables = {kind: [1.0] for kind in TABLE_KINDS} if tables is None else tables
    return {"between": {"points": points, "tables": tables}}


def test_a_record_is_read_back():
    points, tables = read_between(record(), "here")
    assert points == [Between(ALONG_SLEW, 0.8, 0.001)] and set(tables) == set(TABLE_KINDS)


@pytest.mark.parametrize("entry, words", [
    ({}, "no record of points"),
    (record(points=[["middle", 0.8, 0.001]]), "is not a point"),
    (record(points=[[ALONG_SLEW, -0.8, 0.001]]), "is not a point"),
    (record(points=[[ALONG_SLEW, 0.8]]), "is not a point"),
    (record(points=3), "is not a list of points"),
    (record(tables={kind: [1.0] for kind in TABLE_KINDS[:3]}), "need exactly the tables"),
    (record(tables={kind: [1.0, 2.0] for kind in TABLE_KINDS}), "2 values for 1 points"),
    (record(tables={kind: ["fast"] for kind in TABLE_KINDS}), "are not numbers"),
    (record(tables={kind: [float("nan")] for kind in TABLE_KINDS}), "one no number"),
])
def test_a_missing_or_garbled_record_fails(entry, words):
    with pytest.raises(BetweenError, match=words):
        read_between(entry, "here")


# --- Points a build runs -------------------------------------------------------

def flow_config(tmp_path, points: str = ""):
    text = (Path(__file__).parent / "cases" / "config" / "anchors.toml").read_text()
    path = tmp_path / "flow.toml"
    path.write_text(text + points)
    return load_config(path)


def job_at(corner, short: str, related_pins=("A",)):
    bench = SimpleNamespace(corner=corner, cell=f"case__{short}", kit=SimpleNamespace(short=lambda cell: cell[6:]))
    arcs = [ArcPlan(SimpleNamespace(related_pin=pin), SLEWS.copy(), LOADS.copy()) for pin in related_pins]
    return Job(bench, arcs)


POINT = '''
[[point]]
corner      = "tt_025C_1v80"
cell        = "inv_1"
related_pin = "A"
slew        = 0.05
load        = 0.005
'''


def test_a_build_runs_between_points_at_configured_corners_only(tmp_path):
    config = flow_config(tmp_path, POINT)
    written, = config.corners
    anchor = Corner("tt_n40C_1v00", "tt", 1.0, -40.0)
    jobs = [job_at(anchor, "inv_1"), job_at(written, "inv_1"), job_at(written, "mux2i_1", ("A0", "A1", "S", "S"))]
    wanted = wanted_between(config, jobs)
    assert set(wanted) == {1, 2} and jobs[0].between == {}
    # 16 points between the index points of a 3 by 3 grid, and the listed one on inv_1 A
    assert [len(points) for points in wanted[1].values()] == [17]
    assert wanted[1][0][-1] == Between(LISTED, 0.05, 0.005)
    assert [len(points) for points in wanted[2].values()] == [16, 16, 16, 16]
    assert jobs[1].between is wanted[1]


@pytest.mark.parametrize("old, new, words", [('"A"', '"B"', "inv_1 has no arc from B"),
                                             ("0.05", "2.0", "outside the index")])
def test_a_listed_point_the_build_cannot_run_fails(tmp_path, old, new, words):
    config = flow_config(tmp_path, POINT.replace(old, new))
    with pytest.raises(BetweenError, match=words):
        wanted_between(config, [job_at(config.corners[0], "inv_1")])


def test_a_listed_point_at_a_corner_without_its_cell_fails(tmp_path):
    config = flow_config(tmp_path, POINT)
    with pytest.raises(BetweenError, match="is not run there"):
        wanted_between(config, [job_at(config.corners[0], "mux2i_1")])


@pytest.mark.parametrize("point, expected", [
    (Between(ALONG_SLEW, 0.055, 0.001), [(0, 0), (1, 0)]),
    (Between(ALONG_SLEW, 0.8, 0.1), [(1, 2), (2, 2)]),
    (Between(ALONG_LOAD, 0.01, 0.0055), [(0, 0), (0, 1)]),
    (Between(ALONG_LOAD, 1.5, 0.055), [(2, 1), (2, 2)]),
    (Between(CENTRE, 0.8, 0.055), [(1, 1), (1, 2), (2, 1), (2, 2)]),
    (Between(LISTED, 1.5, 0.1), [(1, 1), (1, 2), (2, 1), (2, 2)]),
])
def test_a_window_is_planned_from_the_index_points_a_point_lies_between(point, expected):
    # a midpoint along one axis takes only its own interval's ends, also on the last index line
    assert around(ArcPlan(None, SLEWS, LOADS), point) == expected


def test_a_listed_point_on_a_midpoint_gets_a_probe_id_of_its_own():
    assert len(set(LETTERS.values())) == len(KINDS) and set(LETTERS) == set(KINDS)
