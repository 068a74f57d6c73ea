# ---------------------------------------------------------------------------
# test_sta.py  OpenSTA read check of written libraries
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

from tavis.errors import TavisError
from tavis.liberty.views import load_library
from tavis.liberty.writer import write_file
from tavis.sta import SCRIPT, StaError, read_liberty, read_output

CASES  = Path(__file__).parent / "cases" / "liberty"
PREFIX = "sky130_fd_sc_hd__"
CELLS  = ["a222oi_1", "or4_1", "nor3_2", "mux2i_1", "xor2_4", "buf_8", "inv_1", "nand2_1"]

FALL_TRANSITION = '''                fall_transition ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0078000000, 0.0477000000, 0.8030000000", \\
                        "0.1370000000, 0.2600000000, 0.9240000000");
                }
'''


@pytest.fixture(scope="module")
def subset(reference, tmp_path_factory):
    path = tmp_path_factory.mktemp("sta") / "subset.lib"
    write_file(reference.subset([PREFIX + cell for cell in CELLS]).group, path)
    return path


def fake_sta(folder, body):
    program = folder / "sta"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return folder


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------
def test_kit_subset_reads_clean(subset):
    cells = read_liberty(subset)
    assert sorted(cells) == sorted(PREFIX + cell for cell in CELLS)
    assert set(cells) == set(load_library(subset).cells)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "none.lib"
    with pytest.raises(StaError, match=rf"^{re.escape(str(path))} is missing$"):
        read_liberty(path)


def test_missing_sta_fails(subset, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match=rf"^sta is not on PATH, so {re.escape(str(subset))} cannot be read$"):
        read_liberty(subset)


def test_error_is_a_tavis_error():
    assert issubclass(StaError, TavisError)


def test_missing_transition_warns(tmp_path):
    case = CASES / "sta_missing_transition.lib"
    with pytest.raises(StaError, match=rf"^sta gives a warning reading {re.escape(str(case))}: "
                                       rf"'Warning \d+: {re.escape(str(case))} line 24, missing fall_transition\.'$"):
        read_liberty(case)

    # the same library with the table in place reads clean
    clean = tmp_path / "clean.lib"
    clean.write_text(case.read_text().replace('                related_pin : "A";\n',
                                              FALL_TRANSITION + '                related_pin : "A";\n'))
    assert read_liberty(clean) == ["case_inv"]


def test_unknown_port_crash_fails(tmp_path):
    # OpenSTA 3.1.0 warns on the unknown pin, then dies with SIGSEGV
    case = CASES / "sta_unknown_port.lib"
    with pytest.raises(StaError, match=rf"^sta was stopped by SIGSEGV reading {re.escape(str(case))} after "
                                       r"'Warning \d+: .* line 23, function references unknown port B\.'$"):
        read_liberty(case)

    clean = tmp_path / "clean.lib"
    clean.write_text(case.read_text().replace('"(!B)"', '"(!A)"'))
    assert read_liberty(clean) == ["case_inv"]


