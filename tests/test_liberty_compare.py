# ---------------------------------------------------------------------------
# test_liberty_compare.py  Item-by-item comparison in both readers
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tavis.liberty import LibertyError, parse_text
from tavis.liberty.compare import item_differences, items, their_differences, their_items, tree_differences

CASE = Path(__file__).parent / "cases" / "liberty" / "arcs.lib"
TEXT = CASE.read_text()
MUX_Y = "cell (case_mux) / pin (Y)"

# name: (text in the case, its replacement, path every reader must report)
CHANGES = {
    "when":          ('when : "A";', 'when : "!A";', f"{MUX_Y} / timing [2] / when"),
    "function":      ('function : "A";', 'function : "!A";', "cell (case_buf) / pin (X) / function"),
    "timing_sense":  ('timing_sense : "non_unate";', 'timing_sense : "positive_unate";',
                      f"{MUX_Y} / timing [2] / timing_sense"),
    "related_pin":   ('related_pin : "S";', 'related_pin : "A";', f"{MUX_Y} / timing [2] / related_pin"),
    "value":         ('"0.2440000000, 1.2660000000"', '"0.2440000000, 1.2670000000"',
                      f"{MUX_Y} / timing [2] / cell_rise (del_1_2_2) / values"),
    "index":         ('index_2("0.0005000000, 0.1800000000");\n                    values("0.0440000000',
                      'index_2("0.0005000000, 0.1900000000");\n                    values("0.0440000000',
                      "cell (case_buf) / pin (X) / timing [1] / cell_fall (del_1_2_2) / index_2"),
    "vector":        ('"0.0000400000, 0.0001900000, 0.0000200000"', '"0.0000400000, 0.0001900000"',
                      f"{MUX_Y} / timing [1] / output_current_rise [1] / vector (ccs_template) [2] / values"),
    "table kind":    ('cell_fall ("del_1_2_2")', 'cell_rise ("del_1_2_2")',
                      "cell (case_buf) / pin (X) / timing [1] / cell_fall (del_1_2_2)"),
    "cell name":     ('cell ("case_buf")', 'cell ("case_buf2")', "cell (case_buf)"),
    "pin name":      ('pin ("S")', 'pin ("B")', "cell (case_mux) / pin (S)"),
    "timing dropped": (TEXT[TEXT.index("            timing () {\n                cell_rise", TEXT.index('when : "!S"')):
                            TEXT.index('when : "A";') + len('when : "A";\n            }\n')], "",
                       f"{MUX_Y} / timing [2]"),
}


def changed(name):
    old, new, _ = CHANGES[name]
    assert TEXT.count(old) == 1, name
    return TEXT.replace(old, new)


def starts(lines, path):
    return [line for line in lines if line.startswith(path + ":") or line.startswith(path + " ")]


# --- Unchanged ---------------------------------------------------------------

def test_same_text_has_no_difference_in_any_reader():
    assert tree_differences(parse_text(TEXT), parse_text(TEXT)) == []
    assert their_differences(parse_liberty(TEXT), parse_liberty(TEXT)) == []
    assert item_differences(items(parse_text(TEXT)), their_items(parse_liberty(TEXT))) == []


def test_items_cover_every_named_kind():
    found = items(parse_text(TEXT))
    assert found.kinds["cell"] == 2 and found.kinds["pin"] == 5 and found.kinds["timing"] == 3
    assert found.tables() == 5
    assert found[f"{MUX_Y} / timing [1] / when"] == "!S"
    assert found[f"{MUX_Y} / timing [2] / related_pin"] == "S"
    assert found[f"{MUX_Y} / function"] == "(A&!S) | (!A&S)"
    assert found[f"{MUX_Y} / timing [1] / cell_rise (del_1_2_2) / values"].tolist() == [[0.031, 0.842],
                                                                                        [0.196, 1.173]]


# --- Each change, in each reader and in both orders ----------------------------

