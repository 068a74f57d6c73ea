# ---------------------------------------------------------------------------
# test_scale.py  Scaling anchor tables in supply and temperature
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from tavis.characterise.thresholds import Thresholds
from tavis.liberty import load_library
from tavis.liberty.header import read_header
from tavis.scale.corner import Anchors, places, scale_cell, shared_states
from tavis.scale.library import extrapolation
from tavis.scale.heldout import Point
from tavis.scale.model import (KELVIN, STEPS, ScaleError, SlewTable, along_temperature, interpolate,
                               lagrange_weights, log_ratio, scale_logarithm, scale_slews, slew_tables)
from tavis.scale.study import FROZEN_SHARE, Trial, chosen, pooled, trials, verdict, without

CASES = Path(__file__).parent / "cases" / "liberty"
VDDS = (1.00, 1.10, 1.25, 1.45, 1.62, 1.80)
TEMPS = (-40.0, 25.0, 75.0, 125.0)
SLEWS = [0.1, 0.5, 1.5]
LOADS = [0.0005, 0.01, 0.18]


def log_quantity(vdd, temp, slew, load, base=0.0):
    """Linear in supply and in 1/T with a cross term, which every step reproduces exactly; every table
    corner differs."""
    inverse = 1000.0 / (temp + KELVIN)
    return (base - 2.9 + 2.6 * slew + 9.0 * load - 1.9 * vdd + 0.05 * inverse + 0.1 * vdd * inverse
            + 0.2 * slew * vdd)


def cubic_quantity(vdd, temp, slew, load):
    """Linear in supply and cubic in 1/T, which the polynomial step through four temperatures reproduces."""
    inverse = 1000.0 / (temp + KELVIN)
    return log_quantity(vdd, temp, slew, load) - 0.35 * inverse ** 2 + 0.05 * inverse ** 3


def log_slew(vdd, temp, slew, load, base=0.0):
    """A power of the input slew times a factor linear in supply and cubic in 1/T, which the slew model
    reproduces exactly; every table corner differs."""
    return log_quantity(vdd, temp, 0.0, load, base) + 0.45 * np.log(slew)


def log_table(kind, vdd, temp, slew, load):
    number = ("cell_rise", "cell_fall", "rise_transition", "fall_transition").index(kind)
    form = log_quantity if kind.startswith("cell") else log_slew
    return form(vdd, temp, slew, load, 0.1 * number)


@pytest.fixture(scope="module")
def header():
    return read_header(load_library(CASES / "small.lib"))


def input_time(header, slew):
    return header.normalized_driver_waveform.time(slew, 0.5)


def entry_at(header, vdd, temp, slews=SLEWS):
    """One anchor record of case_inv: crossing times less the input's own time give the delays."""
    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        values = np.array([[np.exp(log_table(kind, vdd, temp, slew, load)) for load in LOADS] for slew in slews])
        if kind.startswith("cell"):
            values -= np.array([[input_time(header, slew)] for slew in slews])
        tables[kind] = values.tolist()
    capacitance = {"A": {"rise": float(np.exp(log_quantity(vdd, temp, 0, 0, -3.0))),
                         "fall": float(np.exp(log_quantity(vdd, temp, 0, 0, -3.2)))}}
    arc = {"related_pin": "A", "timing_sense": "negative_unate", "index_1": list(slews), "index_2": LOADS,
           "swept": {"rise": [{"input_edge": "fall"}], "fall": [{"input_edge": "rise"}]}, "tables": tables}
    return {"output": "Y", "arcs": [arc], "capacitance": capacitance}


def anchors_of(header, slews_at=lambda vdd, temp: SLEWS):
    records = {(vdd, temp): {"case_inv": entry_at(header, vdd, temp, slews_at(vdd, temp))}
               for vdd in VDDS for temp in TEMPS}
    return Anchors(VDDS, TEMPS, records)


def expected(header, vdd, temp, kind, slew, load):
    value = np.exp(log_table(kind, vdd, temp, slew, load))
    return value - input_time(header, slew) if kind.startswith("cell") else value


# --- Model -------------------------------------------------------------------

def test_lagrange_weights_sum_to_one_and_pick_a_node():
    nodes = 1.0 / (np.array(TEMPS) + KELVIN)
    assert lagrange_weights(nodes, 1.0 / (60 + KELVIN)).sum() == pytest.approx(1.0, abs=1e-12)
    assert lagrange_weights(nodes, nodes[2]).tolist() == [0.0, 0.0, 1.0, 0.0]


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("vdd, temp", [(1.00, -40.0), (1.45, 75.0), (1.80, 125.0), (1.10, 25.0)])
def test_every_anchor_is_reproduced(vdd, temp, step):
    rng = np.random.default_rng(7)
    values = rng.uniform(-2, 2, size=(len(VDDS), len(TEMPS), 3))
    found = interpolate(VDDS, TEMPS, values, vdd, temp, step)
    assert found.tolist() == values[VDDS.index(vdd), TEMPS.index(temp)].tolist()


