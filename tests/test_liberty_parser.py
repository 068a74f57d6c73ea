# ---------------------------------------------------------------------------
# test_liberty_parser.py  Grammar coverage and parse errors
# ---------------------------------------------------------------------------

import re

import numpy as np
import pytest

from tavis.liberty import Attribute, Group, LibertyError, Number, Table, Word, parse_file, parse_text

FORMS = r'''library (demo) {
    define(def_sim_opt,library,string);
    technology("cmos");
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("VPWR", 1.8);
    delay_model : "table_lookup";
    default_wire_load_mode : top
    slope : 8.3631 ;
    scale : VDD * 0.5 + 1;
    logic : "A & B";
    /* block
       comment */
    statetable ("CLK GATE","M0") {
        table : "L L : - : L,L H : - : H";
    }
    timing () {
        // line comment
        cell_rise (del_1_2_3) {
            index_1("0.01, 1.5");
            values("0.1, 0.2", \
                "0.3, 4e-1");
        }
    }
}
'''


def test_every_form_is_read_in_source_order():
    library = parse_text(FORMS, "forms.lib")
    assert library.kind == "library" and library.args == [Word("demo")]
    names = [item.name if isinstance(item, Attribute) else item.kind for item in library.items]
    assert names == ["define", "technology", "capacitive_load_unit", "voltage_map", "delay_model",
                     "default_wire_load_mode", "slope", "scale", "logic", "statetable", "timing"]

    define = library.attribute("define")
    assert define.complex and define.value == ("def_sim_opt", "library", "string")
    assert all(type(value) is Word for value in define.value)
    assert library.get("capacitive_load_unit") == (1.0, "pf")
    assert library.get("capacitive_load_unit")[0].text == "1.0000000000"
    assert library.get("default_wire_load_mode") == Word("top")
    assert library.get("slope").text == "8.3631"
    assert library.get("scale") == Word("VDD * 0.5 + 1")
    assert library.get("logic") == "A & B"
    assert library.find("statetable", "CLK GATE").args == ["CLK GATE", "M0"]

    timing = library.groups("timing")[0]
    assert timing.args == []
    table = timing.find("cell_rise", "del_1_2_3")
    assert table.get("values") == ("0.1, 0.2", "0.3, 4e-1")


def test_lines_follow_comments_and_continuations():
    library = parse_text(FORMS, "forms.lib")
    assert library.find("statetable", "CLK GATE").line == 13
    table = library.groups("timing")[0].groups()[0]
    assert table.line == 18
    assert table.attribute("values").line == 20
    assert library.source == "forms.lib"


def test_bare_expression_keeps_its_source_text():
    library = parse_text("library (x) {\n    bus_type : div/u_div/QInv;\n    scale : VDD*0.5 + 1;\n"
                         "    offset : 0.50 -x;\n    label : \"a\"+b;\n    count : 0.50;\n}\n")
    assert library.get("bus_type") == "div/u_div/QInv"
    assert library.get("scale") == "VDD*0.5 + 1"
    assert library.get("offset") == "0.50 -x"
    assert library.get("label") == '"a"+b'
    assert all(type(library.get(name)) is Word for name in ("bus_type", "scale", "offset", "label"))
    assert type(library.get("count")) is Number and library.get("count").text == "0.50"


LEADING = {
    "block": ("/* licence\n * notice */\n\n", 4),
    "mixed": ("/* licence */\n// tool note\n  ", 3),
    "crlf": ("/* licence */\r\n\r\n", 3),
}


@pytest.mark.parametrize("name", sorted(LEADING))
def test_leading_comment_is_kept_as_read(name):
    block, line = LEADING[name]
    library = parse_text(block + "library (x) {\n    a : 1;\n}\n")
    assert library.leading_comment == block
    assert library.line == line


@pytest.mark.parametrize("text", [
    "library (x) {\n    a : 1;\n}\n",
    "\n \t\nlibrary (x) {\n    a : 1;\n}\n",
    "library (x) {\n    /* inside */\n    a : 1;\n}\n/* after */\n",
    "/* licence */\n\\\nlibrary (x) {\n    a : 1;\n}\n",
])
def test_leading_comment_needs_comments_alone(text):
    assert parse_text(text).leading_comment is None


