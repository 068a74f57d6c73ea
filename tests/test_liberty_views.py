# ---------------------------------------------------------------------------
# test_liberty_views.py  Library, cell, pin, timing and table views
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from tavis.kit import KitError, open_kit
from tavis.liberty import Group, LibertyError, NotFoundError, dumps, load_library, write_file

CASE = Path(__file__).parent / "cases" / "liberty" / "small.lib"


@pytest.fixture
def library():
    return load_library(CASE)


def test_cells_and_pins(library):
    assert library.name == "case_tt_025C_1v80"
    assert list(library.cells) == ["case_inv", "case_and2"]
    cell = library.cell("case_and2")
    assert cell.area == 6.256
    assert [pin.name for pin in cell.inputs] == ["A", "B"]
    assert [pin.name for pin in cell.outputs] == ["X"]
    assert cell.pin("X").function == "(A&B)"
    assert cell.pin("A").function is None

    pin = library.cell("case_inv").pin("A")
    assert (pin.direction, pin.capacitance) == ("input", 0.00215)
    assert (pin.rise_capacitance, pin.fall_capacitance) == (0.00222, 0.00208)
    assert library.cell("case_inv").pin("Y").max_capacitance == 0.15


def test_missing_names_fail_by_name(library):
    with pytest.raises(KeyError, match="no cell 'case_nor9'"):
        library.cell("case_nor9")
    with pytest.raises(NotFoundError, match="no pin 'Z'"):
        library.cell("case_inv").pin("Z")
    with pytest.raises(NotFoundError, match="'max_capacitance'"):
        library.cell("case_inv").pin("A").max_capacitance
    with pytest.raises(NotFoundError, match="case_nor9"):
        library.subset(["case_inv", "case_nor9"])


def test_timing_and_tables(library):
    timing, = library.cell("case_inv").pin("Y").timings
    assert (timing.related_pin, timing.timing_sense, timing.timing_type, timing.when) == (
        "A", "negative_unate", "combinational", None)
    assert list(timing.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    table = timing.table("cell_rise")
    assert table.template == "del_1_2_3"
    np.testing.assert_array_equal(table.index_1, [0.01, 1.5])
    np.testing.assert_array_equal(table.index_2, [0.0005, 0.01, 0.18])
    np.testing.assert_array_equal(table.values, [[0.02, 0.072, 1.038], [0.183, 0.431, 1.696]])

    gated, = library.cell("case_and2").pin("X").timings
    assert (gated.related_pin, gated.when, gated.timing_type) == ("B", "A", None)
    with pytest.raises(NotFoundError, match="cell_fall"):
        gated.table("cell_fall")


def test_table_replace(library, tmp_path):
    timing = library.cell("case_inv").pin("Y").timings[0]
    others = {kind: table.group.copy() for kind, table in timing.tables.items() if kind != "fall_transition"}
    index_2 = [0.001, 1 / 3]
    values = [[0.1 + 0.2, 2], [3e-7, 4], [5, 6.5]]
    timing.table("fall_transition").replace([0.02, 0.5, 1.0], index_2, values)

    # Written and read back
    path = write_file(library.group, tmp_path / "replaced.lib")
    again = load_library(path).cell("case_inv").pin("Y").timings[0]
    table = again.table("fall_transition")
    np.testing.assert_array_equal(table.index_1, [0.02, 0.5, 1.0])
    np.testing.assert_array_equal(table.index_2, index_2)
    np.testing.assert_array_equal(table.values, values)

    # Other tables of the same timing group
    kept = {kind: table.group for kind, table in again.tables.items() if kind != "fall_transition"}
    assert kept == others and sorted(kept) == ["cell_fall", "cell_rise", "rise_transition"]

    with pytest.raises(LibertyError, match=r"shape \(3, 2\)"):
        table.replace([0.02, 0.5, 1.0], [0.001, 0.1], [[1, 2, 3], [4, 5, 6]])
    with pytest.raises(LibertyError, match="non-finite"):
        table.replace([0.02, 0.5], [0.001], [[1], [np.nan]])


def test_subset(library, tmp_path):
    original = dumps(library.group)

    # Cells in source order, whatever the order asked
    for names in (["case_and2", "case_inv"], ["case_inv", "case_and2"]):
        assert list(library.subset(names).cells) == ["case_inv", "case_and2"]
    part = library.subset(["case_and2"])
    assert list(part.cells) == ["case_and2"]
    assert part.cell("case_and2").group == library.cell("case_and2").group

    # Header items
    header = [item for item in library.group.items if not (isinstance(item, Group) and item.kind == "cell")]
    assert part.group.items[:len(header)] == header and len(part.group.items) == len(header) + 1
    assert part.name == library.name and part.group.get("nom_voltage") == 1.8
    assert list(part.templates) == ["del_1_2_3", "driver_waveform_template"]

    # Unknown name
    with pytest.raises(NotFoundError, match="no cell 'case_nor9'"):
        library.subset(["case_and2", "case_nor9"])

    # Written and read back
    path = write_file(part.group, tmp_path / "part.lib")
    assert load_library(path).group == part.group

    assert dumps(library.group) == original and len(library.cells) == 2


def test_cell_rename(library, tmp_path):
    original = dumps(library.group)
    part = library.subset(["case_inv", "case_and2"])
    part.cell("case_and2").rename("case_and2_renamed")
    assert list(part.cells) == ["case_inv", "case_and2_renamed"]
    assert part.cell("case_and2_renamed").area == 6.256
    with pytest.raises(NotFoundError, match="no cell 'case_and2'"):
        part.cell("case_and2")

    text = write_file(part.group, tmp_path / "renamed.lib").read_text()
    assert 'cell ("case_and2_renamed") {' in text and '"case_and2"' not in text

    assert list(library.cells) == ["case_inv", "case_and2"]
    assert dumps(library.group) == original


def test_library_rename(library, tmp_path):
    part = library.subset(["case_inv"]).rename("case_part")
    assert part.name == "case_part"
    text = write_file(part.group, tmp_path / "part.lib").read_text()
    assert 'library ("case_part") {' in text
    assert library.name == "case_tt_025C_1v80"


def test_unknown_kit_and_corner_fail_by_name(monkeypatch):
    with pytest.raises(KitError, match="kit nokit"):
        open_kit("nokit", "sky130_fd_sc_hd")
    kit = open_kit("sky130A", "sky130_fd_sc_hd")
    with pytest.raises(KitError, match="corner tt_999C_1v80 .* not installed"):
        kit.liberty("tt_999C_1v80")
    with pytest.raises(KitError, match="not a corner name"):
        kit.liberty("typical")
    with pytest.raises(KitError, match="library nokit"):
        open_kit("sky130A", "nokit")

    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        open_kit("sky130A", "sky130_fd_sc_hd")
