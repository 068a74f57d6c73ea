# ---------------------------------------------------------------------------
# test_synth.py  Yosys mapping onto small libraries
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from tavis.liberty.writer import write_file
from tavis.synth import MapError, map_design, read_statistics

DESIGN = Path(__file__).parent / "cases" / "synth" / "select4.v"
PREFIX = "sky130_fd_sc_hd__"
CELLS  = ["inv_1", "nand2_1", "nor3_2", "mux2i_1", "buf_8"]


def subset(reference, folder, cells):
    path = folder / "subset.lib"
    write_file(reference.subset([PREFIX + cell for cell in cells]).group, path)
    return path


@pytest.fixture(scope="module")
def mapped(reference, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    library = subset(reference, folder, CELLS)
    report = folder / "stat.txt"
    return library, report, map_design(library, DESIGN, "select4", report)


def edited(report, folder, change):
    lines = report.read_text().splitlines()
    path = folder / "edited.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def line_of(lines, pattern):
    return next(index for index, line in enumerate(lines) if re.search(pattern, line))


# ---------------------------------------------------------------------------
# Yosys runs
# ---------------------------------------------------------------------------
def test_companions_and_buffer_map(mapped):
    library, report, counts = mapped
    assert counts[PREFIX + "inv_1"] > 0 and counts[PREFIX + "nand2_1"] > 0
    assert set(counts) <= {PREFIX + cell for cell in CELLS}
    assert read_statistics(report, library) == counts


def test_library_without_buffer_fails(reference, tmp_path):
    # ABC's &nf mapper stops on a library with no buffer cell
    library = subset(reference, tmp_path, ["inv_1", "nand2_1", "nor3_2", "mux2i_1"])
    with pytest.raises(MapError, match="could not map .*: ERROR: ABC failed"):
        map_design(library, DESIGN, "select4", tmp_path / "stat.txt")


def test_library_without_inverter_fails(reference, tmp_path):
    library = subset(reference, tmp_path, ["nand2_1", "nor3_2", "buf_8"])
    with pytest.raises(MapError):
        map_design(library, DESIGN, "select4", tmp_path / "stat.txt")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MapError, match="missing"):
        map_design(tmp_path / "none.lib", DESIGN, "select4", tmp_path / "stat.txt")


def test_timeout_fails(mapped, tmp_path):
    library, _, _ = mapped
    with pytest.raises(MapError, match=r"did not finish within 0\.01 s"):
        map_design(library, DESIGN, "select4", tmp_path / "stat.txt", timeout=0.01)
    assert not (tmp_path / "stat.txt").exists()


def test_missing_yosys_fails(mapped, tmp_path, monkeypatch):
    library, _, _ = mapped
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MapError, match="cannot run yosys"):
        map_design(library, DESIGN, "select4", tmp_path / "stat.txt")


def test_flattened_hierarchy_maps(mapped, tmp_path):
    library, _, _ = mapped
    design = DESIGN.with_name("pair.v")
    assert map_design(library, design, "pair", tmp_path / "stat.txt") == {PREFIX + "nand2_1": 2}


# ---------------------------------------------------------------------------
# Report reader
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("place", ["end", "title", "cells"])
def test_unknown_line_fails(mapped, tmp_path, place):
    library, report, _ = mapped
    lines = report.read_text().splitlines()
    index = {"end": len(lines),
             "title": line_of(lines, r"Printing statistics") + 1,
             "cells": line_of(lines, r" cells$") + 1}[place]
    made_up = "   Estimated number of transistors: 184"
    path = edited(report, tmp_path, lambda lines: lines[:index] + [made_up] + lines[index:])
    with pytest.raises(MapError, match=rf"{re.escape(str(path))}, line {index + 1}: cannot read '{made_up.strip()}'"):
        read_statistics(path, library)


def test_unknown_area_line_fails(mapped, tmp_path):
    library, report, _ = mapped
    path = edited(report, tmp_path, lambda lines: lines + ["   Area for cell type $scopeinfo is unknown!"])
    with pytest.raises(MapError, match=r"cannot read 'Area for cell type \$scopeinfo is unknown!'"):
        read_statistics(path, library)


@pytest.mark.parametrize("step", [1, -1])
def test_count_off_total_fails(mapped, tmp_path, step):
    library, report, counts = mapped
    total = sum(counts.values())

    def change(lines):
        index = line_of(lines, r" cells$")
        lines[index] = lines[index].replace(f" {total} ", f" {total + step} ", 1)
        return lines

    path = edited(report, tmp_path, change)
    with pytest.raises(MapError, match=rf"total of {total + step} cells, but the cell lines add up to {total}"):
        read_statistics(path, library)


def test_missing_cell_line_fails(mapped, tmp_path):
    library, report, _ = mapped
    path = edited(report, tmp_path, lambda lines: [line for line in lines if "inv_1" not in line])
    with pytest.raises(MapError, match="but the cell lines add up to"):
        read_statistics(path, library)


def test_unmapped_cell_fails_by_name(mapped, tmp_path):
    library, report, _ = mapped
    def change(lines):
        index = line_of(lines, r" cells$") + 1
        return lines[:index] + ["        1        -   $_AND_"] + lines[index:]

    path = edited(report, tmp_path, change)
    with pytest.raises(MapError, match=r"line \d+: \$_AND_ is left unmapped"):
        read_statistics(path, library)


def test_foreign_cell_fails(mapped, tmp_path):
    library, report, _ = mapped
    path = edited(report, tmp_path, lambda lines: [line.replace("nand2_1", "nand2_4") for line in lines])
    with pytest.raises(MapError, match=f"{PREFIX}nand2_4 is not a cell of"):
        read_statistics(path, library)


def test_cell_before_total_fails(mapped, tmp_path):
    library, report, _ = mapped

    def change(lines):
        index = line_of(lines, r" cells$")
        return lines[:index] + [lines[index + 1], lines[index]] + lines[index + 2:]

    path = edited(report, tmp_path, change)
    with pytest.raises(MapError, match="cannot read"):
        read_statistics(path, library)


@pytest.mark.parametrize("pattern, message", [(r" cells$", "cannot read"),
                                              (r"Printing statistics", "0 title lines"),
                                              (r"^=== ", "0 module lines"),
                                              (r"Chip area", "0 chip area lines")])
def test_missing_section_fails(mapped, tmp_path, pattern, message):
    library, report, _ = mapped
    path = edited(report, tmp_path, lambda lines: [line for line in lines if not re.search(pattern, line)])
    with pytest.raises(MapError, match=message):
        read_statistics(path, library)


def test_second_module_fails(mapped, tmp_path):
    library, report, _ = mapped
    path = edited(report, tmp_path, lambda lines: lines + ["=== other ==="])
    with pytest.raises(MapError, match="2 module lines"):
        read_statistics(path, library)


def test_design_without_cells_fails(mapped, tmp_path):
    library, _, _ = mapped
    design = DESIGN.with_name("through.v")
    with pytest.raises(MapError, match="no cell of .* was used"):
        map_design(library, design, "through", tmp_path / "stat.txt")


def test_empty_or_missing_report_fails(mapped, tmp_path):
    library, _, _ = mapped
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MapError, match="0 title lines"):
        read_statistics(path, library)
    with pytest.raises(MapError, match="wrote no statistics"):
        read_statistics(tmp_path / "none.txt", library)
