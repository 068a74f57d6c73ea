# ---------------------------------------------------------------------------
# test_heldout.py  Held-out comparison and its bound
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from tavis.characterise.between import Between, between_points, bilinear
from tavis.characterise.plan import ArcPlan
from tavis.liberty.views import TABLE_KINDS
from tavis.scale.heldout import allowed, between_cell, compare_cell, left_out, misses, summary, worst
from tavis.scale.model import ScaleError
from tavis.write import ArcTables, CellTables

NS = 1e-9
SLEWS = np.array([0.01, 0.5])
LOADS = np.array([0.001, 0.01, 0.1])


def cell_of(values: dict) -> CellTables:
    tables = {kind: np.array(values.get(kind, [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]]), dtype=float)
              for kind in TABLE_KINDS}
    return CellTables("case_inv", "Y", [ArcTables("A", "negative_unate", SLEWS, LOADS, tables)], {})


@pytest.mark.parametrize("direct, expected", [(1.0, 0.05), (-1.0, 0.05), (0.04, 0.002), (0.0, 0.002)])
def test_bound_is_five_percent_or_two_picoseconds(direct, expected):
    assert allowed(direct, NS) == pytest.approx(expected, rel=1e-12)


# 0.4 ns direct allows 20 ps; 2 ps at 0.01 ns
@pytest.mark.parametrize("scaled, missed", [(0.4199, False), (0.4201, True), (0.3801, False), (0.3799, True)])
def test_point_just_past_the_share_bound(scaled, missed):
    points = compare_cell("c", cell_of({}), cell_of({"cell_fall": [[0.1, 0.2, 0.3], [scaled, 0.5, 0.6]]}), NS)
    assert bool(misses(points)) == missed


@pytest.mark.parametrize("scaled, missed", [(0.0119, False), (0.0121, True), (0.0081, False), (0.0079, True)])
def test_point_just_past_the_picosecond_bound(scaled, missed):
    direct = {"rise_transition": [[0.01, 0.2, 0.3], [0.4, 0.5, 0.6]]}
    scaled_tables = {"rise_transition": [[scaled, 0.2, 0.3], [0.4, 0.5, 0.6]]}
    points = compare_cell("c", cell_of(direct), cell_of(scaled_tables), NS)
    assert bool(misses(points)) == missed


def test_worst_is_the_nearest_to_its_bound_in_both_orders():
    direct = cell_of({})
    scaled = cell_of({"cell_rise": [[0.103, 0.2, 0.3], [0.4, 0.5, 0.6]],       # 3 % of 5 %
                      "fall_transition": [[0.1, 0.2, 0.3], [0.4, 0.52, 0.6]]})  # 4 % of 5 %
    points = compare_cell("c", direct, scaled, NS)
    assert (worst(points).table, worst(points).load) == ("fall_transition", 0.01)
    assert worst(points[::-1]) == worst(points)
    assert worst(points).share == pytest.approx(0.8, rel=1e-9)


def test_every_point_of_every_table_is_compared():
    assert len(compare_cell("c", cell_of({}), cell_of({}), NS)) == 4 * 2 * 3


def test_summary_names_the_worst_point():
    scaled = cell_of({"cell_fall": [[0.1, 0.2, 0.3], [0.41, 0.5, 0.6]]})
    line, = summary(compare_cell("tt_000C_1v65", cell_of({}), scaled, NS))
    assert line.startswith("tt_000C_1v65: 24 points, worst case_inv A cell_fall at (0.5, 0.001): scaled 0.41, "
                           "direct 0.4 (+2.50 %), 50 % of the bound")


def test_other_grid_fails():
    scaled = cell_of({})
    scaled.arcs[0].loads = LOADS * 2
    with pytest.raises(ScaleError, match="scaled grid differs"):
        compare_cell("c", cell_of({}), scaled, NS)


def test_other_arc_fails():
    scaled = cell_of({})
    scaled.arcs[0].timing_sense = "positive_unate"
    with pytest.raises(ScaleError, match="scaled arc is A positive_unate"):
        compare_cell("c", cell_of({}), scaled, NS)


def test_missing_value_fails():
    with pytest.raises(ScaleError, match="no number"):
        compare_cell("c", cell_of({}), cell_of({"cell_rise": [[np.nan, 0.2, 0.3], [0.4, 0.5, 0.6]]}), NS)


def test_table_of_another_shape_fails():
    with pytest.raises(ScaleError, match="tables of"):
        compare_cell("c", cell_of({}), cell_of({"cell_rise": [[0.1, 0.2, 0.3]]}), NS)


def test_no_points_has_no_worst():
    with pytest.raises(ScaleError, match="no points"):
        worst([])