# off the grid in both axes, in the first and in the last interval of each
OFF_GRID = [(1.05, 60.0), (1.18, -15.0), (1.35, 100.0), (1.65, 0.0), (1.71, 110.0), (1.79, -39.0)]


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("vdd, temp", OFF_GRID)
def test_linear_in_supply_and_in_inverse_temperature_is_exact(vdd, temp, step):
    values = np.array([[[log_quantity(v, t, 0.3, 0.01)] for t in TEMPS] for v in VDDS])
    found = interpolate(VDDS, TEMPS, values, vdd, temp, step)
    assert found[0] == pytest.approx(log_quantity(vdd, temp, 0.3, 0.01), abs=1e-12)


@pytest.mark.parametrize("vdd, temp", OFF_GRID)
def test_polynomial_step_is_exact_for_a_cubic_in_inverse_temperature(vdd, temp):
    values = np.array([[[cubic_quantity(v, t, 0.3, 0.01)] for t in TEMPS] for v in VDDS])
    found = interpolate(VDDS, TEMPS, values, vdd, temp, "polynomial")
    assert found[0] == pytest.approx(cubic_quantity(vdd, temp, 0.3, 0.01), abs=1e-12)


# five anchor temperatures as released, unevenly spaced in 1/T: a quantity that falls steeply from
# -40 C to 0 C and then rises a little (as xor2_4 B fall_transition at 1.20 V does), and one flat
# across the widest gap
FIVE = (-40.0, 0.0, 50.0, 100.0, 125.0)
DIPPING = np.array([119.0, 84.0, 76.0, 79.0, 81.0])
FLAT = np.array([100.0, 100.0, 80.0, 79.0, 81.0])


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("temp", [-39.0, -20.0, 25.0, 75.0, 112.0, 124.0])
def test_five_release_temperatures_give_a_line_in_inverse_temperature_exactly(step, temp):
    # one value per table corner, each corner its own line
    corners = np.array([[1.0, 2.0], [3.0, 5.0]])
    values = np.array([corners * 1.0 + 0.7 * (1000.0 / (t + KELVIN)) * corners for t in FIVE])
    found = along_temperature(np.array(FIVE), values, temp, step)
    assert found == pytest.approx(corners + 0.7 * (1000.0 / (temp + KELVIN)) * corners, rel=1e-12)


@pytest.mark.parametrize("values", [DIPPING, FLAT])
def test_pchip_step_stays_between_its_neighbours(values):
    for temp in np.linspace(-39.0, 124.0, 164):
        if temp in FIVE:
            continue
        found = along_temperature(np.array(FIVE), values, temp, "pchip")
        right = int(np.searchsorted(FIVE, temp))
        assert min(values[right - 1:right + 1]) - 1e-9 <= found <= max(values[right - 1:right + 1]) + 1e-9


def test_polynomial_step_swings_in_the_widest_gap():
    assert along_temperature(np.array(FIVE), FLAT, -20.0, "polynomial") == pytest.approx(109.0, abs=0.05)


# buf_8 A cell_rise at 1.80 V, 5 ns and 0.5 fF in the release and dense runs: a delay of a few tens
# of ps on a crossing time of 4.2 ns, lowest near 25 C, between the anchors at 0 C and 50 C
BUF_8_TEMPS = np.array([-40.0, 0.0, 50.0, 100.0, 125.0])
BUF_8_DELAYS = np.array([0.112263, 0.055423, 0.052733, 0.091223, 0.118363])
BUF_8_AT_25C = 0.046803
# the input's own time to 50 % at a 5 ns slew on the kit's driver waveform
BUF_8_INPUT = 4.166667


@pytest.mark.parametrize("step, inside", [("polynomial", True), ("akima", True), ("makima", True),
                                          ("pchip", False)])
def test_delay_lowest_between_two_anchors(step, inside):
    # PCHIP keeps each interval monotone, so it cannot dip between 0 C and 50 C
    found = np.exp(along_temperature(BUF_8_TEMPS, np.log(BUF_8_DELAYS + BUF_8_INPUT), 25.0, step)) - BUF_8_INPUT
    share = abs(found - BUF_8_AT_25C) / max(0.05 * BUF_8_AT_25C, 0.002)
    assert bool(share <= 1.0) == inside, (step, found, share)


@pytest.mark.parametrize("step", ["pchip", "akima", "makima"])
@pytest.mark.parametrize("end", [0, -1])
def test_request_a_rounding_step_inside_an_end_stays_at_that_end(step, end):
    # 1/T of the request rounds onto the end anchor's own
    temps = np.array(FIVE)
    temp = float(np.nextafter(temps[end], 0.0))
    assert temps[0] < temp < temps[-1]
    found = along_temperature(temps, DIPPING, temp, step)
    assert found == pytest.approx(DIPPING[end], rel=1e-9)


