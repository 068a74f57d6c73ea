# ---------------------------------------------------------------------------
# test_write.py  Corner header, tables and capacitances as written
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from tavis.config import Corner
from tavis.liberty import Group, dumps, load_library, parse_file
from tavis.liberty.views import TABLE_KINDS
from tavis.write import ArcTables, CellTables, WriteError, fill_cell, library_name, set_corner, strip_power, write_corner

CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = Corner("tt_060C_1v05", "tt", 1.05, 60.0)


@pytest.fixture
def library():
    return load_library(CASES / "small.lib")


def job_for(cell, capacitance):
    """Tables of the cell's own grid as fill_cell takes them, a different level for each table."""
    output = cell.outputs[0]
    arcs = []
    for index, timing in enumerate(output.timings):
        table = timing.table("cell_rise")
        filled = {kind: np.full((table.index_1.size, table.index_2.size), 0.1 * (number + 1)) + index
                  for number, kind in enumerate(TABLE_KINDS)}
        arcs.append(ArcTables(timing.related_pin, timing.timing_sense, np.array(table.index_1),
                              np.array(table.index_2), filled))
    return CellTables(cell.name, output.name, arcs, capacitance)


# --- Header ------------------------------------------------------------------

def test_corner_settings_in_the_header(library):
    set_corner(library, library_name("case", CORNER), CORNER)
    group = library.group
    assert library.name == "case__tt_060C_1v05__tavis"

    conditions = group.groups("operating_conditions")
    assert len(conditions) == 1 and conditions[0].name == "tt_060C_1v05"
    assert (conditions[0].get("voltage"), conditions[0].get("temperature")) == (1.05, 60.0)
    assert conditions[0].get("process") == 1.0 and conditions[0].get("tree_type") == "balanced_tree"
    assert group.get("default_operating_conditions") == "tt_060C_1v05"
    assert (group.get("nom_voltage"), group.get("nom_temperature")) == (1.05, 60.0)
    assert group.get("nom_process") == 1.0

    rails = {str(item.value[0]): float(item.value[1]) for item in group.items
             if type(item) is not Group and item.name == "voltage_map"}
    assert rails == {"VPWR": 1.05, "VGND": 0.0}


def test_two_operating_conditions_fail(library):
    library.group.items.append(library.group.groups("operating_conditions")[0].copy())
    with pytest.raises(WriteError, match="2 operating_conditions"):
        set_corner(library, "x", CORNER)


# --- Capacitance -------------------------------------------------------------

def test_rise_and_fall_capacitance_from_their_own_values(library):
    cell = library.cell("case_inv")
    fill_cell(cell, job_for(cell, {"A": {"rise": 0.0031, "fall": 0.0027}}))
    pin = cell.pin("A")
    assert (pin.rise_capacitance, pin.fall_capacitance) == (0.0031, 0.0027)
    assert pin.capacitance == pytest.approx(0.0029, rel=1e-12)

    # the other order, so a swap of the two shows
    fill_cell(cell, job_for(cell, {"A": {"rise": 0.0027, "fall": 0.0031}}))
    assert (pin.rise_capacitance, pin.fall_capacitance) == (0.0027, 0.0031)


def test_capacitance_keeps_seven_digits(library):
    cell = library.cell("case_inv")
    fill_cell(cell, job_for(cell, {"A": {"rise": 0.00312345678, "fall": 0.00212345678}}))
    assert (cell.pin("A").rise_capacitance, cell.pin("A").fall_capacitance) == (0.003123457, 0.002123457)
    assert cell.pin("A").capacitance == 0.002623457


def test_input_without_capacitance_fails(library):
    cell = library.cell("case_inv")
    with pytest.raises(WriteError, match="input A has no measured capacitance"):
        fill_cell(cell, job_for(cell, {}))


# --- Tables ------------------------------------------------------------------

def test_tables_land_in_their_own_groups(library):
    cell = library.cell("case_inv")
    fill_cell(cell, job_for(cell, {"A": {"rise": 0.002, "fall": 0.002}}))
    timing = cell.pin("Y").timings[0]
    for number, kind in enumerate(TABLE_KINDS):
        assert np.all(timing.table(kind).values == pytest.approx(0.1 * (number + 1)))


