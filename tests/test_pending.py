# ---------------------------------------------------------------------------
# test_pending.py  No accuracy gate may stand on the pending list
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from tavis.pending import PendingError, check_pending, read_pending

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def test_committed_list_holds_no_gate():
    rows = check_pending(PENDING)
    assert rows, "the pending list is empty although parts are unbuilt"


@pytest.mark.parametrize("row", [
    "ci:reference:tt_025C_1v80/plain  kit median over the bound",
    "ci:arcs:sky130_fd_sc_hd__nor3_2/tt_025C_1v00/delay/A-Y/fall  delay 7% off",
    "tavis:heldout:tt_000C_1v65  worst point 6%",
    "tavis:paths  timed paths 12% off",
])
def test_planted_gate_row_fails(tmp_path, row):
    copy = tmp_path / "pending"
    shutil.copy(PENDING, copy)
    with copy.open("a") as handle:
        handle.write(row + "\n")
    with pytest.raises(PendingError, match="accuracy gates"):
        check_pending(copy)


def test_absent_corner_row_is_allowed(tmp_path):
    copy = tmp_path / "pending"
    copy.write_text("ci:liberty:tt_000C_1v65/present  the scaler is not built yet\n")
    assert [row.check for row in check_pending(copy)] == ["liberty"]


@pytest.mark.parametrize("text", ["ci:liberty", "justaword  with a reason", "ci:liberty:x/present"])
def test_garbled_row_fails(tmp_path, text):
    copy = tmp_path / "pending"
    copy.write_text(text + "\n")
    with pytest.raises(PendingError, match=":1:"):
        read_pending(copy)


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_pending(tmp_path / "pending")