def test_pchip_step_worked_out_in_a_middle_interval():
    # 1/T nodes x and values y of four temperatures; PCHIP slopes at the inner nodes are the weighted
    # harmonic means of the neighbouring secants (Fritsch and Butland), the end slopes the shape-kept
    # three-point formula, worked here for the interval from 25 C to 75 C only
    temps = np.array(TEMPS)
    y = np.array([2.0, 1.2, 1.0, 0.7])
    x = (1.0 / (temps + KELVIN))[::-1]
    v = y[::-1]
    h = np.diff(x)
    d = np.diff(v) / h
    slopes = []
    for k in (1, 2):
        w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
        slopes.append((w1 + w2) / (w1 / d[k - 1] + w2 / d[k]))
    at = 1.0 / (40.0 + KELVIN)
    t = (at - x[1]) / h[1]
    hermite = ((2 * t ** 3 - 3 * t ** 2 + 1) * v[1] + (t ** 3 - 2 * t ** 2 + t) * h[1] * slopes[0]
               + (-2 * t ** 3 + 3 * t ** 2) * v[2] + (t ** 3 - t ** 2) * h[1] * slopes[1])
    assert along_temperature(temps, y, 40.0, "pchip") == pytest.approx(hermite, rel=1e-12)


@pytest.mark.parametrize("step", ["pchip", "akima"])
@pytest.mark.parametrize("temp, pair", [(-55.0, (0, 1)), (150.0, (2, 3))])
def test_local_step_beyond_the_anchors_is_the_end_line_in_inverse_temperature(step, temp, pair):
    y = np.array([2.0, 1.2, 1.0, 0.7])
    x = 1.0 / (np.array(TEMPS) + KELVIN)
    a, b = pair
    line = y[a] + (y[b] - y[a]) / (x[b] - x[a]) * (1.0 / (temp + KELVIN) - x[a])
    assert along_temperature(np.array(TEMPS), y, temp, step) == pytest.approx(line, rel=1e-12)


@pytest.mark.parametrize("step", STEPS)
def test_two_temperatures_are_a_line_and_one_is_a_constant(step):
    x = 1.0 / (np.array([0.0, 100.0]) + KELVIN)
    at = 1.0 / (30.0 + KELVIN)
    line = 3.0 + (1.0 - 3.0) / (x[1] - x[0]) * (at - x[0])
    assert along_temperature(np.array([0.0, 100.0]), np.array([3.0, 1.0]), 30.0, step) == pytest.approx(line)
    assert along_temperature(np.array([50.0]), np.array([3.0]), 30.0, step) == 3.0


def test_unknown_step_fails():
    with pytest.raises(ScaleError, match="temperature step 'spline' is none of polynomial, pchip, akima"):
        interpolate(VDDS, TEMPS, np.ones((len(VDDS), len(TEMPS))), 1.3, 30.0, "spline")


def test_supply_axis_is_a_monotone_cubic():
    # a knee between two anchors must not overshoot either neighbour
    column = np.array([5.0, 4.9, 1.0, 0.9, 0.85, 0.8])
    values = np.repeat(column[:, None, None], len(TEMPS), axis=1)
    for vdd in np.linspace(1.0, 1.8, 81):
        found = interpolate(VDDS, TEMPS, values, vdd, 25.0)[0]
        upper = np.searchsorted(VDDS, vdd)
        lower = max(upper - 1, 0)
        low, high = sorted((column[lower], column[min(upper, 5)]))
        assert low - 1e-12 <= found <= high + 1e-12


def test_unequal_neighbours_in_both_orders_give_mirrored_values():
    rising = np.array([[[1.0]], [[3.0]], [[4.0]]]).repeat(2, axis=1)
    falling = rising[::-1]
    supplies, temps = (1.0, 1.4, 1.8), (0.0, 100.0)
    left = interpolate(supplies, temps, rising, 1.1, 0.0)
    right = interpolate(supplies, temps, falling, 1.7, 0.0)
    assert left == pytest.approx(right, abs=1e-12)
    assert left != pytest.approx(interpolate(supplies, temps, rising, 1.7, 0.0))


def test_outside_the_supply_span_gives_no_number():
    values = np.ones((len(VDDS), len(TEMPS), 1))
    assert np.isnan(interpolate(VDDS, TEMPS, values, 0.99, 25.0)).all()


@pytest.mark.parametrize("bad", [0.0, -1e-3, np.nan])
def test_non_positive_quantity_fails_by_place(bad):
    values = np.ones((len(VDDS), len(TEMPS)))
    values[2, 3] = bad
    with pytest.raises(ScaleError, match="at 1.25 V, 125 C is not positive"):
        scale_logarithm(VDDS, TEMPS, values, 1.3, 30.0, "case")


