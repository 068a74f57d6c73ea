# ---------------------------------------------------------------------------
# test_subset.py  Shipped-corner subset in OpenSTA and Yosys
# ---------------------------------------------------------------------------
import pytest

from command import ROOT, one_line_error, tavis
from tavis import sta
from tavis.cli import main
from tavis.kit import COMPANIONS, FIRST_RELEASE


def test_subset_reads_without_warning_and_maps(tmp_path):
    result = tavis("subset", "tt_025C_1v80", "--output", tmp_path, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    read, mapped = result.stdout.splitlines()
    assert read.endswith("tt_025C_1v80.lib: OpenSTA read 8 cells with no warning")
    assert "select4 mapped to" in mapped

    text = (tmp_path / "tt_025C_1v80.lib").read_text()
    assert text.startswith("/* Subset of the shipped tt_025C_1v80 corner, a test output")
    assert text.count("\n    cell (") == len(FIRST_RELEASE + COMPANIONS)


# ABC in Yosys 0.69 ends with a signal, not a message, for each of these
@pytest.mark.parametrize("dropped", ["inv_1", "nand2_1"])
def test_subset_without_a_companion_does_not_map(tmp_path, dropped):
    cells = [cell for cell in FIRST_RELEASE + COMPANIONS if cell != dropped]
    one_line_error(tavis("subset", "tt_025C_1v80", "--cells", *cells, "--output", tmp_path, cwd=ROOT),
                   "yosys could not map", "ABC failed")


def test_unknown_cell_corner_and_kit_fail_by_name(tmp_path):
    one_line_error(tavis("subset", "tt_025C_1v80", "--cells", "inv_1", "nocell_1", "--output", tmp_path,
                         cwd=ROOT),
                   "no cell 'sky130_fd_sc_hd__nocell_1'")
    one_line_error(tavis("subset", "tt_999C_1v80", "--output", tmp_path, cwd=ROOT), "corner tt_999C_1v80")
    one_line_error(tavis("subset", "tt_025C_1v80", "--kit", "nokit", "--output", tmp_path, cwd=ROOT), "kit nokit")
    assert not list(tmp_path.iterdir())


def test_cells_read_by_opensta_must_be_the_subset(tmp_path, monkeypatch, capsys):
    def short_by_one(liberty, timeout=None):
        return [f"sky130_fd_sc_hd__{cell}" for cell in FIRST_RELEASE + COMPANIONS][1:]

    monkeypatch.setattr(sta, "read_liberty", short_by_one)
    assert main(["subset", "tt_025C_1v80", "--output", str(tmp_path)]) == 1
    assert "OpenSTA read cells" in capsys.readouterr().err
