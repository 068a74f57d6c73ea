# ---------------------------------------------------------------------------
# test_decks.py  Input edge and deck text of the characteriser
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from tavis.characterise.decks import EDGE_SEGMENTS, HOLD_POINTS, HOLD_SPACING, Bench
from tavis.characterise.thresholds import Thresholds
from tavis.config import Corner
from tavis.liberty.header import read_header
from tavis.liberty.views import load_library
from tavis.spice.deck import number


@pytest.mark.parametrize("slew", [0.01, 0.0531329, 0.5, 1.5, 5.0])
def test_edge_follows_the_driver_waveform(make_bench, slew):
    bench, _ = make_bench("nor3_2", 1.0)
    points = bench.edge_points(slew, "rise")
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    ramp = bench.ramp(slew)

    assert np.all(np.diff(times) > 0)
    assert len({number(time) for time in times}) == len(times)
    for time, fraction in bench.waveform.points(slew):
        assert np.interp(time * 1e-9, times, levels) == pytest.approx(fraction * 1.0, abs=1e-12)
    on_edge = times[times <= ramp * (1 + 1e-9)]
    assert len(on_edge) >= EDGE_SEGMENTS + 1
    held = points[len(on_edge):]
    assert len(held) == HOLD_POINTS and all(level == 1.0 for _, level in held)
    assert np.diff([time for time, _ in held]) == pytest.approx(HOLD_SPACING * ramp)
    assert held[-1][0] == pytest.approx(ramp * (1 + HOLD_SPACING * HOLD_POINTS))


def test_falling_edge_mirrors_the_rising_one(make_bench):
    bench, _ = make_bench("nor3_2", 1.8)
    rise, fall = bench.edge_points(0.1224745, "rise"), bench.edge_points(0.1224745, "fall")
    assert [time for time, _ in rise] == [time for time, _ in fall]
    assert [level for _, level in fall] == pytest.approx([1.8 - level for _, level in rise])


def test_threshold_time_of_the_kit_ramp(make_bench):
    bench, _ = make_bench("nor3_2", 1.8)
    # straight ramp over slew / 0.6: 50 % is reached at slew / 1.2, for either edge
    assert bench.input_threshold_time(0.6, "rise") == pytest.approx(0.5e-9)
    assert bench.input_threshold_time(0.6, "fall") == pytest.approx(0.5e-9)


def test_deck_holds_every_point_and_states_its_options(make_bench):
    from tavis.characterise.probe import Probe
    bench, plans = make_bench("mux2i_1", 1.0)
    probe = Probe("a0fr0_0_0", 0, "rise", "fall", (("A1", 0), ("S", 0)), 0.01, 0.0005, 1e-12, 1e-9)
    deck = bench.deck("transition arc", "case", [bench.arc_point(probe, "A0")])
    assert ".option reltol=1e-3" in deck.text and ".temp 25" in deck.text
    assert "xdut a0 a1 s vgnd vnb vpb vpwr y sky130_fd_sc_hd__mux2i_1" in deck.text
    assert "alter @va1[pwl] = [ 0 0 1 0 ]" in deck.text and "alter @vs[pwl] = [ 0 0 1 0 ]" in deck.text
    assert "meas tran tmid when v(y)=0.5 fall=last" in deck.text
    assert "<<" not in deck.text


# --- Input edge on a waveform whose corners all differ ------------------------

CASE = Path(__file__).parent / "cases" / "liberty" / "small.lib"
CASE_VDD = 1.2


@pytest.fixture(scope="module")
def case_bench():
    header = read_header(load_library(CASE))
    return Bench(None, None, None, "case_inv", ("A",), "Y", Corner("case", "tt", CASE_VDD, 25.0),
                 header.normalized_driver_waveform, Thresholds.from_header(header), 1e-9, 1e-12)