def test_timing_count_mismatch_fails(library):
    cell = library.cell("case_inv")
    job = job_for(cell, {"A": {"rise": 0.002, "fall": 0.002}})
    job.arcs = job.arcs * 2
    with pytest.raises(WriteError, match="1 timing groups, 2 arcs"):
        fill_cell(cell, job)


@pytest.mark.parametrize("field, value", [("related_pin", "B"), ("timing_sense", "positive_unate")])
def test_timing_group_of_another_arc_fails(library, field, value):
    cell = library.cell("case_inv")
    job = job_for(cell, {"A": {"rise": 0.002, "fall": 0.002}})
    setattr(job.arcs[0], field, value)
    with pytest.raises(WriteError, match="timing group 0 is A negative_unate"):
        fill_cell(cell, job)


# --- Power stripping ---------------------------------------------------------

def without_power(group):
    """The group as it must be after stripping, built independently of the writer."""
    items = []
    for item in group.items:
        if type(item) is Group:
            if item.kind in ("internal_power", "leakage_power"):
                continue
            items.append(without_power(item))
        elif item.name != "cell_leakage_power":
            items.append(item.copy())
    return Group(group.kind, group.args, items, group.line, group.source)


def test_power_groups_removed_and_every_other_attribute_kept():
    cell = parse_file(CASES / "power.lib").find("cell", "case_nand2")
    expected = without_power(cell)
    strip_power(cell)
    assert cell == expected
    text = dumps(cell)
    assert "power" not in text.replace("primary_power", "")
    for kept in ("rise_capacitance : 0.0025100000", "fall_capacitance : 0.0022700000",
                 "capacitance : 0.0023900000", "max_transition", "related_ground_pin", "pg_pin",
                 "cell_footprint", "max_capacitance", "timing ()"):
        assert kept in text


def test_stripped_pin_keeps_its_attribute_order():
    cell = parse_file(CASES / "power.lib").find("cell", "case_nand2")
    strip_power(cell)
    names = [item.name for item in cell.find("pin", "A").items]
    assert names == ["capacitance", "direction", "fall_capacitance", "max_transition", "related_ground_pin",
                     "rise_capacitance"]


# --- Whole corner ------------------------------------------------------------

def test_written_corner_reads_back(library, tmp_path):
    cell = library.cell("case_inv")
    job = job_for(cell, {"A": {"rise": 0.0031, "fall": 0.0027}})
    path = tmp_path / "corner.lib"
    write_corner(library, "case", CORNER, [job], path, "case corner")
    again = load_library(path)
    assert list(again.cells) == ["case_inv"]
    assert again.name == "case__tt_060C_1v05__tavis"
    assert again.cell("case_inv").pin("A").rise_capacitance == 0.0031
    # the reference file's own leading comment first, then the writer's
    text = path.read_text()
    assert text.startswith("/* Small Liberty case with its own numbers, laid out like the kit files */\n"
                           "/* case corner */\nlibrary (")


# --- Templates ---------------------------------------------------------------

def test_refined_table_gets_a_template_of_its_own_sizes(tmp_path):
    library = load_library(CASES / "small.lib")
    cell = library.cell("case_inv")
    job = job_for(cell, {"A": {"rise": 0.002, "fall": 0.002}})
    job.arcs[0].slews = np.array([0.01, 0.8, 1.5])
    for kind in TABLE_KINDS:
        job.arcs[0].tables[kind] = np.vstack((job.arcs[0].tables[kind][:1], job.arcs[0].tables[kind]))
    written = write_corner(library, "case", CORNER, [job], tmp_path / "out.lib", "case")

    again = load_library(tmp_path / "out.lib")
    templates = again.templates
    table = again.cell("case_inv").pin("Y").timings[0].table("cell_rise")
    assert table.group.args[0] == "del_1_2_3__3x3"
    own = templates["del_1_2_3__3x3"]
    assert [list(index) for index in own.indices] == [[0.01, 0.8, 1.5], [0.0005, 0.01, 0.18]]
    assert own.variables == templates["del_1_2_3"].variables
    # the copy follows its original
    names = [item.name for item in again.group.groups("lu_table_template")]
    assert names.index("del_1_2_3__3x3") == names.index("del_1_2_3") + 1
    assert written.name == again.name