def test_values_of_another_shape_fail():
    with pytest.raises(ScaleError, match="for 6 supplies and 4 temperatures"):
        interpolate(VDDS, TEMPS, np.ones((4, 6)), 1.3, 30.0)


# --- Slew tables ---------------------------------------------------------------

SHIPPED_SLEWS = np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5])


def bent(vdd, temp, slew):
    """An own slew steep in supply and temperature, turning to 0.15 of the input slew at slow inputs."""
    own = 0.02 * np.exp(-4.5 * (vdd - 1.8) + 800.0 * (1.0 / (temp + KELVIN) - 1.0 / 298.15))
    return (own ** 6 + (0.15 * (1.0 + 0.1 * (vdd - 1.4)) * slew) ** 6) ** (1.0 / 6.0)


def test_bend_is_followed_where_rows_scaled_alone_miss():
    tables = [[SlewTable(SHIPPED_SLEWS, bent(vdd, temp, SHIPPED_SLEWS)[:, None], "case") for temp in TEMPS]
              for vdd in VDDS]
    values = np.array([[bent(vdd, temp, SHIPPED_SLEWS) for temp in TEMPS] for vdd in VDDS])
    model, alone = [], []
    for vdd, temp in [(1.18, -15.0), (1.35, 100.0), (1.71, 110.0), (1.15, 0.0)]:
        direct = bent(vdd, temp, SHIPPED_SLEWS)
        model.append(np.abs(scale_slews(VDDS, TEMPS, tables, vdd, temp, SHIPPED_SLEWS, "case")[:, 0] / direct - 1))
        alone.append(np.abs(scale_logarithm(VDDS, TEMPS, values, vdd, temp, "case") / direct - 1))
    assert np.max(model) < 0.03 < 0.05 < np.max(alone)


def line_of(*columns):
    return [SlewTable([0.1, 1.0], np.array(column)[:, None], "case") for column in columns]


def test_past_the_last_row_the_next_supply_up_gives_the_shape():
    # flat anchor, then one whose slew goes as the input's to the power ln 5 / ln 10
    line = line_of([1.0, 1.0], [0.5, 2.5])
    power = np.log(5.0) / np.log(10.0)
    assert log_ratio(line, 0, np.array([[3.0]]))[0, 0] == pytest.approx(power * np.log(3.0), rel=1e-12)
    # inside its own rows the anchor is read alone
    assert log_ratio(line, 0, np.array([[0.5]]))[0, 0] == pytest.approx(0.0, abs=1e-12)


def test_below_the_first_row_the_next_supply_down_gives_the_shape():
    line = line_of([2.0, 2.0 * 10.0 ** 0.3], [0.2, 0.2])
    # the upper anchor read at a tenth of its first row takes the lower one's power of 0.3
    assert log_ratio(line, 1, np.array([[0.05]]))[0, 0] == pytest.approx(0.3 * np.log(0.1), rel=1e-12)


@pytest.mark.parametrize("k, ratio, expected", [(0, 0.05, 0.3 * np.log(0.5)), (1, 200.0, 0.5 * np.log(200.0))])
def test_first_and_last_supplies_continue_their_end_line(k, ratio, expected):
    line = line_of([1.0, 10.0 ** 0.3], [0.1, 0.1 * 10.0 ** 0.5])
    assert log_ratio(line, k, np.array([[ratio]]))[0, 0] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("vdd, temp", [(1.00, -40.0), (1.45, 75.0), (1.80, 125.0)])
def test_every_anchor_slew_table_is_reproduced(vdd, temp):
    rng = np.random.default_rng(11)
    values = rng.uniform(0.01, 2.0, size=(len(VDDS), len(TEMPS), 3, 2))
    tables = [[SlewTable(SLEWS, values[a, b], "case") for b in range(len(TEMPS))] for a in range(len(VDDS))]
    found = scale_slews(VDDS, TEMPS, tables, vdd, temp, SLEWS, "case")
    assert found == pytest.approx(values[VDDS.index(vdd), TEMPS.index(temp)], rel=1e-12)


def test_tables_sharing_input_slews_read_as_each_alone():
    rng = np.random.default_rng(3)
    tables = {(1.0, -40.0): (SLEWS, rng.uniform(0.1, 1.0, (3, 2))), (1.8, 25.0): (SLEWS, rng.uniform(0.1, 1.0, (3, 2))),
              (1.4, 75.0): ([0.1, 0.5, 1.5, 4.0], rng.uniform(0.1, 1.0, (4, 2)))}
    found = slew_tables(tables, "case")
    at = np.log(np.array([[0.12, 0.3], [0.7, 1.4]]))
    for place, (slews, values) in tables.items():
        alone = SlewTable(slews, values, "case")
        assert found[place].log_at(at) == pytest.approx(alone.log_at(at), rel=1e-12)
    with pytest.raises(ScaleError, match="at 1.8 V, 25 C: -1 is not a positive slew"):
        slew_tables({**tables, (1.8, 25.0): (SLEWS, -np.ones((3, 2)))}, "case")