def hand_level(time, times, levels):
    """Straight line between the two waveform points around a time."""
    for k in range(len(times) - 1):
        if times[k] <= time <= times[k + 1]:
            return levels[k] + (time - times[k]) / (times[k + 1] - times[k]) * (levels[k + 1] - levels[k])
    raise AssertionError(f"{time} lies outside the edge")


# Rows interpolated from small.lib: 0.16 ns lies 0.3 of the way from the
# 0.1 ns row to the 0.3 ns row, and 0.86 ns lies 0.8 of the way along the
# last interval, from 0.3 ns to 1.0 ns.
@pytest.mark.parametrize("slew, times", [
    (0.16, (0.003, 0.038, 0.108, 0.188)),
    (0.86, (0.018, 0.256, 0.684, 1.114)),
])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_case_edge_by_hand(case_bench, slew, times, edge):
    fractions = (0.0, 0.3, 0.7, 1.0)
    points = case_bench.edge_points(slew, edge)

    def volts(fraction):
        return CASE_VDD * (fraction if edge == "rise" else 1.0 - fraction)

    # table points lie on the edge
    by_time = {round(time * 1e9, 9): level for time, level in points}
    for time, fraction in zip(times, fractions):
        assert by_time[round(time, 9)] == pytest.approx(volts(fraction), abs=1e-12)

    # 21 evenly spaced points from the first table time to the ramp end
    ramp = times[-1]
    for k in range(EDGE_SEGMENTS + 1):
        time = times[0] + k * (ramp - times[0]) / EDGE_SEGMENTS
        assert by_time[round(time, 9)] == pytest.approx(volts(hand_level(time, times, fractions)), abs=1e-12)

    # nothing else before the ramp end, then the hold points
    on_edge = [point for point in points if point[0] <= ramp * 1e-9 * (1 + 1e-9)]
    assert len(on_edge) == len({round(time, 9) for time in times} | {
        round(times[0] + k * (ramp - times[0]) / EDGE_SEGMENTS, 9) for k in range(EDGE_SEGMENTS + 1)})
    held = points[len(on_edge):]
    assert [time for time, _ in held] == pytest.approx(
        [ramp * 1e-9 * (1 + HOLD_SPACING * k) for k in range(1, HOLD_POINTS + 1)])
    assert all(level == pytest.approx(volts(1.0)) for _, level in held)


def test_case_edge_spot_values(case_bench):
    # 0.16 ns: points on the interpolated row above, as fractions of each segment
    points = dict((round(time * 1e9, 9), level) for time, level in case_bench.edge_points(0.16, "rise"))
    assert points[round(0.003 + 2 * 0.00925, 9)] == pytest.approx(CASE_VDD * 0.0185 / 0.035 * 0.3)
    assert points[round(0.003 + 4 * 0.00925, 9)] == pytest.approx(CASE_VDD * (0.3 + 0.002 / 0.07 * 0.4))
    assert points[round(0.003 + 10 * 0.00925, 9)] == pytest.approx(CASE_VDD * (0.3 + 0.0575 / 0.07 * 0.4))
    assert points[0.188] == pytest.approx(CASE_VDD)


def test_case_edge_past_the_last_row_extrapolates(case_bench):
    # 1.2 ns continues the last interval, 9/7 of the way from the 0.3 ns row
    times = [time for time, _ in case_bench.waveform.points(1.2)]
    assert times == pytest.approx([0.01 + 9 / 7 * 0.01, 0.08 + 9 / 7 * 0.22, 0.22 + 9 / 7 * 0.58,
                                   0.37 + 9 / 7 * 0.93])
    assert case_bench.ramp(1.2) == pytest.approx((0.37 + 9 / 7 * 0.93) * 1e-9)


def test_deck_text_is_that_of_the_recorded_renderer():
    from cases.decks.digests import digests
    recorded = {}
    for line in (Path(__file__).parent / "cases" / "decks" / "mux2i_1.sha256").read_text().splitlines():
        if not line.startswith("#"):
            name, digest = line.split()
            recorded[name] = digest
    assert len(recorded) == 20
    assert digests() == recorded
