# ---------------------------------------------------------------------------
# test_thresholds.py  Trip points and units from the header
# ---------------------------------------------------------------------------
from dataclasses import replace

import pytest

from tavis.characterise.probe import output_levels
from tavis.characterise.thresholds import Thresholds, UnitError, load_unit, time_unit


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
