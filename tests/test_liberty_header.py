# ---------------------------------------------------------------------------
# test_liberty_header.py  Header record and driver waveform lookup
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from tavis.liberty import HeaderError, Library, RangeError, load_library, parse_text, read_header

CASE = Path(__file__).parent / "cases" / "liberty" / "small.lib"


@pytest.fixture(scope="module")
def header():
    return read_header(load_library(CASE))


def test_header_items(header):
    assert header.library == "case_tt_025C_1v80"
    assert (header.time_unit, header.voltage_unit, header.current_unit) == ("1ns", "1V", "1mA")
    assert (header.leakage_power_unit, header.pulling_resistance_unit) == ("1nW", "1kohm")
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.input_threshold_pct_rise == header.output_threshold_pct_fall == 50.0
    assert header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.default_operating_conditions == "tt_025C_1v80"
    conditions = header.operating_conditions["tt_025C_1v80"]
    assert (conditions.process, conditions.voltage, conditions.temperature) == (1.0, 1.8, 25.0)
    assert conditions.tree_type == "balanced_tree"
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1.0, 1.8, 25.0)
    assert list(header.voltage_map.items()) == [("VPWR", 1.8), ("VGND", 0.0)]
    template = header.lu_table_templates["del_1_2_3"]
    assert template.variables == ("input_net_transition", "total_output_net_capacitance")
    np.testing.assert_array_equal(template.indices[1], [1, 2, 3])
    waveform = header.normalized_driver_waveform
    assert (waveform.template, waveform.name) == ("driver_waveform_template", "case_wave")


def _without(pattern):
    text = CASE.read_text()
    lines = [line for line in text.splitlines(keepends=True) if pattern not in line]
    assert len(lines) < len(text.splitlines())
    return parse_text("".join(lines), "cut.lib")


@pytest.mark.parametrize("item", ["slew_derate_from_library", "nom_voltage", "voltage_map",
                                  "capacitive_load_unit", "driver_waveform_name", "time_unit",
                                  "slew_upper_threshold_pct_rise"])
def test_missing_item_is_named(item):
    with pytest.raises(HeaderError, match=f"'{item}'"):
        read_header(_without(item))


def test_default_conditions_must_exist():
    text = CASE.read_text().replace('default_operating_conditions : "tt_025C_1v80"',
                                    'default_operating_conditions : "tt_100C_1v80"')
    with pytest.raises(HeaderError, match="tt_100C_1v80"):
        read_header(parse_text(text))


def test_number_item_given_as_text_fails():
    text = CASE.read_text().replace("nom_voltage : 1.8000000000", 'nom_voltage : "1.8V"')
    with pytest.raises(HeaderError, match="'nom_voltage'.*not a number"):
        read_header(parse_text(text))


# --- Driver waveform ---------------------------------------------------------
# Case table, time in ns:
#   slew \ v   0.0    0.3    0.7    1.0
#   0.1        0.00   0.02   0.06   0.11
#   0.3        0.01   0.08   0.22   0.37
#   1.0        0.02   0.30   0.80   1.30

def test_waveform_off_grid_in_the_last_interval(header):
    waveform = header.normalized_driver_waveform
    # slew 0.65 is halfway from 0.3 to 1.0, v 0.5 halfway from 0.3 to 0.7
    assert waveform.time(0.65, 0.5) == pytest.approx((0.08 + 0.30 + 0.22 + 0.80) / 4)
    # last voltage interval as well
    assert waveform.time(0.65, 0.85) == pytest.approx(((0.22 + 0.80) / 2 + (0.37 + 1.30) / 2) / 2)


def test_waveform_off_grid_in_the_first_interval(header):
    waveform = header.normalized_driver_waveform
    # slew 0.15 is a quarter of the way from 0.1 to 0.3, v 0.1 a third of the way to 0.3
    row = [0.0025, 0.035, 0.1, 0.175]
    assert waveform.time(0.15, 0.1) == pytest.approx(row[0] + (row[1] - row[0]) / 3)
    np.testing.assert_allclose(waveform.points(0.15), list(zip(row, [0.0, 0.3, 0.7, 1.0])))


