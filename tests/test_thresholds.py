# ---------------------------------------------------------------------------
# test_thresholds.py  Trip points and units from the header
# ---------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tavis.characterise.engine import Job, arc_cases, assemble, characterise
from tavis.characterise.plan import bench_for
from tavis.characterise.probe import Edge, output_levels
from tavis.characterise.thresholds import Thresholds, UnitError, load_unit, time_unit
from tavis.config import Corner
from tavis.liberty.header import read_header
from tavis.liberty.views import load_library
from tavis.spice.netlist import Netlists
from tavis.spice.runner import Runner


def test_kit_header(header):
    thresholds = Thresholds.from_header(header)
    assert (thresholds.input_rise, thresholds.output_fall) == (0.5, 0.5)
    assert (thresholds.slew_lower_rise, thresholds.slew_upper_fall, thresholds.derate) == (0.2, 0.8, 1.0)


def test_levels_follow_the_edge(header):
    thresholds = replace(Thresholds.from_header(header), slew_lower_rise=0.1, slew_upper_rise=0.9,
                         slew_lower_fall=0.3, slew_upper_fall=0.7)
    rise, fall = output_levels(thresholds, "rise"), output_levels(thresholds, "fall")
    assert (rise.near, rise.far) == (0.1, 0.9)
    assert (fall.near, fall.far) == (0.7, 0.3)
    with pytest.raises(ValueError):
        output_levels(thresholds, "up")


@pytest.mark.parametrize("name, value", [
    ("input_threshold_pct_rise", 0.0), ("output_threshold_pct_fall", 100.0),
    ("slew_lower_threshold_pct_rise", -1e-9), ("slew_upper_threshold_pct_fall", 100.000001),
])
def test_percent_just_outside_fails(header, name, value):
    with pytest.raises(UnitError, match=name):
        Thresholds.from_header(replace(header, **{name: value}))


def test_slew_thresholds_out_of_order_fail(header):
    with pytest.raises(UnitError, match="rise edge"):
        Thresholds.from_header(replace(header, slew_lower_threshold_pct_rise=80.0,
                                       slew_upper_threshold_pct_rise=80.0))


def test_derate_must_be_positive(header):
    with pytest.raises(UnitError, match="slew_derate"):
        Thresholds.from_header(replace(header, slew_derate_from_library=0.0))


def test_units():
    assert time_unit("1ns") == 1e-9 and time_unit("1ps") == 1e-12 and time_unit("10ps") == pytest.approx(1e-11)
    assert load_unit((1.0, "pf")) == 1e-12 and load_unit((1.0, "ff")) == 1e-15
    for text in ("1", "ns", "1 furlong", ""):
        with pytest.raises(UnitError):
            time_unit(text)
    with pytest.raises(UnitError):
        load_unit((1.0, "nH"))


# --- Made-up header and a hand calculation ---------------------------------

CASES = Path(__file__).parent / "cases"
CASE_VDD = 1.2
RESISTANCE = 10e3


@pytest.fixture(scope="module")
def case_library():
    return load_library(CASES / "liberty" / "thresholds.lib")


@pytest.fixture(scope="module")
def case_bench(case_library):
    # a series resistor stands in for a cell, so its output is a known RC response
    netlist = CASES / "spice" / "rc_cell.spice"
    kit = SimpleNamespace(netlist=netlist, models=CASES / "spice" / "no_devices.lib", short=lambda cell: cell)
    corner = Corner("case_025C_1v20", "tt", CASE_VDD, 25.0)
    netlists = Netlists("plain", netlist, CASES / "spice")
    return bench_for(kit, netlists, case_library.cell("case_rc"), read_header(case_library), corner)


def rc_response(time, ramp, tau):
    """Output of an RC driven by a straight ramp from 0 to 1 over the ramp time."""
    if time <= ramp:
        return (time - tau * (1 - math.exp(-time / tau))) / ramp
    return 1 - tau / ramp * math.exp(-time / tau) * (math.exp(ramp / tau) - 1)


