# ---------------------------------------------------------------------------
# test_cli.py  User errors as one line, configuration refused early
# ---------------------------------------------------------------------------
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from command import one_line_error, tavis
from conftest import EXTRACTED
from tavis.characterise import accuracy
from tavis.characterise.accuracy import Row
from tavis.cli import main
from tavis.config import ConfigError, check_cells, check_corners, load_config

CASES = Path(__file__).parent / "cases" / "config"

GOOD = '''kit       = "sky130A"
library   = "sky130_fd_sc_hd"
reference = "tt_025C_1v80"
output    = "out"
cells     = ["inv_1"]
extracted = "EXTRACTED"

[[corner]]
name    = "case"
process = "tt"
vdd     = 1.80
temp    = 25
'''


def write_config(folder: Path, text: str = GOOD, **changes) -> Path:
    text = text.replace("EXTRACTED", str(EXTRACTED))
    for key, value in changes.items():
        lines = [f"{key:7s} = {json.dumps(value)}" if line.split("=")[0].strip() == key else line
                 for line in text.splitlines()]
        text = "\n".join(lines) + "\n"
    path = folder / "case.toml"
    path.write_text(text)
    return path


# --- Configuration, refused before any deck ----------------------------------

@pytest.mark.parametrize("changes, words", [
    ({"vdd": 0.0}, ["case.toml:11:", "corner case", "not above 0 V"]),
    ({"vdd": 1.96}, ["case.toml:11:", "1.96 V is above 1.95 V"]),
    ({"temp": -40.1}, ["case.toml:12:", "-40.1 C is outside -40 C to 125 C"]),
    ({"temp": 125.1}, ["case.toml:12:", "125.1 C is outside"]),
    ({"process": "nokit"}, ["case.toml:10:", "process 'nokit' names no section", "tt_mm"]),
    ({"cells": ["inv_1", "nocell_1"]}, ["case.toml:5", "cell nocell_1", "sky130_fd_sc_hd__nocell_1"]),
])
def test_build_refuses_a_corner_or_cell_the_kit_cannot_run(tmp_path, changes, words):
    result = tavis("build", write_config(tmp_path, **changes), "--workers", 1, cwd=tmp_path)
    one_line_error(result, "tavis build:", *words)
    assert not (tmp_path / "build").exists(), "a deck ran before the configuration was checked"


@pytest.mark.parametrize("changes", [{"vdd": 1.95}, {"vdd": 1e-3}, {"temp": -40.0}, {"temp": 125.0},
                                     {"process": "tt_mm"}])
def test_limits_themselves_pass(tmp_path, kit, reference, changes):
    config = load_config(write_config(tmp_path, **changes))
    check_corners(config, kit)
    check_cells(config, kit, reference)


def test_netlist_without_the_cell_fails(tmp_path, kit, reference):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    other = SimpleNamespace(library=kit.library, netlist=netlist, cell=kit.cell)
    with pytest.raises(ConfigError, match="cell inv_1: .*cells.spice has no subcircuit sky130_fd_sc_hd__inv_1"):
        check_cells(load_config(write_config(tmp_path)), other, reference)


@pytest.mark.parametrize("text, words", [
    (None, ["missing"]),
    ("kit = \n", ["case.toml:1: Invalid value at column 7"]),
    (GOOD.replace("vdd     = 1.80", 'vdd     = "high"'), ["case.toml:11:", "vdd must be a number"]),
    ("colour = 3\n" + GOOD, ["unknown keys", "colour"]),
    (GOOD.replace('cells     = ["inv_1"]', "cells = []"), ["no cells"]),
    (GOOD + '\n[[corner]]\nname = "case"\nprocess = "tt"\nvdd = 1.0\ntemp = 25\n', ["case.toml:15: corner name case is repeated"]),
    (GOOD.replace('extracted = "EXTRACTED"', 'netlist = "layout"'), ["case.toml:6", "netlist 'layout' is none of"]),
    (GOOD.replace('extracted = "EXTRACTED"', 'extracted = 3'), ["extracted must be a name"]),
])
def test_missing_or_garbled_configuration_fails(tmp_path, text, words):
    path = tmp_path / "case.toml"
    if text is not None:
        path.write_text(text)
    one_line_error(tavis("build", path, cwd=tmp_path), "tavis build:", *words)


# --- Line of the bad value --------------------------------------------------

@pytest.mark.parametrize("case, line, words", [
    ("hot_second_corner.toml", 17, "corner tt_200C_1v80: 200 C is outside -40 C to 125 C"),
    ("high_supply_second_corner.toml", 15, "corner tt_025C_2v00: supply 2 V is above 1.95 V"),
    ("unknown_process_second_corner.toml", 16, "corner nokit_025C_1v80: process 'nokit' names no section"),
    ("text_supply_second_corner.toml", 16, "corner tt_025C_high: vdd must be a number, not 'high'"),
])
def test_second_corner_names_the_line_of_its_bad_value(kit, case, line, words):
    path = CASES / case
    with pytest.raises(ConfigError) as raised:
        check_corners(load_config(path), kit)
    assert str(raised.value).startswith(f"{path}:{line}: {words}"), raised.value


