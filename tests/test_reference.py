# ---------------------------------------------------------------------------
# test_reference.py  Kit median error by cell and table
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from command import one_line_error, tavis
from tavis.reference import ReferenceError, comparison_table, kit_medians, median, medians, read_entries

SMALL = Path(__file__).parent / "cases" / "reference" / "small.csv"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "reference.case.csv"
    path.write_text(text)
    return path


# Errors of small.csv from its rows: case__a cell_rise 10, 5 and 30 %, cell_fall
# 25 and 10 %, case__b rise_transition 50 % (own -1 ps against the kit's -2 ps).
def test_medians_by_hand():
    figures = medians(read_entries(SMALL))
    assert figures[("case__a", "cell_rise")] == (pytest.approx(0.10), 3)
    assert figures[("case__a", "cell_fall")] == (pytest.approx(0.175), 2)
    assert figures[("case__a", "*")] == (pytest.approx(0.10), 5)
    assert figures[("case__b", "rise_transition")] == (pytest.approx(0.50), 1)
    assert figures[("*", "cell_rise")] == (pytest.approx(0.10), 3)
    assert figures[("*", "*")] == (pytest.approx(0.175), 6)


def test_median_in_both_orders():
    assert median([0.3, 0.1, 0.2]) == median([0.2, 0.1, 0.3]) == 0.2
    assert median([0.4, 0.1]) == median([0.1, 0.4]) == pytest.approx(0.25)
    with pytest.raises(ReferenceError):
        median([])


def test_rows_in_reverse_give_the_same(tmp_path):
    lines = SMALL.read_text().splitlines()
    reverse = write(tmp_path, "\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert medians(read_entries(reverse)) == medians(read_entries(SMALL))


@pytest.mark.parametrize("text, words", [
    (None, ["is missing"]),
    ("", ["no column cell"]),
    (HEADER, ["holds no entry"]),
    ("cell,arc,table,own_ps\ncase__a,A-Y,cell_rise,1\n", ["no column kit_ps"]),
    (HEADER + "case__a,A-Y,combinational,cell_rise,0 0,1x0,100\n", ["csv:2", "own_ps '1x0' is not a number"]),
    (HEADER + "case__a,A-Y,combinational,cell_rise,0 0,110,inf\n", ["csv:2", "not finite"]),
    (HEADER + "case__a,A-Y,combinational,cell_rise,0 0,110,0\n", ["csv:2", "kit value 0 ps"]),
    (HEADER + "case__a,A-Y,combinational,cell_rise,0 0,110\n", ["csv:2", "does not fill"]),
    (HEADER + "case__a,A-Y,combinational,cell_rise,0 0,110,100,7\n", ["csv:2", "does not fill"]),
    (HEADER + "case__a,A-Y,combinational,rise_power,0 0,110,100\n", ["csv:2", "rise_power"]),
])
def test_missing_or_garbled_file_fails(tmp_path, text, words):
    path = tmp_path / "absent.csv" if text is None else write(tmp_path, text)
    with pytest.raises(ReferenceError) as caught:
        read_entries(path)
    for word in words:
        assert word in str(caught.value)


def test_sets_must_hold_the_same_entries(tmp_path):
    fewer = write(tmp_path, "".join(SMALL.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(ReferenceError, match="do not hold the same entries"):
        comparison_table({"one": read_entries(SMALL), "two": read_entries(fewer)})


def test_command_prints_one_column_a_set(tmp_path):
    result = tavis("kit-median", f"plain={SMALL}", f"extracted={SMALL}", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "| cell | table | plain (%) | extracted (%) | entries |"
    assert "| a | cell_fall | 17.50 | 17.50 | 2 |" in lines
    assert lines[-1] == "| all | all | 17.50 | 17.50 | 6 |"
    one_line_error(tavis("kit-median", str(SMALL), cwd=tmp_path), "tavis kit-median:", "is not NAME=PATH")
    one_line_error(tavis("kit-median", f"a={SMALL}", f"a={SMALL}", cwd=tmp_path), "set a is given twice")


# --- Figures of a signoff run ------------------------------------------------

def report(tmp_path, record):
    path = tmp_path / "report.json"
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def test_kit_medians_of_a_report(tmp_path):
    path = report(tmp_path, {"verdict": "OPEN", "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 5.58,
                                                            "arcs_failed": 0}})
    assert kit_medians(path) == ("OPEN", [("tt_025C_1v80", "extracted", 5.58)])
    result = tavis("kit-figures", path, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "signoff OPEN: kit median error at tt_025C_1v80 (extracted netlists) 5.58 %\n"


@pytest.mark.parametrize("record, words", [
    (None, "is missing"),
    ("{", "not JSON"),
    ({"figures": {}}, "no verdict"),
    ({"verdict": "PASS", "figures": {"arcs_failed": 0}}, "no kit median figure"),
    ({"verdict": "PASS", "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": None}}, "not a number"),
])
def test_report_without_a_kit_median_fails(tmp_path, record, words):
    path = tmp_path / "absent.json" if record is None else report(tmp_path, record)
    with pytest.raises(ReferenceError, match=words):
        kit_medians(path)
    one_line_error(tavis("kit-figures", path, cwd=tmp_path), "tavis kit-figures:", words)
