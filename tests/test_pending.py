# ---------------------------------------------------------------------------
# test_pending.py  No accuracy gate may stand on the pending list
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

import tavis.pending as pending
from tavis.pending import PROJECT_GATES, PROJECT_WORDS, SIGNOFF_GATES, PendingError, check_pending, read_pending

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"


def planted(tmp_path, row):
    copy = tmp_path / "pending"
    shutil.copy(PENDING, copy)
    with copy.open("a") as handle:
        handle.write(row + "\n")
    return copy


def test_committed_list_holds_no_gate():
    rows = check_pending(PENDING)
    assert rows, "the pending list is empty although parts are unbuilt"


@pytest.mark.parametrize("row", [
    "ci:reference:tt_025C_1v80/plain  kit median over the bound",
    "ci:arcs:sky130_fd_sc_hd__nor3_2/tt_025C_1v00/delay/A-Y/fall  delay 7% off",
    "CI:ARCS:nor3_2  upper case",
    "tavis:Reference  mixed case",
    "tavis:goals:kit_median_error_tt_025C_1v80_pct  median 12%",
    "project:open:kit-median  median 12%",
    "tavis:heldout:tt_000C_1v65  worst point 6%",
    "project:open:held-out-nor3_2  worst point 6%",
    "tavis:liberty:tt_000C_1v65/HELD_OUT  worst point 6%",
    "tavis:paths  timed paths 12% off",
    "project:open:timed-paths  12% off",
    "project:open:path-select4  12% off",
    "project:unbuilt:arcs-between-points  a signoff gate is never unbuilt",
    "project:open:between-points  7% off",
    "tavis:between:tt_060C_1v05  7% off",
    "project:open:midpoints-mux2i_1  7% off",
    "project:open:off-grid-slew  7% off",
    "project:open:transition-interpolation  7% off",
    "project:unbuilt:between-index-points  the check is built, so no longer unbuilt",
    "project:unbuilt:reference  a signoff gate is never unbuilt",
    "project:unbuilt:heldout-validation  the held-out check is built, so no longer unbuilt",
])
def test_planted_gate_row_fails(tmp_path, row):
    with pytest.raises(PendingError, match="accuracy gates"):
        check_pending(planted(tmp_path, row))


@pytest.mark.parametrize("row", [
    "ci:liberty:tt_000C_1v65/present  the scaler is not built yet",
    "project:unbuilt:timed-paths  no path is timed yet",
    "project:open:searches  a word that holds arcs is not the gate",
    "project:open:preference  a word that holds reference is not the gate",
])
def test_row_naming_no_gate_or_an_unbuilt_one_passes(tmp_path, row):
    copy = tmp_path / "pending"
    copy.write_text(row + "\n")
    assert len(check_pending(copy)) == 1


@pytest.mark.parametrize("row", [
    "project:unbuilt:heldout-validation  the held-out check is not built yet",
    "project:unbuilt:timed-paths  no path is timed yet",
])
def test_unbuilt_row_fails_once_its_gate_is_built(tmp_path, monkeypatch, row):
    built = {gate: (pattern, "tavis.built") for gate, (pattern, _) in PROJECT_GATES.items()}
    monkeypatch.setattr(pending, "PROJECT_GATES", built)
    with pytest.raises(PendingError, match="accuracy gates"):
        check_pending(planted(tmp_path, row))


def test_header_names_every_gate():
    header = " ".join(line.lstrip("# ") for line in PENDING.read_text().splitlines() if line.startswith("#"))
    header = " ".join(header.split())
    for gate in list(SIGNOFF_GATES) + list(PROJECT_GATES):
        assert gate in header, gate
    assert "kit_median_error_*" in header and "project:unbuilt" in header and "any case" in header


def test_unbuilt_gates_have_no_module_yet():
    # a module named after a project gate means the check exists, so its
    # entry must name that module and stop allowing unbuilt rows
    for gate, (_, module) in PROJECT_GATES.items():
        if module is not None:
            continue
        named = [path for path in (ROOT / "tavis").rglob("*.py") if PROJECT_WORDS[gate].search(path.stem)]
        assert not named, f"{gate}: {named} exist, so the gate is built"


def test_built_gate_module_exists():
    import importlib.util
    for gate, (_, module) in PROJECT_GATES.items():
        if module is not None:
            assert importlib.util.find_spec(module) is not None, gate


@pytest.mark.parametrize("text", ["ci:liberty", "justaword  with a reason", "ci:liberty:x/present"])
def test_garbled_row_fails(tmp_path, text):
    copy = tmp_path / "pending"
    copy.write_text(text + "\n")
    with pytest.raises(PendingError, match=":1:"):
        read_pending(copy)


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_pending(tmp_path / "pending")


# --- Left-out cells and unwritten corners ------------------------------------

@pytest.mark.parametrize("flow, name", [("release", "tavis"), ("ci", "ci")])
def test_every_left_out_cell_and_unwritten_corner_has_its_row(flow, name):
    from tavis.config import load_config

    config = load_config(ROOT / "config" / f"{flow}.toml")
    rows = {row.key: row.reason for row in read_pending(PENDING)}
    library = config.library + "__"

    # a cell left out of a written corner has a row of its own
    written = {f"{name}:liberty:{library}{short}/{corner}/present"
               for corner, shorts in config.left_out.items() if corner not in config.unwritten for short in shorts}
    assert written <= set(rows), sorted(written - set(rows))

    # an unwritten corner has one row, which names each cell left out there; signoff refuses a cell
    # row under a corner it does not judge
    for corner in config.unwritten:
        reason = rows[f"{name}:liberty:{corner}/present"]
        for short in config.left_out.get(corner, ()):
            assert short in reason, (corner, short)
        assert not [key for key in rows if key.startswith(f"{name}:liberty:{library}") and f"/{corner}/" in key]

    # a row for a cell at a held-out corner stands only while that cell is left out there
    held = {f"{name}:liberty:{library}{short}/{corner}/present"
            for corner in config.held_out for short in config.anchor_cells}
    assert {key for key in rows if key in held} == {key for key in written if key in held}