def test_corner_missing_a_key_names_its_table(tmp_path):
    path = CASES / "missing_temp_second_corner.toml"
    with pytest.raises(ConfigError) as raised:
        load_config(path)
    assert str(raised.value).startswith(f"{path}:14: corner tt_025C_1v00 needs exactly"), raised.value

    # without its name the corner is found by its header line
    nameless = tmp_path / "nameless.toml"
    nameless.write_text(path.read_text().replace('name    = "tt_025C_1v00"\n', ""))
    with pytest.raises(ConfigError) as raised:
        load_config(nameless)
    assert str(raised.value).startswith(f"{nameless}:13: corner ? needs exactly"), raised.value


def test_corner_without_a_table_line_names_the_file(kit):
    path = CASES / "inline_corner.toml"
    with pytest.raises(ConfigError) as raised:
        check_corners(load_config(path), kit)
    assert str(raised.value).startswith(f"{path}: corner tt_200C_1v80: 200 C is outside"), raised.value


# tomllib of Python 3.11 gives the place only in its message, so a change of
# that message form fails here
@pytest.mark.parametrize("case, words", [
    ("unquoted_value.toml", "3: Invalid value at column 13"),
    ("unclosed_array.toml", "5: Unclosed array at the end of the file"),
])
def test_syntax_error_names_its_line(case, words):
    path = CASES / case
    with pytest.raises(ConfigError) as raised:
        load_config(path)
    assert str(raised.value) == f"{path}:{words}"


@pytest.mark.parametrize("case, words", [
    ("unquoted_value.toml", "unquoted_value.toml:3: Invalid value"),
    ("hot_second_corner.toml", "hot_second_corner.toml:17: corner tt_200C_1v80: 200 C is outside"),
])
def test_build_prints_the_line_of_the_error(tmp_path, case, words):
    result = tavis("build", CASES / case, "--workers", 1, cwd=tmp_path)
    line = one_line_error(result, f"tavis build: {CASES / words}")
    assert not (tmp_path / "build").exists(), line


def test_wrong_kit_library_and_corner_fail_by_name(tmp_path):
    one_line_error(tavis("build", write_config(tmp_path, kit="nokit"), cwd=tmp_path), "kit nokit")
    one_line_error(tavis("build", write_config(tmp_path, library="nolibrary"), cwd=tmp_path), "nolibrary")
    one_line_error(tavis("build", write_config(tmp_path, reference="tt_025C_1v81"), cwd=tmp_path),
                   "tt_025C_1v81", "not installed")
    one_line_error(tavis("header", "tt_025C_1v81", cwd=tmp_path), "tavis header:", "tt_025C_1v81")
    one_line_error(tavis("header", "tt_025C_1v80", "--kit", "nokit", cwd=tmp_path), "kit nokit")
    one_line_error(tavis("header", "fast", cwd=tmp_path), "'fast' is not a corner name")


def test_workers_must_be_at_least_one(tmp_path):
    result = tavis("build", write_config(tmp_path), "--workers", 0, cwd=tmp_path)
    assert result.returncode == 2 and "0 is not at least 1" in result.stderr and "Traceback" not in result.stderr


# --- Other commands ----------------------------------------------------------

def test_budget_without_or_with_garbled_records_fails(tmp_path):
    config = write_config(tmp_path)
    one_line_error(tavis("budget", config, cwd=tmp_path), "tavis budget:", "case.json is missing")
    record = tmp_path / "out" / "char" / "case.json"
    record.parent.mkdir(parents=True)
    record.write_text("{not json")
    one_line_error(tavis("budget", config, cwd=tmp_path), "tavis budget:", "case.json", "not JSON")


def test_map_without_a_library_fails(tmp_path):
    one_line_error(tavis("map", write_config(tmp_path), cwd=tmp_path), "map:", "case.lib is missing")


def test_pending_missing_or_garbled_fails(tmp_path):
    one_line_error(tavis("pending", tmp_path / "pending", cwd=tmp_path), "pending:", "missing")
    (tmp_path / "pending").write_text("justaword\n")
    one_line_error(tavis("pending", tmp_path / "pending", cwd=tmp_path), "pending:", "pending:1:")
    (tmp_path / "pending").write_text("ci:arcs:x  one\nci:reference:y  two\n")
    one_line_error(tavis("pending", tmp_path / "pending", cwd=tmp_path), "pending:1: ci:arcs:x names arcs",
                   "pending:2: ci:reference:y names reference")


