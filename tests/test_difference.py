# ---------------------------------------------------------------------------
# test_difference.py  Largest change between two written libraries
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from command import one_line_error, tavis
from tavis.difference import DifferenceError, compare_libraries, relative, worst
from tavis.liberty.errors import LibertyError

CASE = Path(__file__).parent / "cases" / "liberty" / "difference.lib"


def changed(tmp_path, *pairs, name="new.lib"):
    text = CASE.read_text()
    for old, new in pairs:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def by_quantity(changes):
    return {change.quantity: change for change in changes}


def test_same_library_has_no_change():
    changes = by_quantity(compare_libraries(CASE, CASE))
    assert set(changes) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_capacitance",
                            "fall_capacitance"}
    assert all(change.error == 0 for change in changes.values())
    assert changes["cell_rise"].values == 4 and changes["rise_capacitance"].values == 1


def test_one_value_and_one_capacitance_changed(tmp_path):
    # 1.2660 to 1.2913 ns is 2.0 %; 2.4 to 2.424 fF is 1.0 %
    new = changed(tmp_path, ('"0.2440000000, 1.2660000000"', '"0.2440000000, 1.2913200000"'),
                  ("rise_capacitance : 0.0024000000", "rise_capacitance : 0.0024240000"))
    changes = by_quantity(compare_libraries(CASE, new))
    assert changes["cell_rise"].error == pytest.approx(0.02)
    assert changes["cell_rise"].where == "case_inv Y timing [1] A cell_rise (2, 2)"
    assert (changes["cell_rise"].old, changes["cell_rise"].new) == (1.266, 1.29132)
    assert changes["rise_capacitance"].error == pytest.approx(0.01)
    assert changes["cell_fall"].error == 0 and changes["fall_capacitance"].error == 0


def test_delay_near_zero_is_judged_against_ten_picoseconds(tmp_path):
    # -1 ps to +1 ps is 2 ps, a fifth of 10 ps, not twice the value
    new = changed(tmp_path, ('"-0.0010000000, 1.1730000000"', '"0.0010000000, 1.1730000000"'))
    assert by_quantity(compare_libraries(CASE, new))["cell_fall"].error == pytest.approx(0.2)
    assert relative(0.02, 0.021, 0.01) == pytest.approx(0.05)


def test_largest_in_either_order():
    small, large = (0.01, "small", 1.0, 1.01), (0.02, "large", 1.0, 1.02)
    assert worst([small, large]) == large and worst([large, small]) == large


@pytest.mark.parametrize("pairs, message", [
    ((('cell ("case_inv")', 'cell ("case_other")'),), "cells"),
    ((('index_1("0.0100000000, 1.5000000000");\n                    index_2("0.0005000000, 0.1800000000");\n'
       '                    values("0.0520000000',
       'index_1("0.0100000000, 1.4000000000");\n                    index_2("0.0005000000, 0.1800000000");\n'
       '                    values("0.0520000000'),), "index points differ"),
    ((("            rise_capacitance : 0.0024000000;\n", ""),), "in one library only"),
])
def test_unlike_or_garbled_libraries_fail(tmp_path, pairs, message):
    with pytest.raises(DifferenceError, match=message):
        compare_libraries(CASE, changed(tmp_path, *pairs))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(LibertyError, match="bad number 'nan'"):
        compare_libraries(CASE, changed(tmp_path, ('"0.0610000000, 0.3310000000"', '"nan, 0.3310000000"')))
    with pytest.raises(DifferenceError, match="cannot be compared"):
        relative(float("nan"), 1.0, 0.01)


def test_command_prints_a_row_a_quantity_and_fails_on_a_missing_file(tmp_path):
    new = changed(tmp_path, ('"0.2440000000, 1.2660000000"', '"0.2440000000, 1.2913200000"'))
    result = tavis("difference", CASE, new, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| cell_rise | 4 | 2.000 | case_inv Y timing [1] A cell_rise (2, 2) | 1.266 | 1.29132 |" in result.stdout
    missing = tavis("difference", CASE, tmp_path / "none.lib", cwd=tmp_path)
    assert missing.returncode == 1 and one_line_error(missing, "difference")