def test_waveform_on_the_grid(header):
    waveform = header.normalized_driver_waveform
    assert waveform.points(1.0) == [(0.02, 0.0), (0.3, 0.3), (0.8, 0.7), (1.3, 1.0)]
    assert waveform.points(0.1)[3] == (0.11, 1.0)
    assert waveform.time(0.3, 0.7) == 0.22


def test_waveform_extrapolated_past_the_last_row(header):
    waveform = header.normalized_driver_waveform
    # slew 1.35 lies half of the last interval (0.3 to 1.0) past 1.0
    row = [0.02 + 0.5 * 0.01, 0.30 + 0.5 * 0.22, 0.80 + 0.5 * 0.58, 1.30 + 0.5 * 0.93]
    np.testing.assert_allclose([time for time, _ in waveform.points(1.35)], row)
    assert waveform.time(1.0 + 1e-9, 1.0) == pytest.approx(1.30, abs=1e-8)


@pytest.fixture(scope="module")
def kit_header(reference):
    return read_header(reference)


def test_kit_ramp_extrapolates_to_a_straight_ramp(kit_header):
    waveform = kit_header.normalized_driver_waveform
    assert waveform.time(5.0, 1.0) == pytest.approx(5.0 / 0.6)
    assert waveform.time(5.0, 0.5) == pytest.approx(5.0 / 1.2)


@pytest.mark.parametrize("slew", [0.0, -0.1, float("nan")])
def test_waveform_slew_not_positive_raises(header, slew):
    with pytest.raises(RangeError, match="slew"):
        header.normalized_driver_waveform.points(slew)


def test_waveform_extrapolated_below_time_zero_raises(header):
    # below 0.1 the first column falls under zero
    assert header.normalized_driver_waveform.points(0.1)[0][0] == 0.0
    with pytest.raises(RangeError, match="does not rise from time zero"):
        header.normalized_driver_waveform.points(0.05)


@pytest.mark.parametrize("voltage", [-1e-9, 1.0 + 1e-9])
def test_waveform_voltage_outside_the_table_raises(header, voltage):
    with pytest.raises(RangeError, match="normalized voltage"):
        header.normalized_driver_waveform.time(0.5, voltage)


def test_waveform_with_a_falling_index_fails():
    text = CASE.read_text().replace('index_1("0.1000000000, 0.3000000000, 1.0000000000")',
                                    'index_1("0.1000000000, 1.0000000000, 0.3000000000")')
    with pytest.raises(HeaderError, match="index_1 must rise"):
        read_header(parse_text(text))


# Two equal points would put a zero-width interval in the lookup
@pytest.mark.parametrize("name, index, repeated", [
    ("index_1", "0.1000000000, 0.3000000000, 1.0000000000", "0.1000000000, 0.3000000000, 0.3000000000"),
    ("index_2", "0.0000000000, 0.3000000000, 0.7000000000, 1.0000000000",
     "0.0000000000, 0.3000000000, 0.3000000000, 1.0000000000"),
])
def test_waveform_with_a_repeated_index_point_fails(name, index, repeated):
    text = CASE.read_text()
    assert text.count(f'{name}("{index}")') == 1
    with pytest.raises(HeaderError, match=f"{name} must rise"):
        read_header(parse_text(text.replace(f'{name}("{index}")', f'{name}("{repeated}")')))


def test_waveform_with_a_garbled_value_fails():
    # The parser refuses a garbled row, so the row is garbled in the tree
    library = Library(parse_text(CASE.read_text(), "cut.lib"))
    waveform = library.group.find("normalized_driver_waveform", "driver_waveform_template")
    rows = list(waveform.get("values"))
    rows[1] = rows[1].replace("0.0800000000", "0.08o0000000")
    waveform.set("values", rows, complex=True)
    with pytest.raises(HeaderError, match=r"cut\.lib:\d+: bad number '0\.08o0000000'"):
        read_header(library)