def test_accuracy_with_a_bad_corner_fails_before_any_deck(tmp_path):
    result = tavis("accuracy", write_config(tmp_path, temp=130), "--workers", 1, cwd=tmp_path)
    one_line_error(result, "tavis accuracy:", "130 C is outside")
    assert not (tmp_path / "build").exists()


# Numbers differ in every column, so a column printed in the wrong unit or
# place shows. The larger error is the delay's in one row and the
# transition's in the other; both stay under 1 % so the command passes.
ACCURACY_ROWS = {
    "case": Row(1.80, "nor3_2.A.3", 0.1224745, 0.0067999, 61.234e-12, 61.5e-12, 83.21e-12, 83.05e-12),
    "tt_n40C_1v00": Row(1.00, "buf_8.A.1", 0.07937005, 0.01077217, 142.7e-12, 142.1e-12, 27.35e-12, 27.5e-12),
}


def test_accuracy_prints_each_row_as_recorded(tmp_path, monkeypatch, capsys):
    corners = []

    def recorded(kit, netlists, reference, header, corner, runner, samples):
        corners.append(corner.name)
        return [ACCURACY_ROWS[corner.name]]

    monkeypatch.setattr(accuracy, "run_samples", recorded)
    monkeypatch.chdir(tmp_path)
    assert main(["accuracy", str(write_config(tmp_path)), "--workers", "1"]) == 0
    assert corners == ["case", "tt_n40C_1v00"]

    captured = capsys.readouterr()
    assert captured.err == ""
    lines = captured.out.splitlines()
    assert lines[0].startswith("| corner | point | slew (ns) | load (pF) | delay (ps) |")
    printed = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    assert [cells[0] for cells in printed] == corners
    for cells in printed:
        row = ACCURACY_ROWS[cells[0]]
        assert cells[1] == row.probe
        assert [float(cell) for cell in cells[2:4]] == pytest.approx([row.slew, row.load], rel=1e-5)
        picoseconds = [row.delay, row.delay_reference, row.transition, row.transition_reference]
        assert [float(cell) for cell in cells[4:8]] == pytest.approx([1e12 * value for value in picoseconds],
                                                                     abs=5e-4)
        assert float(cells[8]) == pytest.approx(100 * max(row.delay_error, row.transition_error), abs=5e-4)


# --- A deck that fails -------------------------------------------------------

@pytest.mark.ngspice
def test_failed_deck_is_named(tmp_path, kit):
    # a kit whose tt section defines the cell's devices as empty subcircuits,
    # so the model include is found and the first deck fails
    root = tmp_path / "pdk"
    library = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    library.mkdir(parents=True)
    (library / "lib").symlink_to(kit.liberty_dir)
    (library / "spice").symlink_to(kit.netlist.parent)
    models = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text('* empty devices\n.lib tt\n.include "empty.spice"\n.endl tt\n')
    (models.parent / "empty.spice").write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n"
                                               ".subckt sky130_fd_pr__pfet_01v8_hvt d g s b\n.ends\n")

    result = tavis("build", write_config(tmp_path), "--workers", 1, cwd=tmp_path,
                   environment={"PDK_ROOT": str(root)})
    line = one_line_error(result, "tavis build:", ".sp:")
    assert "inv_1.case" in line


def test_accuracy_takes_one_anchor_at_every_other_supply(tmp_path, monkeypatch, capsys):
    corners = []

    def recorded(kit, netlists, reference, header, corner, runner, samples):
        corners.append(corner.name)
        return [ACCURACY_ROWS["case"]]

    monkeypatch.setattr(accuracy, "run_samples", recorded)
    monkeypatch.chdir(tmp_path)
    path = write_config(tmp_path)
    text = path.read_text().replace("[[corner]]", '[anchors]\ncells = ["inv_1"]\nprocess = "tt"\n'
                                    "vdd = [1.80, 1.00, 1.25]\ntemp = [-40, 75, 25, 125]\n\n[[corner]]", 1)
    path.write_text(text)
    assert main(["accuracy", str(path), "--workers", "1"]) == 0
    # the written corner holds 1.80 V; 25 C is taken at each other supply
    assert corners == ["case", "tt_025C_1v00", "tt_025C_1v25", "tt_n40C_1v00"]
    capsys.readouterr()


def test_help_of_every_command(capsys):
    # a help text is a format string: a bare percent sign breaks the whole list
    with pytest.raises(SystemExit) as ended:
        main(["--help"])
    assert ended.value.code == 0
    listed = capsys.readouterr().out.split("{", 1)[1].split("}", 1)[0].split(",")
    assert "heldout" in listed and len(listed) > 10
    for name in listed:
        with pytest.raises(SystemExit) as ended:
            main([name, "--help"])
        assert ended.value.code == 0, name
        assert f"usage: tavis {name}" in capsys.readouterr().out
