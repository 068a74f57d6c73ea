# ---------------------------------------------------------------------------
# test_roundtrip.py  Read, write, compare; bad input writes nothing
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from command import one_line_error, tavis
from tavis.liberty.parser import parse_file
from tavis.liberty.writer import write_file
from tavis.roundtrip import CHECKS, Result, RoundTripError, round_trip
from tavis.sta import COMPLAINT, read_liberty

ROOT  = Path(__file__).resolve().parents[1]
CASE  = ROOT / "tests" / "cases" / "liberty" / "arcs.lib"
CLEAN = {check: [] for check in CHECKS}


def differences(result):
    return {check: result.differences[check] for check in CHECKS}


# --- Good input --------------------------------------------------------------

def test_case_file_round_trips_with_no_difference(tmp_path):
    output = tmp_path / "out" / "arcs.lib"
    result = round_trip(CASE, output)
    assert differences(result) == CLEAN
    assert (result.cells, result.pins, result.timings, result.tables) == (2, 5, 3, 5)
    assert output.read_text().count("timing () {") == 3
    assert [path.name for path in output.parent.iterdir()] == ["arcs.lib"]


def test_command_prints_one_row_a_file(tmp_path):
    result = tavis("roundtrip", "--file", CASE, "--output", tmp_path / "out", "--workers", "1", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    row = result.stdout.splitlines()[-1]
    assert row.startswith("| arcs.lib | 0.0 | 2 | 5 | 3 | 5 | 0 | 0 | 0 | 0 |"), row


def test_reference_reader_failure_fails(tmp_path, monkeypatch):
    import liberty.parser

    def refuse(text):
        raise ValueError("stand-in refusal")

    monkeypatch.setattr(liberty.parser, "parse_liberty", refuse)
    with pytest.raises(RoundTripError, match="liberty-parser cannot read it .ValueError: stand-in refusal"):
        round_trip(CASE, tmp_path / "arcs.lib")


# --- Bad input ---------------------------------------------------------------

GOOD = CASE.read_text()
VALUES = '                    values("0.0520000000, 0.9030000000", \\\n                        "0.2440000000, 1.2660000000");'
assert GOOD.count(VALUES) == 1
LINE_OF_VALUES = GOOD[:GOOD.index(VALUES)].count("\n") + 1

# name: (text, line of the fault, words of the message)
BAD = {
    "unbalanced brace": (GOOD.replace("        }\n    }\n\n    cell", "        }\n\n    cell", 1),
                         GOOD.count("\n") - 1, "unbalanced brace"),
    "unterminated string": (GOOD.replace('related_pin : "S";', 'related_pin : "S;'),
                            GOOD[:GOOD.index('related_pin : "S";')].count("\n") + 1, "unterminated string"),
    "bad number in values": (GOOD.replace(VALUES, VALUES.replace("1.2660000000", "1.26O0000000")),
                             LINE_OF_VALUES + 1, "bad number '1.26O0000000'"),
    "truncated": (GOOD[:GOOD.index('cell ("case_buf")')],
                  GOOD[:GOOD.index('cell ("case_buf")')].rstrip().count("\n") + 1, "truncated"),
    "not liberty": ("* inverter deck\n.subckt inv A Y VPWR VGND\n.ends\n", 1, "not Liberty"),
    "ragged table": (GOOD.replace(VALUES, VALUES.replace(", 1.2660000000", "")), LINE_OF_VALUES,
                     "unequal length"),
    "no cell": ('library ("case_empty") {\n    time_unit : "1ns";\n}\n', 1, "holds no cell"),
    "number out of range": (GOOD.replace(VALUES, VALUES.replace("1.2660000000", "1.266e999")), LINE_OF_VALUES,
                            "number out of range in row 2"),
    "not a library": ('cell ("case_buf") {\n    area : 3.75;\n}\n', 1, "top group is 'cell', not 'library'"),
    "empty": ("", 1, "empty file"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_input_names_file_and_line_and_writes_nothing(tmp_path, name):
    text, line, words = BAD[name]
    path = tmp_path / "bad.lib"
    path.write_text(text)
    output = tmp_path / "out"
    one_line_error(tavis("roundtrip", "--file", path, "--output", output, cwd=tmp_path),
                   f"tavis roundtrip: {path}:{line}: ", words)
    assert not output.exists()


def test_missing_file_is_named_and_nothing_is_written(tmp_path):
    output = tmp_path / "out"
    one_line_error(tavis("roundtrip", "--file", tmp_path / "absent.lib", "--output", output, cwd=tmp_path),
                   f"{tmp_path / 'absent.lib'}: cannot read Liberty file")
    assert not output.exists()


def test_output_over_its_own_source_is_refused(tmp_path):
    source = tmp_path / "arcs.lib"
    source.write_text(GOOD)
    one_line_error(tavis("roundtrip", "--file", source, "--output", tmp_path, cwd=tmp_path),
                   "would overwrite the file it is read from")
    assert source.read_text() == GOOD


def test_two_files_with_one_output_are_refused(tmp_path):
    (tmp_path / "a").mkdir()
    copy = tmp_path / "a" / "arcs.lib"
    copy.write_text(GOOD)
    output = tmp_path / "out"
    one_line_error(tavis("roundtrip", "--file", CASE, "--file", copy, "--output", output, cwd=tmp_path),
                   "is also the output of another file")
    assert not output.exists()


def test_one_bad_file_fails_the_run_but_not_the_others(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text("")
    output = tmp_path / "out"
    result = tavis("roundtrip", "--file", bad, "--file", CASE, "--output", output, "--workers", "2", cwd=tmp_path)
    one_line_error(result, "empty file")
    assert "| arcs.lib |" in result.stdout
    assert sorted(path.name for path in output.iterdir()) == ["arcs.lib"]


def test_unknown_corner_and_kit_fail_by_name(tmp_path):
    one_line_error(tavis("roundtrip", "tt_999C_1v80", "--output", tmp_path / "out", cwd=tmp_path),
                   "corner tt_999C_1v80 of sky130_fd_sc_hd is not installed")
    one_line_error(tavis("roundtrip", "tt_025C_1v80", "--kit", "nokit", "--output", tmp_path / "out", cwd=tmp_path),
                   "kit nokit is not installed")
    one_line_error(tavis("roundtrip", "--all", "--library", "nokit", "--output", tmp_path / "out", cwd=tmp_path),
                   "library nokit of kit sky130A is not installed")
    assert not (tmp_path / "out").exists()


def test_nothing_named_fails(tmp_path):
    one_line_error(tavis("roundtrip", cwd=tmp_path), "name corners, --all or --file")


# --- Memory ------------------------------------------------------------------

@pytest.mark.parametrize("peak, over", [(4095.9, False), (4096.0, True), (4096.1, True), (float("nan"), True)])
def test_peak_at_or_past_the_limit_fails(peak, over):
    result = Result("case.lib", "out.lib", 1.0, peak_mb=peak, differences={check: [] for check in CHECKS})
    assert result.over_memory is over and result.failed is over


def test_difference_alone_fails():
    differences = {check: [] for check in CHECKS}
    differences["readers, re-read"] = ["cell (case_buf): only in TAVIS"]
    assert Result("case.lib", "out.lib", 1.0, peak_mb=10.0, differences=differences).failed


# --- Report ------------------------------------------------------------------

def test_differences_are_printed_by_path_and_fail(monkeypatch, capsys, tmp_path):
    import tavis.roundtrip
    from tavis.cli import main

    def found(jobs, workers):
        differences = {check: [] for check in CHECKS}
        differences["liberty-parser"] = [f"cell (case_mux) / pin (Y) / timing [{n}] / when: only in the original"
                                         for n in (1, 2, 3)]
        return [(0, Result(str(CASE), str(tmp_path / "arcs.lib"), 0.01, 2, 5, 3, 5, 1.0, 50.0, differences))]

    monkeypatch.setattr(tavis.roundtrip, "round_trip_all", found)
    assert main(["roundtrip", "--file", str(CASE), "--output", str(tmp_path), "--show", "2"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        "tavis roundtrip: arcs.lib: liberty-parser: cell (case_mux) / pin (Y) / timing [1] / when: only in the original",
        "tavis roundtrip: arcs.lib: liberty-parser: cell (case_mux) / pin (Y) / timing [2] / when: only in the original",
        "tavis roundtrip: arcs.lib: liberty-parser: 1 more"]


def test_each_row_is_printed_as_its_file_ends(monkeypatch, capsys, tmp_path):
    import tavis.roundtrip
    from tavis.cli import main

    printed = []

    def found(jobs, workers):
        clean = {check: [] for check in CHECKS}
        for index in (1, 0):
            yield index, Result(str(CASE), str(tmp_path / f"{index}.lib"), 0.01, 2, 5, 3, 5, 1.0, 50.0, clean)
            printed.append(capsys.readouterr().out)

    monkeypatch.setattr(tavis.roundtrip, "round_trip_all", found)
    second = tmp_path / "second.lib"
    second.write_bytes(CASE.read_bytes())
    assert main(["roundtrip", "--file", str(CASE), "--file", str(second), "--output", str(tmp_path / "out")]) == 0
    assert "| second.lib |" in printed[0] and "| arcs.lib |" not in printed[0]
    assert "| arcs.lib |" in printed[1]


# --- Name run into a line continuation ---------------------------------------

CONTINUED = ROOT / "tests" / "cases" / "liberty" / "continued_name.lib"


def spaced(folder):
    # The same library with a space between each name and its backslash
    text = CONTINUED.read_text()
    for name in ("capacitive_load_unit", "function"):
        assert text.count(f"{name}\\\n") == 1, name
        text = text.replace(f"{name}\\\n", f"{name} \\\n")
    path = folder / "spaced.lib"
    path.write_text(text)
    return path


def opensta_output_pin(liberty, folder):
    script = folder / "report.tcl"
    script.write_text(f"read_liberty {{{liberty}}}\nreport_lib_cell case_continued_name/case_inv\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not any(COMPLAINT.match(line) for line in output.splitlines()), output
    line, = [line.strip() for line in output.splitlines() if line.startswith(" Y output")]
    return line


# Listed miss: TAVIS reads the bare names, liberty-parser and OpenSTA do not
@pytest.mark.xfail(strict=True, reason="project:open:compare-continued-name")
def test_name_run_into_a_continuation_round_trips_clean(tmp_path):
    assert differences(round_trip(CONTINUED, tmp_path / "continued_name.lib")) == CLEAN


def test_space_before_the_continuation_round_trips_clean(tmp_path):
    assert differences(round_trip(spaced(tmp_path), tmp_path / "out" / "spaced.lib")) == CLEAN


def test_liberty_parser_keeps_the_continuation_in_the_name():
    ours = parse_file(CONTINUED)
    ours_output, = [pin for pin in ours.groups("cell")[0].groups("pin") if pin.name == "Y"]
    assert ours.attribute("capacitive_load_unit") is not None
    assert [item.name for item in ours_output.items][:2] == ["direction", "function"]

    theirs = parse_liberty(CONTINUED.read_text())
    their_output, = [pin for pin in theirs.groups[-1].groups if pin.args == ["Y"]]
    assert [item.name for item in theirs.attributes][-1] == "capacitive_load_unit\\\n"
    assert [item.name for item in their_output.attributes] == ["direction", "function\\\n"]


def test_opensta_drops_the_continued_name_the_writer_restores(tmp_path):
    # OpenSTA 3.1.0 reads the case without a warning but without its
    # function, while TAVIS's written copy and the spaced form have one
    assert read_liberty(CONTINUED) == ["case_inv"]
    written = tmp_path / "written.lib"
    write_file(parse_file(CONTINUED), written)
    assert [opensta_output_pin(path, tmp_path) for path in (CONTINUED, written, spaced(tmp_path))] == [
        "Y output", "Y output function=!A", "Y output function=!A"]
