# ---------------------------------------------------------------------------
# test_decks.py  Input edge and deck text of the characteriser
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tavis.characterise.decks import EDGE_SEGMENTS, HOLD_POINTS, HOLD_SPACING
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