def test_anchors_starting_at_other_input_slews_fail():
    tables = [[SlewTable(SLEWS if (a, b) != (2, 1) else [0.2, 0.5, 1.5], np.ones((3, 1)), "case")
               for b in range(len(TEMPS))] for a in range(len(VDDS))]
    with pytest.raises(ScaleError, match="start at input slews 0.1, 0.2"):
        scale_slews(VDDS, TEMPS, tables, 1.3, 30.0, SLEWS, "case")


@pytest.mark.parametrize("values, message", [([[1.0], [0.0], [2.0]], "0 is not a positive slew"),
                                             ([[1.0], [np.nan], [2.0]], "nan is not a positive slew"),
                                             ([[1.0], [2.0]], r"\(2, 1\) values on 3 input slews")])
def test_garbled_slew_table_fails(values, message):
    with pytest.raises(ScaleError, match=message):
        SlewTable(SLEWS, values, "case")


# --- Cell tables ---------------------------------------------------------------

@pytest.mark.parametrize("vdd, temp", [(1.05, 60.0), (1.71, 110.0), (1.65, 0.0)])
def test_cell_tables_off_the_grid(header, vdd, temp):
    anchors = anchors_of(header)
    tables = scale_cell(anchors, "case_inv", vdd, temp, header.normalized_driver_waveform,
                        Thresholds.from_header(header))
    arc = tables.arcs[0]
    assert arc.slews.tolist() == SLEWS and arc.loads.tolist() == LOADS
    for kind, table in arc.tables.items():
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                assert table[i, j] == pytest.approx(expected(header, vdd, temp, kind, slew, load), rel=1e-9, abs=1e-12)
    rise = np.exp(log_quantity(vdd, temp, 0, 0, -3.0))
    fall = np.exp(log_quantity(vdd, temp, 0, 0, -3.2))
    assert tables.capacitance["A"]["rise"] == pytest.approx(rise, rel=1e-9)
    assert tables.capacitance["A"]["fall"] == pytest.approx(fall, rel=1e-9)


def test_delay_negative_at_some_anchors_is_scaled_through_its_crossing_time(header):
    anchors = anchors_of(header)
    delays = [anchors.records[place]["case_inv"]["arcs"][0]["tables"]["cell_fall"][2][0] for place in anchors.records]
    assert min(delays) < 0 < max(delays)
    tables = scale_cell(anchors, "case_inv", 1.35, 100.0, header.normalized_driver_waveform,
                        Thresholds.from_header(header))
    assert tables.arcs[0].tables["cell_fall"][2, 0] == pytest.approx(
        expected(header, 1.35, 100.0, "cell_fall", 1.5, 0.0005), rel=1e-9)


def test_missing_anchor_fails_by_name(header):
    anchors = anchors_of(header)
    del anchors.records[(1.25, 75.0)]["case_inv"]
    with pytest.raises(ScaleError, match="case_inv has no record at the anchor 1.25 V, 75 C"):
        scale_cell(anchors, "case_inv", 1.3, 50.0, header.normalized_driver_waveform, Thresholds.from_header(header))


def test_anchor_of_other_arcs_fails(header):
    anchors = anchors_of(header)
    anchors.records[(1.62, -40.0)]["case_inv"]["arcs"][0]["timing_sense"] = "positive_unate"
    with pytest.raises(ScaleError, match="1.62 V, -40 C has other arcs"):
        scale_cell(anchors, "case_inv", 1.3, 50.0, header.normalized_driver_waveform, Thresholds.from_header(header))


# --- Side states scaled apart -------------------------------------------------

# Two side states of case_inv A: B=1 is slower above a supply that moves with temperature (1.30 V at
# 25 C, about 1.53 V at -40 C and 1.09 V at 125 C), so the slower state changes between anchors and
# the slowest table has a bend that moves.
TWO_STATES = {"rise": [{"B": 0, "input_edge": "fall"}, {"B": 1, "input_edge": "fall"}],
              "fall": [{"B": 0, "input_edge": "rise"}, {"B": 1, "input_edge": "rise"}]}


def state_values(header, kind, vdd, temp):
    """Both states' tables of one kind; each is a form the scaler reproduces exactly."""
    apart = 1.0 * (vdd - 1.30) - 0.25 * (1000.0 / (temp + KELVIN) - 1000.0 / (25.0 + KELVIN))
    found = []
    for shift in (0.0, apart):
        values = np.array([[np.exp(log_table(kind, vdd, temp, slew, load) + shift) for load in LOADS]
                           for slew in SLEWS])
        if kind.startswith("cell"):
            values -= np.array([[input_time(header, slew)] for slew in SLEWS])
        found.append(values)
    return np.array(found)