@pytest.mark.parametrize("name", sorted(CHANGES))
def test_change_is_reported_by_path_in_tavis(name):
    path = CHANGES[name][2]
    assert starts(tree_differences(parse_text(TEXT), parse_text(changed(name))), path)
    assert starts(tree_differences(parse_text(changed(name)), parse_text(TEXT)), path)


@pytest.mark.parametrize("name", sorted(CHANGES))
def test_change_is_reported_by_path_in_liberty_parser(name):
    path = CHANGES[name][2]
    assert starts(their_differences(parse_liberty(TEXT), parse_liberty(changed(name))), path)
    assert starts(their_differences(parse_liberty(changed(name)), parse_liberty(TEXT)), path)


@pytest.mark.parametrize("name", sorted(CHANGES))
def test_change_is_reported_by_path_between_readers(name):
    path = CHANGES[name][2]
    ours, theirs = parse_text(TEXT), parse_liberty(changed(name))
    assert starts(item_differences(items(ours), their_items(theirs)), path)
    ours, theirs = parse_text(changed(name)), parse_liberty(TEXT)
    assert starts(item_differences(items(ours), their_items(theirs)), path)


def test_missing_item_names_the_side_it_is_on():
    found = tree_differences(parse_text(TEXT), parse_text(changed("pin name")), ("original", "re-read"))
    assert "cell (case_mux) / pin (S): only in the original" in found
    assert "cell (case_mux) / pin (B): only in the re-read" in found


def test_table_value_is_reported_with_its_place():
    ours, theirs = parse_text(TEXT), parse_liberty(changed("value"))
    line, = starts(item_differences(items(ours), their_items(theirs)), CHANGES["value"][2])
    assert line.endswith("1.266 against 1.267 at [1, 1]")


# --- What only the full comparison of one reader sees -----------------------

def test_number_text_is_seen_by_tavis_alone():
    text = TEXT.replace("area : 8.7500000000;", "area : 8.75;")
    assert tree_differences(parse_text(TEXT), parse_text(text)) == [
        "cell (case_mux) / area: 8.7500000000 against 8.75"]
    assert their_differences(parse_liberty(TEXT), parse_liberty(text)) == []


def test_quotes_and_order_are_seen_by_both_full_comparisons():
    quoted = TEXT.replace('timing_sense : "non_unate";', "timing_sense : non_unate;")
    assert starts(tree_differences(parse_text(TEXT), parse_text(quoted)), f"{MUX_Y} / timing [2] / timing_sense")
    assert starts(their_differences(parse_liberty(TEXT), parse_liberty(quoted)),
                  f"{MUX_Y} / timing [2] / timing_sense")

    swapped = TEXT.replace('            capacitance : 0.0034000000;\n            direction : "input";',
                           '            direction : "input";\n            capacitance : 0.0034000000;')
    assert tree_differences(parse_text(TEXT), parse_text(swapped)) == [
        "cell (case_mux) / pin (S) / capacitance: items in another order from here"]
    assert their_differences(parse_liberty(TEXT), parse_liberty(swapped)) == [
        "cell (case_mux) / pin (S) / capacitance: items in another order from here"]


def test_attribute_moved_past_a_group_is_seen_by_tavis():
    # liberty-parser keeps attributes and groups apart, so only TAVIS sees this
    moved = TEXT.replace('        area : 3.7500000000;\n        pin ("A") {\n            capacitance : 0.0023000000;\n'
                         '            direction : "input";\n        }\n',
                         '        pin ("A") {\n            capacitance : 0.0023000000;\n'
                         '            direction : "input";\n        }\n        area : 3.7500000000;\n')
    assert moved != TEXT
    assert tree_differences(parse_text(TEXT), parse_text(moved)) == [
        "cell (case_buf) / area: items in another order from here"]


def test_define_is_compared():
    text = TEXT.replace("define(def_sim_opt,library,string);", "define(def_sim_opt,library,float);")
    assert tree_differences(parse_text(TEXT), parse_text(text)) == [
        "define (def_sim_opt, library): (def_sim_opt, library, string) against (def_sim_opt, library, float)"]
    assert starts(their_differences(parse_liberty(TEXT), parse_liberty(text)), "define (def_sim_opt, library)")