def test_values_are_decoded_on_first_access_only():
    library = parse_text(FORMS)
    values = library.groups("timing")[0].groups()[0].attribute("values")
    assert values._numbers is None
    first = values.numbers()
    np.testing.assert_array_equal(first, [[0.1, 0.2], [0.3, 0.4]])
    assert values.numbers() is first


def test_tree_helpers():
    group = Group("pin", ["A"], [Attribute("direction", "input"), Group("timing")])
    assert group.get("direction") == "input"
    assert group.get("function", None) is None
    with pytest.raises(KeyError, match="function"):
        group.get("function")

    group.set("direction", "output")
    group.set("capacitance", 0.5)
    assert [item.name for item in group.items if isinstance(item, Attribute)] == ["direction", "capacitance"]
    assert group.items[0].value == "output"

    assert group.remove("timing") == 1
    assert group.remove(lambda item: item.name == "capacitance") == 1
    assert group.items == [Attribute("direction", "output")]


# --- Bad input ---------------------------------------------------------------

BAD = {
    "unbalanced": ('library (x) {\n    cell (a) {\n        area : 1;\n\n}\n', 5, "unbalanced brace"),
    "extra_brace": ('library (x) {\n    area : 1;\n}\n}\n', 4, "unbalanced brace"),
    "unterminated": ('library (x) {\n    a : 1;\n    b : "abc;\n    c : 2;\n}\n', 3, "unterminated string"),
    "truncated": ('library (x) {\n    cell (a) {\n        values("0.1, 0.2", \\\n            "0.3', 4,
                  "unterminated string"),
    "truncated_group": ('library (x) {\n    cell (a) {\n        area : 1;\n', 3, "truncated"),
    "spice": ('* inverter deck\n.subckt inv A Y VPWR VGND\n.ends\n', 1, "not Liberty"),
    "stray_attribute": ('area : 1;\n', 1, "single top-level library group"),
    "empty": ('', 1, "empty file"),
    "bad_number": ('library (x) {\n    cell_rise (t) {\n        values("0.1, 0.2", \\\n'
                   '            "0.3, 0.4.1");\n    }\n}\n', 4, "bad number '0.4.1' in row 2 of 'values'"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_input_names_file_and_line(tmp_path, name):
    text, line, words = BAD[name]
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    with pytest.raises(LibertyError) as error:
        parse_file(path)
    message = str(error.value)
    assert message.startswith(f"{path}:{line}:"), message
    assert words in message


def test_open_group_is_named_when_a_brace_is_missing():
    text, _, _ = BAD["truncated_group"]
    with pytest.raises(LibertyError, match="group 'cell' opened at line 2"):
        parse_text(text, "cut.lib")


def test_undecodable_byte_names_its_line(tmp_path):
    path = tmp_path / "latin1.lib"
    path.write_bytes(b'library (x) {\n    cell (a) {\n        area : 1; /* 2\xb5m */\n    }\n}\n')
    with pytest.raises(LibertyError) as error:
        parse_file(path)
    assert str(error.value) == f"{path}:3: not Liberty text, undecodable byte"


def test_missing_file_names_the_path(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match=re.escape(str(path))):
        parse_file(path)


def test_bad_number_in_values_fails_at_parse_on_its_row_line():
    text = ('library (x) {\n    cell_rise (t) {\n        index_1("0.01, 1.5");\n'
            '        values("0.01, 0.02", \\\n            "0.01x2, 0.04");\n    }\n}\n')
    with pytest.raises(LibertyError, match=r"^bad_values\.lib:5: bad number '0\.01x2' in row 2 of 'values'$"):
        parse_text(text, "bad_values.lib")


def _table(*lines):
    return "library (x) {\n    cell_rise (t) {\n" + "".join(line + "\n" for line in lines) + "    }\n}\n"


# name: (text, message), where the message names the line the bad row starts on
BAD_ROWS = {
    "first_row": (_table('        values("0.1, 0.2x", \\', '            "0.3, 0.4");'),
                  r"rows\.lib:3: bad number '0\.2x' in row 1 of 'values'"),
    "last_row": (_table('        values("0.1, 0.2", \\', '            "0.3, 0.4", \\', '            "0.5, -");'),
                 r"rows\.lib:5: bad number '-' in row 3 of 'values'"),
    "both_rows": (_table('        values("0.1, x1", \\', '            "x2, 0.4");'),
                  r"rows\.lib:3: bad number 'x1' in row 1 of 'values'"),
    "two_in_a_row": (_table('        values("0.1, y1, y2");'),
                     r"rows\.lib:3: bad number 'y1' in row 1 of 'values'"),
    "index_1": (_table('        index_1("0.01, 1.5O");', '        values("0.1, 0.2");'),
                r"rows\.lib:3: bad number '1\.5O' in row 1 of 'index_1'"),
    "index_4": (_table('        index_4("1e");'), r"rows\.lib:3: bad number '1e' in row 1 of 'index_4'"),
    "empty_item": (_table('        values("0.1, , 0.2");'), r"rows\.lib:3: empty item in row 1 of 'values'"),
    "trailing_comma": (_table('        index_2("0.1, 0.2,");'), r"rows\.lib:3: empty item in row 1 of 'index_2'"),
    "empty_string": (_table('        index_1("");'), r"rows\.lib:3: empty item in row 1 of 'index_1'"),
    "exponent_row": (_table('        values("1.5e-3, 2e+", \\', '            "0.3, 0.4");'),
                     r"rows\.lib:3: bad number '2e\+' in row 1 of 'values'"),
    "split_row": (_table('        values("0.1, 0.2", \\', '            "0.3, \\', '            0.4y");'),
                  r"rows\.lib:4: bad number '0\.4y' in row 2 of 'values'"),
    "continuation_only": (_table('        values("0.1, \\', '            0.2");'),
                          r"rows\.lib:3: line continuation inside row 1 of 'values'"),
}


@pytest.mark.parametrize("name", sorted(BAD_ROWS))
def test_bad_table_row_fails_at_parse_on_its_row_line(name):
    text, message = BAD_ROWS[name]
    with pytest.raises(LibertyError, match=f"^{message}$"):
        parse_text(text, "rows.lib")


def test_bare_newline_in_a_number_list_is_an_unterminated_string():
    with pytest.raises(LibertyError, match=r"^rows\.lib:3: unterminated string$"):
        parse_text(_table('        values("0.1,', '            0.2");'), "rows.lib")


def test_signs_exponents_and_bare_fractions_parse():
    text = _table('        index_1(" -1.5e-3 ,+2E+1");', '        index_2("1., .5, 7");',
                  '        values("-1.5e-3, +2E+1, .5", \\', '            "0.25,\t-4, 1E3");')
    table = Table(parse_text(text).groups()[0])
    np.testing.assert_array_equal(table.index_1, [-1.5e-3, 20.0])
    np.testing.assert_array_equal(table.index_2, [1.0, 0.5, 7.0])
    np.testing.assert_array_equal(table.values, [[-1.5e-3, 20.0, 0.5], [0.25, -4.0, 1000.0]])


def test_number_lists_outside_tables_stay_strings():
    library = parse_text('library (x) {\n    label : "0.5";\n    pair("1, 2", "x");\n'
                         '    cell ("3, 4") {\n        note("a, 1");\n    }\n}\n')
    assert library.get("label") == "0.5" and type(library.get("label")) is str
    assert library.get("pair") == ("1, 2", "x")
    assert library.find("cell", "3, 4").get("note") == ("a, 1",)


def test_edited_bad_row_still_fails_on_access_at_the_attribute_line():
    library = parse_text(FORMS, "forms.lib")
    values = library.groups("timing")[0].groups()[0].attribute("values")
    values.value = ["0.1, 0.2", "0.3, 0.4z"]
    with pytest.raises(LibertyError, match=r"^forms\.lib:20: bad number '0\.4z' in row 2$"):
        values.numbers()


def test_number_keeps_its_text():
    number = Number("1.0000000000")
    assert number == 1.0 and number.text == "1.0000000000"