def two_state_entry(header, vdd, temp, apart=True):
    """An anchor record of both states, or of the slowest table alone as one state."""
    entry = entry_at(header, vdd, temp)
    arc = entry["arcs"][0]
    arc["swept"], arc["picks"], arc["state_tables"] = {}, {}, {}
    for edge, kinds in (("rise", ("cell_rise", "rise_transition")), ("fall", ("cell_fall", "fall_transition"))):
        tables = {kind: state_values(header, kind, vdd, temp) for kind in kinds}
        for kind in kinds:
            arc["tables"][kind] = tables[kind].max(axis=0).tolist()
        arc["swept"][edge] = [dict(state) for state in TWO_STATES[edge][:2 if apart else 1]]
        arc["picks"][edge] = {name: np.argmax(tables[kind], axis=0).tolist() if apart else [[0] * len(LOADS)] * len(SLEWS)
                              for name, kind in zip(("delay", "slew"), kinds)}
        if apart:
            arc["state_tables"][edge] = {kind: tables[kind].tolist() for kind in kinds}
    return entry


def two_state_anchors(header, apart=True):
    return Anchors(VDDS, TEMPS, {(vdd, temp): {"case_inv": two_state_entry(header, vdd, temp, apart)}
                                 for vdd in VDDS for temp in TEMPS})


def worst_share(header, anchors, vdd, temp):
    """Largest error over every point of every table, as a share of the direct slowest value."""
    tables = scale_cell(anchors, "case_inv", vdd, temp, header.normalized_driver_waveform,
                        Thresholds.from_header(header)).arcs[0].tables
    return max(np.abs(tables[kind] / state_values(header, kind, vdd, temp).max(axis=0) - 1).max()
               for kind in tables)


def test_two_state_family_changes_its_slower_state_between_anchors(header):
    picks = {(vdd, temp): two_state_entry(header, vdd, temp)["arcs"][0]["picks"]["rise"]["delay"][0][0]
             for vdd in VDDS for temp in TEMPS}
    assert picks[(1.25, 25.0)] == 0 and picks[(1.45, 25.0)] == 1
    assert picks[(1.45, -40.0)] == 0 and picks[(1.10, 125.0)] == 1
    # every table corner differs
    for kind in ("cell_rise", "rise_transition"):
        corners = state_values(header, kind, 1.25, 25.0)[:, [0, 0, -1, -1], [0, -1, 0, -1]]
        assert len(set(corners.flatten().round(12))) == 8


@pytest.mark.parametrize("vdd, temp", OFF_GRID)
def test_states_scaled_apart_give_the_direct_slowest_off_the_grid(header, vdd, temp):
    assert worst_share(header, two_state_anchors(header), vdd, temp) < 1e-3


@pytest.mark.parametrize("vdd, temp", [(1.18, -15.0), (1.35, 25.0)])
def test_slowest_table_scaled_alone_misses_where_states_apart_hold(header, vdd, temp):
    assert worst_share(header, two_state_anchors(header, apart=False), vdd, temp) > 0.05
    assert worst_share(header, two_state_anchors(header), vdd, temp) < 1e-3


def one_state_fall(arc, keep=0):
    """The falling output of a two-state record as if only one state had been swept."""
    arc["swept"]["fall"] = [arc["swept"]["fall"][keep]]
    for kind in ("cell_fall", "fall_transition"):
        arc["tables"][kind] = arc["state_tables"]["fall"][kind][keep]
    arc["picks"]["fall"] = {name: [[0] * len(LOADS)] * len(SLEWS) for name in ("delay", "slew")}
    del arc["state_tables"]["fall"]


def test_anchor_lacking_a_state_fails_by_cell_arc_state_and_anchor(header):
    anchors = two_state_anchors(header)
    one_state_fall(anchors.records[(1.45, 75.0)]["case_inv"]["arcs"][0])
    with pytest.raises(ScaleError, match=r"case_inv A negative_unate fall at 1.45 V, 75 C sweeps no state B=1, "
                                         r"which gives points at the anchor at 1.1 V, 125 C"):
        scale_cell(anchors, "case_inv", 1.3, 50.0, header.normalized_driver_waveform, Thresholds.from_header(header))


def reversed_fall(arc):
    """The same record with the falling output's two states listed the other way round."""
    arc["swept"]["fall"].reverse()
    for kind in ("cell_fall", "fall_transition"):
        arc["state_tables"]["fall"][kind].reverse()
    arc["picks"]["fall"] = {name: (1 - np.array(pick)).tolist() for name, pick in arc["picks"]["fall"].items()}


def unpicked_state(arc):
    """A third state swept at one anchor that gives no point there, 10 % faster than B=0."""
    arc["swept"]["fall"].append({"B": 2, "input_edge": "rise"})
    for kind in ("cell_fall", "fall_transition"):
        tables = arc["state_tables"]["fall"][kind]
        tables.append((0.9 * np.array(tables[0])).tolist())