def test_other_library_name_is_one_difference():
    text = TEXT.replace('library ("case_arcs")', 'library ("case_other")')
    assert tree_differences(parse_text(TEXT), parse_text(text)) == [
        "top: library (case_arcs) against library (case_other)"]
    assert their_differences(parse_liberty(TEXT), parse_liberty(text)) == [
        "top: library (case_arcs) against library (case_other)"]


# --- Group arguments ---------------------------------------------------------

# Labels drop quotes and join arguments, so the arguments are compared whole
@pytest.mark.parametrize("old, new", [
    ('output_current_template ("ccs_template")', "output_current_template (ccs_template)"),
    ('lu_table_template ("del_1_2_2")', 'lu_table_template ("del_1_2_2", "x")'),
])
def test_group_arguments_are_compared_whole(old, new):
    text = TEXT.replace(old, new)
    path = new.split(" (")[0]
    assert starts(tree_differences(parse_text(TEXT), parse_text(text)), path)
    assert starts(their_differences(parse_liberty(TEXT), parse_liberty(text)), path)


def test_merged_arguments_are_seen_in_both_full_comparisons():
    # ff ("IQ", "IQ_N") written as ff ("IQ, IQ_N") gets the same label
    original = TEXT.replace('    cell ("case_buf") {\n', '    cell ("case_buf") {\n        ff ("IQ", "IQ_N") {\n'
                            '            next_state : "A";\n        }\n')
    merged = original.replace('ff ("IQ", "IQ_N")', 'ff ("IQ, IQ_N")')
    assert tree_differences(parse_text(original), parse_text(merged)) == [
        'cell (case_buf) / ff (IQ, IQ_N): arguments ("IQ", "IQ_N") against ("IQ, IQ_N")']
    assert their_differences(parse_liberty(original), parse_liberty(merged)) == [
        'cell (case_buf) / ff (IQ, IQ_N): arguments ("IQ", "IQ_N") against ("IQ, IQ_N")']


# --- Unreadable tables ------------------------------------------------------

def test_table_that_is_not_a_number_list_fails_with_file_and_line():
    # unquoted numbers parse in both readers but are no table string
    text = TEXT.replace('index_3("0.0200000000, 0.0250000000, 0.0310000000");',
                        "index_3(0.0200000000, 0.0250000000, 0.0310000000);")
    with pytest.raises(LibertyError, match=r"^case\.lib:43: row 1 is Number"):
        items(parse_text(text, "case.lib"))


def test_ragged_table_fails_in_tavis_and_differs_in_liberty_parser():
    text = TEXT.replace('"0.1960000000, 1.1730000000"', '"0.1960000000"')
    with pytest.raises(LibertyError, match="unequal length"):
        items(parse_text(text, "case.lib"))
    path = f"{MUX_Y} / timing [1] / cell_rise (del_1_2_2) / values"
    assert their_items(parse_liberty(text))[path].startswith("unreadable table")
    line, = starts(item_differences(items(parse_text(TEXT)), their_items(parse_liberty(text))), path)
    assert line.startswith(f"{path}: table of shape (2, 2) against \"unreadable table")


# --- Forms the two readers hold apart ---------------------------------------

@pytest.mark.parametrize("old, new", [
    ('related_pin : "S";', 'related_pin("S", 1.0);'),
    ('when : "!S";', "when : A+S;"),
    ('when : "!S";', "when : A + S;"),
])
def test_other_forms_read_alike(old, new):
    text = TEXT.replace(old, new)
    assert item_differences(items(parse_text(text)), their_items(parse_liberty(text))) == []


# Listed miss: no kit corner has a group argument with a unit
@pytest.mark.xfail(strict=True, reason="project:open:compare-unit-argument")
def test_group_argument_with_a_unit_reads_alike():
    text = TEXT.replace('output_current_rise () {', 'output_current_rise (1ns) {')
    assert item_differences(items(parse_text(text)), their_items(parse_liberty(text))) == []