def rc_crossing(fraction, ramp, tau):
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if rc_response(middle, ramp, tau) < fraction else (low, middle)
    return (low + high) / 2


def test_case_trip_points(case_bench):
    bench, _ = case_bench
    thresholds = bench.thresholds
    assert (thresholds.input_rise, thresholds.input_fall) == (0.4, 0.6)
    assert (thresholds.output_rise, thresholds.output_fall) == (0.45, 0.55)
    assert (thresholds.slew_lower_rise, thresholds.slew_upper_rise) == (0.1, 0.9)
    assert thresholds.derate == 0.5
    rise, fall = output_levels(thresholds, "rise"), output_levels(thresholds, "fall")
    assert (rise.mid, rise.near, rise.far) == (0.45, 0.1, 0.9)
    assert (fall.mid, fall.near, fall.far) == (0.55, 0.9, 0.1)


def test_case_input_threshold_times(case_bench):
    bench, _ = case_bench
    # 0.4 ns slew: a 0.25 ns ramp. The rising input passes 40 % after 0.1 ns,
    # and the falling input passes 60 % of the supply after 40 % of its fall,
    # also 0.1 ns.
    assert bench.ramp(0.4) == pytest.approx(0.25e-9)
    assert bench.input_threshold_time(0.4, "rise") == pytest.approx(0.1e-9)
    assert bench.input_threshold_time(0.4, "fall") == pytest.approx(0.1e-9)


def test_case_table_slew_is_divided_by_the_derate(case_bench):
    bench, plans = case_bench
    job = Job(bench, plans)
    plan = plans[0]
    points = [(i, j) for i in range(len(plan.slews)) for j in range(len(plan.loads))]
    for output_edge in ("rise", "fall"):
        job.swept[(0, output_edge)] = arc_cases(0, plan, output_edge)
        for case in job.swept[(0, output_edge)]:
            for i, j in points:
                start = bench.input_threshold_time(plan.slews[i], case.input_edge)
                # 30 ps delay and 80 ps measured slew at every point
                job.edges[(case, (i, j))] = Edge(start + 30e-12, start + 10e-12, start + 90e-12)
    assemble(job)
    for kind in ("cell_rise", "cell_fall"):
        assert job.tables[(0, kind)] == pytest.approx(np.full((2, 2), 0.030))
    for kind in ("rise_transition", "fall_transition"):
        assert job.tables[(0, kind)] == pytest.approx(np.full((2, 2), 0.160))


@pytest.mark.ngspice
def test_case_rc_cell_characterised_by_hand(case_bench, tmp_path):
    bench, plans = case_bench
    job = Job(bench, plans)
    characterise([job], Runner(tmp_path, 1))
    plan = plans[0]

    for i, slew in enumerate(plan.slews):
        ramp = 0.625 * slew * 1e-9
        for j, load in enumerate(plan.loads):
            tau = RESISTANCE * load * 1e-12
            # both edges cross their output threshold at 45 % of the response
            # and their input threshold at 40 % of the ramp
            delay = (rc_crossing(0.45, ramp, tau) - 0.4 * ramp) / 1e-9
            slew_table = (rc_crossing(0.9, ramp, tau) - rc_crossing(0.1, ramp, tau)) / 0.5 / 1e-9
            for kind in ("cell_rise", "cell_fall"):
                assert job.tables[(0, kind)][i, j] == pytest.approx(delay, rel=0.002), (kind, slew, load)
            for kind in ("rise_transition", "fall_transition"):
                assert job.tables[(0, kind)][i, j] == pytest.approx(slew_table, rel=0.002), (kind, slew, load)

    # the input moves only the load's charge, so the pin shows the smallest load
    for edge in ("rise", "fall"):
        assert job.capacitance["A"][edge] == pytest.approx(plan.loads[0], rel=0.002)