@pytest.mark.parametrize("change", [reversed_fall, unpicked_state])
def test_states_matched_by_their_levels_whatever_an_anchor_lists(header, change):
    anchors = two_state_anchors(header)
    change(anchors.records[(1.10, 125.0)]["case_inv"]["arcs"][0])
    for vdd, temp in [(1.18, -15.0), (1.71, 110.0)]:
        assert worst_share(header, anchors, vdd, temp) < 1e-3


def test_state_that_gives_no_point_of_the_anchors_in_hand_is_not_scaled(header):
    # at 1.00 to 1.25 V and -40 or 25 C every point comes from B=0, though B=1 is swept there, so a
    # set of those anchors alone scales B=0 only, as a flow built of them would have it
    anchors = two_state_anchors(header)
    kept = {place: anchors.records[place]["case_inv"]["arcs"][0] for place in places(VDDS[:3], TEMPS[:2])}
    assert all(len(arc["swept"]["fall"]) == 2 for arc in kept.values())
    states, tables = shared_states(kept, "case_inv A", "fall", {})
    assert states == [{"B": 0, "input_edge": "rise"}]
    assert tables[(1.10, 25.0)]["cell_fall"].shape == (1, len(SLEWS), len(LOADS))

    # with every anchor, B=1 gives points somewhere and is scaled too
    every = {place: cells["case_inv"]["arcs"][0] for place, cells in anchors.records.items()}
    assert [state["B"] for state in shared_states(every, "case_inv A", "fall", {})[0]] == [0, 1]


def test_garbled_state_record_fails_with_its_path(header):
    anchors = two_state_anchors(header)
    anchors.paths[(1.62, 75.0)] = "out/char/tt_075C_1v62.json"
    del anchors.records[(1.62, 75.0)]["case_inv"]["arcs"][0]["state_tables"]["rise"]
    with pytest.raises(ScaleError, match=r"rise at 1.62 V, 75 C \(out/char/tt_075C_1v62.json\): no side-state record"):
        scale_cell(anchors, "case_inv", 1.3, 50.0, header.normalized_driver_waveform, Thresholds.from_header(header))


# --- Extension rows ------------------------------------------------------------

def extended(vdd, temp):
    """A fourth slew row carried by the anchors at 1.25 V and below only."""
    return SLEWS + [4.0] if vdd <= 1.25 else SLEWS


def test_extension_row_is_scaled_from_the_anchors_that_carry_it(header):
    anchors = anchors_of(header, extended)
    tables = scale_cell(anchors, "case_inv", 1.05, 60.0, header.normalized_driver_waveform,
                        Thresholds.from_header(header))
    arc = tables.arcs[0]
    assert arc.slews.tolist() == SLEWS + [4.0]
    assert arc.tables["rise_transition"][3, 1] == pytest.approx(
        expected(header, 1.05, 60.0, "rise_transition", 4.0, 0.01), rel=1e-9)


@pytest.mark.parametrize("vdd", [1.26, 1.45, 1.8])
def test_extension_row_is_dropped_where_its_anchors_do_not_bracket(header, vdd):
    anchors = anchors_of(header, extended)
    tables = scale_cell(anchors, "case_inv", vdd, 60.0, header.normalized_driver_waveform,
                        Thresholds.from_header(header))
    assert tables.arcs[0].slews.tolist() == SLEWS


def test_extension_row_outside_its_temperatures_is_dropped(header):
    anchors = anchors_of(header, lambda vdd, temp: SLEWS + [4.0] if temp <= 75 else SLEWS)
    inside = scale_cell(anchors, "case_inv", 1.3, 60.0, header.normalized_driver_waveform,
                        Thresholds.from_header(header))
    beyond = scale_cell(anchors, "case_inv", 1.3, 100.0, header.normalized_driver_waveform,
                        Thresholds.from_header(header))
    assert inside.arcs[0].slews.tolist() == SLEWS + [4.0] and beyond.arcs[0].slews.tolist() == SLEWS


# --- Extrapolation -------------------------------------------------------------

@pytest.mark.parametrize("temp, flagged", [(-40.0, None), (125.0, None), (-40.1, "below"), (125.1, "above")])
def test_extrapolation_just_past_each_end(temp, flagged):
    anchors = Anchors(VDDS, TEMPS, {})
    note = extrapolation(anchors, temp)
    assert (note is None) if flagged is None else (flagged in note)


# --- Anchor study --------------------------------------------------------------

def dense_of(header, places):
    return Anchors(tuple(sorted({vdd for vdd, _ in places})), tuple(sorted({temp for _, temp in places})),
                   {place: {"case_inv": entry_at(header, *place)} for place in places})


def study(header, dense):
    return trials(anchors_of(header), dense, ["case_inv"], header.normalized_driver_waveform,
                  Thresholds.from_header(header), 1e-9)


