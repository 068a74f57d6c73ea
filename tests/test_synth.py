# ---------------------------------------------------------------------------
# test_synth.py  Yosys mapping onto small libraries
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from tavis.liberty.writer import write_file
from tavis.synth import MapError, map_design

DESIGN = Path(__file__).parent / "cases" / "synth" / "select4.v"
PREFIX = "sky130_fd_sc_hd__"


def subset(reference, tmp_path, cells):
    path = tmp_path / "subset.lib"
    write_file(reference.subset([PREFIX + cell for cell in cells]).group, path)
    return path


def test_companions_and_buffer_map(reference, tmp_path):
    library = subset(reference, tmp_path, ["inv_1", "nand2_1", "nor3_2", "mux2i_1", "buf_8"])
    counts = map_design(library, DESIGN, "select4", tmp_path / "stat.txt")
    assert counts[PREFIX + "inv_1"] > 0 and counts[PREFIX + "nand2_1"] > 0
    assert set(counts) <= {PREFIX + cell for cell in ["inv_1", "nand2_1", "nor3_2", "mux2i_1", "buf_8"]}


def test_library_without_buffer_fails(reference, tmp_path):
    # ABC's &nf mapper stops on a library with no buffer cell
    library = subset(reference, tmp_path, ["inv_1", "nand2_1", "nor3_2", "mux2i_1"])
    with pytest.raises(MapError, match="could not map"):
        map_design(library, DESIGN, "select4", tmp_path / "stat.txt")


def test_library_without_inverter_fails(reference, tmp_path):
    library = subset(reference, tmp_path, ["nand2_1", "nor3_2", "buf_8"])
    with pytest.raises(MapError):
        map_design(library, DESIGN, "select4", tmp_path / "stat.txt")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MapError, match="missing"):
        map_design(tmp_path / "none.lib", DESIGN, "select4", tmp_path / "stat.txt")