@pytest.mark.parametrize("change", ["last brace", "cell brace", "cut"])
def test_garbled_library_fails(subset, tmp_path, change):
    text = subset.read_text()
    if change == "last brace":
        end = text.rindex("}")
        text = text[:end] + text[end + 1:]
    elif change == "cell brace":
        opening = text.index("{", text.index("\n    cell ("))
        text = text[:opening] + text[opening + 1:]
    else:
        text = text[:len(text) // 2]
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(StaError, match=rf"^sta could not read {re.escape(str(path))}: "
                                       rf"'Error: \d+ {re.escape(str(path))} line \d+, "):
        read_liberty(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("")
    with pytest.raises(StaError, match=r"could not read .*empty\.lib: 'Error: .* line 1, syntax error'"):
        read_liberty(path)


def test_library_without_cells_reads_empty(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text('library ("case_bare") {\n    delay_model : "table_lookup";\n}\n')
    assert read_liberty(path) == []


def test_timeout_fails(kit):
    corner = kit.liberty("tt_025C_1v80")
    with pytest.raises(StaError, match=rf"^sta did not finish within 0\.01 s reading {re.escape(str(corner))}$"):
        read_liberty(corner, timeout=0.01)


def test_script_needs_liberty():
    environment = {name: value for name, value in os.environ.items() if name != "LIBERTY"}
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.strip() == "Error: read_liberty.tcl: LIBERTY is not set"


# ---------------------------------------------------------------------------
# Exit status of a stand-in sta
# ---------------------------------------------------------------------------
def test_status_without_error_line_fails(subset, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_sta(tmp_path, "echo 'library x'\nexit 3")))
    with pytest.raises(StaError, match=r"could not read .*subset\.lib: exit status 3$"):
        read_liberty(subset)


def test_signal_without_warning_fails(subset, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_sta(tmp_path, "kill -ABRT $$")))
    with pytest.raises(StaError, match=r"stopped by SIGABRT reading .*subset\.lib$"):
        read_liberty(subset)


@pytest.mark.parametrize("order", [0, 1])
def test_first_error_line_is_quoted(subset, tmp_path, monkeypatch, order):
    errors = ["Error: 164 a.lib line 2, syntax error", "Error 340: a.lib line 1, cannot open 'a.lib'."]
    if order:
        errors.reverse()
    lines = ["Warning 1210: a.lib line 1, missing fall_transition.", *errors]
    body = "\n".join(f'echo "{line}"' for line in lines) + "\nexit 1"
    monkeypatch.setenv("PATH", str(fake_sta(tmp_path, body)))
    with pytest.raises(StaError, match=rf"could not read .*: '{re.escape(errors[0])}'$"):
        read_liberty(subset)


def test_extra_line_of_clean_run_fails(subset, tmp_path, monkeypatch):
    body = "echo 'library x'\necho 'cell a'\necho 'Reading 1 cell'\necho 'cells 1'"
    monkeypatch.setenv("PATH", str(fake_sta(tmp_path, body)))
    with pytest.raises(StaError, match=r"line 3 for .*subset\.lib: cannot read 'Reading 1 cell'$"):
        read_liberty(subset)


# ---------------------------------------------------------------------------
# Output reader
# ---------------------------------------------------------------------------
LIBERTY = Path("case.lib")
GOOD    = ["library case", "cell case_inv", "cell case_and2", "cells 2"]


def test_good_output_reads():
    assert read_output("\n".join(GOOD) + "\n", LIBERTY) == ["case_inv", "case_and2"]


@pytest.mark.parametrize("order", [0, 1])
def test_first_complaint_is_quoted(order):
    complaints = ["Warning 1253: case.lib line 23, table template del_9 not found.",
                  "Error: 1866 case.lib line 9, unterminated string constant"]
    if order:
        complaints.reverse()
    kind = "a warning" if complaints[0].startswith("Warning") else "an error"
    output = "\n".join(GOOD[:2] + complaints + GOOD[2:])
    with pytest.raises(StaError, match=rf"^sta gives {kind} reading case\.lib: '{re.escape(complaints[0])}'$"):
        read_output(output, LIBERTY)


@pytest.mark.parametrize("count", [1, 3])
def test_count_off_by_one_fails(count):
    output = "\n".join(GOOD[:-1] + [f"cells {count}"])
    with pytest.raises(StaError, match=rf"counts {count} cells but lists 2$"):
        read_output(output, LIBERTY)


@pytest.mark.parametrize("lines, message", [
    (GOOD[:-1],                                  "ends without the cell count"),
    ([],                                         "ends without the cell count"),
    (GOOD + ["cell case_or2"],                   r"line 5 .*: 'cell case_or2' after the cell count"),
    (GOOD[1:],                                   r"line 1 .*: cannot read 'cell case_inv'"),
    (GOOD[:1] + GOOD,                            r"line 2 .*: cannot read 'library case'"),
    (GOOD[:2] + GOOD[1:],                        r"line 3 .*: case_inv is listed twice"),
    (GOOD[:2] + [""] + GOOD[2:],                 r"line 3 .*: cannot read ''"),
    (GOOD[:2] + ["cell"] + GOOD[2:],             r"line 3 .*: cannot read 'cell'"),
    (GOOD[:2] + ["cell two words"] + GOOD[2:],   r"line 3 .*: cannot read 'cell two words'"),
    (GOOD[:-1] + ["cells two"],                  r"line 4 .*: cannot read 'cells two'"),
])
def test_garbled_output_fails(lines, message):
    with pytest.raises(StaError, match=message):
        read_output("\n".join(lines), LIBERTY)