def test_study_leaves_out_each_inner_anchor_and_skips_anchor_places(header):
    found = study(header, dense_of(header, [(1.05, 60.0), (1.3, 0.0), (1.8, -40.0)]))
    assert [trial.name for trial in found] == ["all anchors", "without 1.10 V", "without 1.25 V", "without 1.45 V",
                                               "without 1.62 V", "without 25 C", "without 75 C"]
    # two off-anchor places of 4 tables of 3 by 3
    assert len(found[0].points) == 2 * 4 * 9
    assert found[0].worst().share < 1e-6


def test_study_finds_a_point_off_the_model(header):
    dense = dense_of(header, [(1.05, 60.0), (1.3, 0.0)])
    table = dense.records[(1.3, 0.0)]["case_inv"]["arcs"][0]["tables"]["rise_transition"]
    model = table[1][2]
    table[1][2] *= 1.03
    top = study(header, dense)[0].worst()
    assert (top.corner, top.table, top.slew, top.load) == ("1.30 V 0 C", "rise_transition", 0.5, 0.18)
    assert top.share == pytest.approx(0.03 * model / max(0.05 * 1.03 * model, 0.002), rel=1e-6)
    assert top.share > FROZEN_SHARE


def test_study_place_without_its_cell_fails(header):
    dense = dense_of(header, [(1.05, 60.0)])
    del dense.records[(1.05, 60.0)]["case_inv"]
    with pytest.raises(ScaleError, match="case_inv has no dense run at 1.05 V 60 C"):
        study(header, dense)


def test_leaving_out_no_anchor_fails(header):
    with pytest.raises(ScaleError, match="no anchor to leave out"):
        without(anchors_of(header), vdd=1.3)


def test_candidate_anchor_set_is_drawn_from_both_sets(header):
    pool = pooled(anchors_of(header), dense_of(header, [(1.05, 60.0), (1.05, -40.0), (1.05, 125.0)]))
    candidate = chosen(pool, [1.0, 1.05, 1.8], [-40.0, 125.0])
    assert candidate.vdds == (1.0, 1.05, 1.8) and candidate.record(1.05, -40.0) is not None
    found = trials(candidate, pool, ["case_inv"], header.normalized_driver_waveform, Thresholds.from_header(header),
                   1e-9)
    assert [trial.name for trial in found] == ["all anchors", "without 1.05 V"]


def test_candidate_place_without_a_run_fails(header):
    pool = pooled(anchors_of(header), dense_of(header, [(1.05, 60.0)]))
    with pytest.raises(ScaleError, match="no direct run at 1.05 V, -40 C"):
        chosen(pool, [1.0, 1.05], [-40.0, 125.0])


def test_extension_row_across_a_gap_in_supply_is_dropped(header):
    # carried at 1.00 V and 1.80 V only, with no anchor between carrying it
    anchors = anchors_of(header, lambda vdd, temp: SLEWS + [4.0] if vdd in (1.0, 1.8) else SLEWS)
    tables = scale_cell(anchors, "case_inv", 1.45, 50.0, header.normalized_driver_waveform,
                        Thresholds.from_header(header))
    assert tables.arcs[0].slews.tolist() == SLEWS


# --- Freeze rule ---------------------------------------------------------------

def point(share, name="p"):
    """A point whose error is the given share of the 5 % its direct value allows."""
    return Point("1.25 V -20 C", "case_inv", "A", "negative_unate", name, 0.1, 0.01, 1.0, 1.0 + 0.05 * share,
                 0.05)


@pytest.mark.parametrize("share, frozen", [(0.499, True), (0.5, True), (0.501, False)])
def test_set_is_frozen_only_within_half_the_bound(share, frozen):
    line, found = verdict([Trial("all anchors", {(1.25, -20.0): [point(0.1), point(share), point(0.2)]})])
    assert found is frozen
    assert f"worst {100 * share:.0f} % of the bound" in line


def test_worst_point_is_picked_in_either_order():
    low, high = point(0.3, "low"), point(0.45, "high")
    assert Trial("a", {(1.25, -20.0): [low, high]}).worst().table == "high"
    assert Trial("a", {(1.25, -20.0): [high, low]}).worst().table == "high"


def test_study_gives_the_worst_by_axis(header):
    from tavis.scale.study import by_axis
    dense = dense_of(header, [(1.10, 60.0), (1.05, 60.0), (1.05, 25.0)])
    table = dense.records[(1.10, 60.0)]["case_inv"]["arcs"][0]["tables"]["fall_transition"]
    # 17.9 ps made 4 % slower: 0.72 ps against the 2 ps allowed, 36 %
    table[2][0] *= 1.04
    lines = by_axis(study(header, dense)[0])
    assert lines[2].startswith("| 25 | yes | anchors | 0 %, 1.05 V case_inv A")
    assert lines[3].startswith("| 60 | no | 36 %, 1.10 V case_inv A fall_transition (1.5, 0.0005) | 0 %, 1.05 V")