def test_left_out_cells_are_listed_by_their_worst_in_both_orders():
    config = SimpleNamespace(left_out={"c": ("case_inv",)})
    direct = cell_of({})
    missing = cell_of({"cell_rise": [[0.11, 0.2, 0.3], [0.4, 0.5, 0.6]]})      # 10 %
    near = cell_of({"cell_rise": [[0.1, 0.2, 0.3], [0.4, 0.5, 0.618]]})         # 3 %
    points = compare_cell("c", direct, missing, NS) + compare_cell("c", direct, near, NS)
    for ordered in (points, points[::-1]):
        judged, lines, passing = left_out(config, ordered)
        assert judged == [] and passing == []
        assert lines == ["left out: case_inv at c, worst A cell_rise at (0.01, 0.001) +10.00 %, 200 % of the bound "
                         "(beyond it)"]


def test_left_out_cell_within_the_bound_is_named():
    config = SimpleNamespace(left_out={"c": ("case_inv",)})
    judged, lines, passing = left_out(config, compare_cell("c", cell_of({}), cell_of({}), NS))
    assert passing == ["case_inv at c"] and lines[0].endswith("(within it)")


# --- Between index points ----------------------------------------------------

def between_record(direct: float, kind: str = "cell_fall") -> dict:
    """One arc run directly at every point between its index points, each at the written table's own
    interpolation but for one: kind midway along slew at the first load, where the table reads 0.25."""
    plan = ArcPlan(None, SLEWS, LOADS)
    points = between_points(plan)
    tables = {name: [bilinear(SLEWS, LOADS, cell_of({}).arcs[0].tables[name], point.slew, point.load)
                     for point in points] for name in TABLE_KINDS}
    tables[kind][points.index(Between("slew", 0.255, 0.001))] = direct
    return {"arcs": [{"related_pin": "A", "timing_sense": "negative_unate", "index_1": SLEWS.tolist(),
                      "index_2": LOADS.tolist(),
                      "between": {"points": [[point.kind, point.slew, point.load] for point in points],
                                  "tables": tables}}]}


# cell_fall reads 0.25 midway between 0.1 and 0.4, which is within 5 % of a direct value from 0.25 / 1.05
# to 0.25 / 0.95 (0.238095 to 0.263158)
@pytest.mark.parametrize("direct, missed", [(0.2381, False), (0.2380, True), (0.2631, False), (0.2632, True)])
def test_between_point_just_past_the_bound(direct, missed):
    points = between_cell("c", "case_inv", between_record(direct), cell_of({}), NS)
    # 3 midpoints along slew, 4 along load and 2 centres on a 2 by 3 grid
    assert len(points) == 4 * 9
    point, = [point for point in points if point.table == "cell_fall" and (point.slew, point.load) == (0.255, 0.001)]
    assert point.scaled == pytest.approx(0.25, rel=1e-12) and point.between
    assert bool(misses(points)) == missed


def test_between_summary_names_the_place():
    lines = summary(between_cell("c", "case_inv", between_record(0.26), cell_of({}), NS))
    assert lines == ["c between index points: 36 points, worst case_inv A cell_fall at (0.255, 0.001), midway "
                     "along slew: written 0.25, direct 0.26 (-3.85 %), 77 % of the bound"]


def test_between_rows_carry_their_kind():
    point = worst(between_cell("c", "case_inv", between_record(0.26), cell_of({}), NS))
    assert point.row()["point"] == "slew" and "point" not in compare_cell("c", cell_of({}), cell_of({}), NS)[0].row()


def test_a_cell_run_without_points_between_fails():
    entry = between_record(0.25)
    del entry["arcs"][0]["between"]
    with pytest.raises(ScaleError, match="no record of points between index points"):
        between_cell("c", "case_inv", entry, cell_of({}), NS)


def test_a_record_without_a_point_of_its_grid_or_a_listed_one_fails():
    entry = between_record(0.25)
    del entry["arcs"][0]["between"]["points"][-1]
    for column in entry["arcs"][0]["between"]["tables"].values():
        del column[-1]
    with pytest.raises(ScaleError, match="not those of its grid and listed points; the record is of another build"):
        between_cell("c", "case_inv", entry, cell_of({}), NS)
    listed = [SimpleNamespace(related_pin="A", slew=0.3, load=0.05)]
    with pytest.raises(ScaleError, match="not those of its grid and listed points"):
        between_cell("c", "case_inv", between_record(0.25), cell_of({}), NS, listed)
    # a listed point of another pin is not this arc's
    other = [SimpleNamespace(related_pin="B", slew=0.3, load=0.05)]
    assert len(between_cell("c", "case_inv", between_record(0.25), cell_of({}), NS, other)) == 36


def test_between_on_another_arc_fails():
    entry = between_record(0.25)
    entry["arcs"][0]["related_pin"] = "B"
    with pytest.raises(ScaleError, match="the direct arc is B"):
        between_cell("c", "case_inv", entry, cell_of({}), NS)


def test_left_out_line_names_a_point_between():
    config = SimpleNamespace(left_out={"c": ("case_inv",)})
    _, lines, passing = left_out(config, between_cell("c", "case_inv", between_record(0.20), cell_of({}), NS))
    assert passing == [] and lines == ["left out: case_inv at c, worst A cell_fall at (0.255, 0.001), midway along "
                                       "slew +25.00 %, 500 % of the bound (beyond it)"]
