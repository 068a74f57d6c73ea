# ---------------------------------------------------------------------------
# test_faults.py  Planted changes caught by their own test files
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# patch: test file run on the patched copy, and the tests that must fail there
CAUGHT_BY = {
    "input_fall_threshold.patch": ("tests/test_thresholds.py",
                                   {"test_case_input_threshold_times", "test_case_rc_cell_characterised_by_hand"}),
    "derate_multiplied.patch": ("tests/test_thresholds.py",
                                {"test_case_table_slew_is_divided_by_the_derate",
                                 "test_case_rc_cell_characterised_by_hand"}),
    "rise_capacitance_from_fall.patch": ("tests/test_write.py",
                                         {"test_rise_and_fall_capacitance_from_their_own_values",
                                          "test_capacitance_keeps_seven_digits", "test_written_corner_reads_back"}),
    "rise_capacitance_stripped.patch": ("tests/test_write.py",
                                        {"test_power_groups_removed_and_every_other_attribute_kept",
                                         "test_stripped_pin_keeps_its_attribute_order"}),
    "table_first_row_only.patch": ("tests/test_liberty_compare.py",
                                   {"test_change_is_reported_by_path_between_readers",
                                    "test_table_value_is_reported_with_its_place"}),
    "writer_when_dropped.patch": ("tests/test_roundtrip.py",
                                  {"test_case_file_round_trips_with_no_difference",
                                   "test_command_prints_one_row_a_file"}),
    "group_arguments_unread.patch": ("tests/test_liberty_compare.py",
                                     {"test_merged_arguments_are_seen_in_both_full_comparisons",
                                      "test_group_arguments_are_compared_whole"}),
    "include_without_parameters.patch": ("tests/test_models.py",
                                         {"test_case_library_keeps_exactly_these_files",
                                          "test_kit_parameters_word_for_word",
                                          "test_parameters_keep_their_place_among_files"}),
    "scaler_axes_swapped.patch": ("tests/test_scale.py",
                                  {"test_cell_tables_off_the_grid",
                                   "test_extension_row_is_scaled_from_the_anchors_that_carry_it",
                                   "test_delay_negative_at_some_anchors_is_scaled_through_its_crossing_time"}),
    "deck_schematic_netlist.patch": ("tests/test_netlists.py",
                                     {"test_tables_of_both_kinds_match_the_own_deck",
                                      "test_difference_between_kinds_matches_the_own_deck"}),
}

FAILED = re.compile(r"^FAILED (\S+?)::(\w+)", re.MULTILINE)


def copy_project(target: Path) -> Path:
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc")
    for folder in ("tavis", "tests", "decks", "signoff", "sta", "synth"):
        shutil.copytree(ROOT / folder, target / folder, ignore=ignore)
    shutil.copy(ROOT / "pyproject.toml", target / "pyproject.toml")
    return target


def run_tests(copy: Path, test_file: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(copy))
    where = subprocess.run([sys.executable, "-c", "import tavis; print(tavis.__file__)"], cwd=copy,
                           env=environment, capture_output=True, text=True, check=True).stdout.strip()
    assert Path(where).is_relative_to(copy), f"the copy imported {where}"
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", test_file],
                          cwd=copy, env=environment, capture_output=True, text=True)


def test_every_patch_is_listed_and_says_what_it_is():
    assert {path.name for path in FAULTS.glob("*.patch")} == set(CAUGHT_BY)
    for name in CAUGHT_BY:
        assert (FAULTS / name).read_text().startswith("Deliberate test bug:"), name


@pytest.mark.parametrize("test_file", sorted({test_file for test_file, _ in CAUGHT_BY.values()}))
def test_clean_copy_passes(tmp_path, test_file):
    result = run_tests(copy_project(tmp_path / "copy"), test_file)
    assert result.returncode == 0, result.stdout[-3000:]


@pytest.mark.parametrize("name", sorted(CAUGHT_BY))
def test_planted_change_is_caught(tmp_path, name):
    test_file, expected = CAUGHT_BY[name]
    copy = copy_project(tmp_path / "copy")
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(FAULTS / name)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    result = run_tests(copy, test_file)

    # exit status 1 is failed tests; a crash or a collection error is no catch
    assert result.returncode == 1, result.stdout[-3000:]
    failed = {test for path, test in FAILED.findall(result.stdout)}
    assert expected <= failed, f"{name}: failed {sorted(failed)}"
