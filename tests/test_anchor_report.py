# ---------------------------------------------------------------------------
# test_anchor_report.py  Middle table point of every arc at every anchor
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from tavis.anchors import AnchorError, middle, middle_table, read_middles, sweep_table

CASES = Path(__file__).parent / "cases" / "anchors"
RECORDS = [CASES / "tt_n40C_1v00.json", CASES / "tt_025C_1v80.json"]


def test_middle_of_odd_and_even_tables():
    assert middle([[1, 2, 3], [4, 5, 6], [7, 8, 9]], Path("x"), "t") == 5
    assert middle([[1, 2], [3, 4]], Path("x"), "t") == 1
    assert middle([[1, 2, 3, 4]], Path("x"), "t") == 2


def test_every_arc_and_table_at_every_corner():
    corners, found, swept = read_middles(RECORDS)
    assert corners == ["tt_n40C_1v00", "tt_025C_1v80"]
    assert swept == {("case__mux", "S negative", "rise"): {"tt_n40C_1v00": 2}}
    assert sweep_table(corners, swept, lambda cell: cell.removeprefix("case__"))[2] == (
        "| mux | S negative | rise | 2 | 1 of 2: tt_n40C_1v00 |")
    # cell_fall of the second S group at -40 C: 3.0 + 0.011 + 0.1 ns
    assert found[("case__mux", "S positive", "cell_fall")]["tt_n40C_1v00"] == pytest.approx(3111.0)
    assert found[("case__mux", "S positive [2]", "rise_transition")]["tt_025C_1v80"] == pytest.approx(2261.0)
    lines = middle_table(corners, found, lambda cell: cell.removeprefix("case__"))
    assert lines[0] == "| cell | arc | table | tt_n40C_1v00 | tt_025C_1v80 |"
    assert "| mux | S negative | cell_rise | 2011.00 | 61.00 |" in lines
    assert len(lines) == 2 + 3 * 4


@pytest.mark.parametrize("change, words", [
    (lambda record: record.pop("corner"), "not a corner record"),
    (lambda record: record["cells"]["case__mux"]["arcs"][0]["tables"].pop("cell_fall"), "not a table"),
    (lambda record: record["cells"]["case__mux"]["arcs"][0]["tables"]["cell_fall"][1].__setitem__(1, None),
     "middle value None is not a number"),
    (lambda record: record["cells"]["case__mux"]["arcs"][0]["tables"]["cell_fall"][2].pop(), "not a table"),
    (lambda record: record["cells"]["case__mux"]["arcs"][1]["swept"].__setitem__("fall", []), "no swept state"),
])
def test_garbled_record_fails(tmp_path, change, words):
    record = json.loads(RECORDS[0].read_text())
    change(record)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(record))
    with pytest.raises(AnchorError, match=words):
        read_middles([path])


def test_missing_record_fails(tmp_path):
    with pytest.raises(AnchorError, match="is missing"):
        read_middles([RECORDS[0], tmp_path / "none.json"])
