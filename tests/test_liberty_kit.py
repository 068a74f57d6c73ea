# ---------------------------------------------------------------------------
# test_liberty_kit.py  Shipped tt_025C_1v80 corner against known values
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from tavis.kit import open_kit
from tavis.liberty import Library, load_library, parse_file, read_header, write_file

CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor3_2",
         "sky130_fd_sc_hd__mux2i_1"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# A missing kit file raises here, so every test below fails rather than skips
@pytest.fixture(scope="module")
def corner():
    return load_library(open_kit("sky130A", "sky130_fd_sc_hd").liberty("tt_025C_1v80"))


@pytest.fixture(scope="module")
def subset_file(corner, tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "subset.lib"
    write_file(corner.subset(CELLS).group, path)
    return path


def test_header(corner):
    header = read_header(corner)
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.time_unit == "1ns" and header.capacitive_load_unit == (1.0, "pf")
    assert header.nom_voltage == 1.8 and header.nom_temperature == 25.0
    assert header.slew_lower_threshold_pct_rise == 20.0 and header.slew_upper_threshold_pct_fall == 80.0
    assert header.voltage_map["VPWR"] == 1.8 and header.voltage_map["VGND"] == 0.0
    assert header.operating_conditions["tt_025C_1v80"].voltage == 1.8

    waveform = header.normalized_driver_waveform
    assert waveform.index_1[0] == 0.01
    row = list(waveform.index_1).index(1.5)
    np.testing.assert_array_equal(waveform.values[row], [0.0, 1.25, 2.5])
    assert waveform.points(1.5) == [(0.0, 0.0), (1.25, 0.5), (2.5, 1.0)]
    # the kit table is a straight ramp, time = v * slew / 0.6
    assert waveform.time(0.5, 0.5) == pytest.approx(0.5 * 0.5 / 0.6)


def test_known_cell_values(corner):
    nor3 = corner.cell("sky130_fd_sc_hd__nor3_2")
    assert nor3.pin("A").capacitance == 0.004384
    assert nor3.pin("Y").function == "(!A&!B&!C)"
    assert [pin.name for pin in nor3.inputs] == ["A", "B", "C"]

    mux = corner.cell("sky130_fd_sc_hd__mux2i_1")
    senses = [timing.timing_sense for timing in mux.pin("Y").timings if timing.related_pin == "S"]
    assert senses == ["negative_unate", "positive_unate"]

    inverter = corner.cell("sky130_fd_sc_hd__inv_1")
    timing, = inverter.pin("Y").timings
    assert timing.table("cell_fall").values.shape == (7, 7)
    assert timing.table("cell_fall").values[0, 0] == 0.0143656
    assert corner.cell("sky130_fd_sc_hd__nand2_1").pin("Y").function == "(!A) | (!B)"


def test_subset_round_trip(corner, subset_file):
    again = parse_file(subset_file)
    subset = corner.subset(CELLS)
    # equality compares the text of every number as well as its value
    assert again == subset.group
    assert "            capacitance : 0.0043840000;\n" in subset_file.read_text()
    # subset keeps source order
    assert list(Library(again).cells) == sorted(CELLS)


def _text(value):
    return value.value if isinstance(value, EscapedString) else value


def test_subset_agrees_with_liberty_parser(subset_file):
    ours = Library(parse_file(subset_file))
    theirs = parse_liberty(subset_file.read_text())

    assert [_text(cell.args[0]) for cell in theirs.get_groups("cell")] == list(ours.cells)
    assert sorted(ours.cells) == sorted(CELLS)
    for their_cell in theirs.get_groups("cell"):
        cell = ours.cell(_text(their_cell.args[0]))
        their_pins = their_cell.get_groups("pin")
        assert [_text(pin.args[0]) for pin in their_pins] == list(cell.pins)
        for their_pin in their_pins:
            pin = cell.pin(_text(their_pin.args[0]))
            assert _text(their_pin.get("function")) == pin.function
            their_timings = their_pin.get_groups("timing")
            assert len(their_timings) == len(pin.timings)
            for their_timing, timing in zip(their_timings, pin.timings):
                assert _text(their_timing.get("related_pin")) == timing.related_pin
                assert _text(their_timing.get("timing_sense")) == timing.timing_sense
                assert _text(their_timing.get("when")) == timing.when
                assert sorted(kind for kind in TABLES if their_timing.get_groups(kind)) == sorted(timing.tables)
                for kind, table in timing.tables.items():
                    their_table = their_timing.get_group(kind)
                    np.testing.assert_array_equal(their_table.get_array("values"), table.values)
                    np.testing.assert_array_equal(their_table.get_array("index_1").ravel(), table.index_1)
                    np.testing.assert_array_equal(their_table.get_array("index_2").ravel(), table.index_2)
