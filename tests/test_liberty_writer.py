# ---------------------------------------------------------------------------
# test_liberty_writer.py  Round trip, other readers and safe writes
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest
from liberty.parser import LibertyParserError, parse_liberty

from tavis.liberty import (Attribute, Group, LibertyError, Library, Number, Table, Word, dumps, load_library,
                           parse_file, parse_text, write_file)

CASES = Path(__file__).parent / "cases" / "liberty"
CASE = CASES / "small.lib"
BUS_CASE = CASES / "bus.lib"
CASE_COMMENT = "/* Small Liberty case with its own numbers, laid out like the kit files */\n"


def number_texts(group):
    texts = [value.text for value in group.args if isinstance(value, Number)]
    for item in group.items:
        if isinstance(item, Group):
            texts += number_texts(item)
        else:
            values = item.value if item.complex else (item.value,)
            texts += [value.text for value in values if isinstance(value, Number)]
    return texts


def test_case_file_round_trip(tmp_path):
    original = parse_file(CASE)
    path = write_file(original, tmp_path / "small.lib")
    again = parse_file(path)

    assert again == original
    assert number_texts(again) == number_texts(original)
    assert "80.00000000" in number_texts(again)
    assert dumps(again) == path.read_text()


def test_equality_sees_number_text():
    assert parse_text("library (x) { a : 1.0; }") != parse_text("library (x) { a : 1.00; }")
    assert parse_text('library (x) { a : "1.0"; }') != parse_text("library (x) { a : 1.0; }")


def test_layout_follows_the_kit():
    text = dumps(parse_file(CASE))
    assert text.startswith(CASE_COMMENT + 'library ("case_tt_025C_1v80") {\n'
                           '    define(def_sim_opt,library,string);\n')
    assert '    capacitive_load_unit(1.0000000000, "pf");\n' in text
    assert '    default_wire_load_mode : top;\n' in text
    assert ('                    values("0.0140000000, 0.0450000000, 0.6100000000", \\\n'
            '                        "0.0310000000, 0.2270000000, 1.2010000000");\n') in text
    assert '        timing () {\n' in text
    assert text.endswith("    }\n\n}\n")


def test_new_numbers_use_the_shortest_exact_text():
    library = parse_file(CASE)
    library.set("nom_voltage", 0.1 + 0.2)
    library.set("revision", 3)
    assert "    nom_voltage : 0.30000000000000004;\n" in dumps(library)
    assert "    revision : 3;\n" in dumps(library)

    table = Table(library.find("cell", "case_inv").find("pin", "Y").groups("timing")[0].groups("cell_rise")[0])
    table.replace([0.01, 1.5], [0.0005, 0.01, 0.18], [[1 / 3, 0.5, 2.0], [1e-05, 0.25, 7.0]])
    text = dumps(library)
    assert ('                    index_1("0.01, 1.5");\n'
            '                    index_2("0.0005, 0.01, 0.18");\n'
            '                    values("0.3333333333333333, 0.5, 2.0", \\\n'
            '                        "1e-05, 0.25, 7.0");\n') in text
    assert parse_text(text).find("cell", "case_inv") == library.find("cell", "case_inv")


def test_bad_values_string_writes_nothing(tmp_path):
    library = parse_file(CASE)
    path = tmp_path / "kept.lib"
    write_file(library, path)
    before = path.read_text()

    table = library.find("cell", "case_and2").find("pin", "X").groups("timing")[0].groups("cell_rise")[0]
    table.set("values", ["0.05, 0.09, 1.1", "0.21, 0.01x2, 1.75"], complex=True)
    with pytest.raises(LibertyError, match=r"small\.lib:\d+: refusing to write 'values'"):
        write_file(library, path)
    with pytest.raises(LibertyError):
        write_file(library, tmp_path / "new.lib")

    assert path.read_text() == before
    assert sorted(item.name for item in tmp_path.iterdir()) == ["kept.lib"]


def test_unwritable_value_is_refused():
    group = Group("library", ["x"], [Attribute("a", object())])
    with pytest.raises(LibertyError, match="'a' holds object"):
        dumps(group)
    with pytest.raises(LibertyError, match="bare quote"):
        dumps(Group("library", ["x"], [Attribute("a", 'say "hi"')]))


def test_non_finite_number_is_refused():
    with pytest.raises(LibertyError, match="'nom_voltage' holds float nan"):
        dumps(Group("library", ["x"], [Attribute("nom_voltage", float("nan"))]))


# --- Bare values read by other tools -----------------------------------------

BUS_PINS = "pins CLK Q Q[0] Q[1]\n"


def opensta_read(path, folder):
    """Exit code and whole output of OpenSTA reading one library."""
    script = folder / f"read_{path.name}.tcl"
    script.write_text(f"read_liberty {{{path}}}\n"
                      "set names {}\n"
                      "foreach pin [get_lib_pins bus_case/case_div/*] { lappend names [get_name $pin] }\n"
                      "puts \"pins [join [lsort $names] { }]\"\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def reference_bus_type(path):
    cell, = parse_liberty(path.read_text()).get_groups("cell")
    bus, = cell.get_groups("bus")
    return bus["bus_type"]


def test_bus_type_path_reads_back_in_other_tools(tmp_path):
    library = parse_file(BUS_CASE)
    bus = library.find("cell", "case_div").find("bus", "Q")
    assert bus.get("bus_type") == Word("div/u_div/QInv") and type(bus.get("bus_type")) is Word

    written = write_file(library, tmp_path / "written.lib")
    assert "            bus_type : div/u_div/QInv;\n" in written.read_text()

    # TAVIS reading its own output cannot see this fault
    for path in (BUS_CASE, written):
        assert reference_bus_type(path) == "div/u_div/QInv", path
        assert opensta_read(path, tmp_path) == (0, BUS_PINS), path


@pytest.mark.parametrize("value", ["div / u_div / QInv", "div/u_div/QNone"])
def test_other_tools_catch_a_bad_bus_type(tmp_path, value):
    path = tmp_path / "bad.lib"
    path.write_text(BUS_CASE.read_text().replace("bus_type : div/u_div/QInv;", f"bus_type : {value};"))
    assert value in path.read_text()

    code, output = opensta_read(path, tmp_path)
    assert output != BUS_PINS
    if " " in value:
        assert code != 0 and "syntax error" in output
        with pytest.raises(LibertyParserError, match="/QInv"):
            parse_liberty(path.read_text())
    else:
        assert "Warning" in output and "QNone not found" in output


# --- Leading comment ---------------------------------------------------------

def leading_text(path):
    data = path.read_bytes()
    return data[:data.index(b"library (")].decode()


def test_leading_comment_is_written_byte_for_byte(tmp_path):
    leading = leading_text(BUS_CASE)
    assert leading.startswith("/*\n * Bus case") and leading.endswith("*/\n\n")
    library = parse_file(BUS_CASE)
    assert library.leading_comment == leading

    path = write_file(library, tmp_path / "bus.lib")
    assert path.read_bytes().startswith(leading.encode() + b"library (bus_case) {\n")
    assert path.read_bytes() == BUS_CASE.read_bytes()
    assert parse_file(path).leading_comment == leading

    # the caller's comment follows the leading block
    path = write_file(library, tmp_path / "noted.lib", "Characterised at tt_025C_1v80")
    assert path.read_text().startswith(leading + "/* Characterised at tt_025C_1v80 */\nlibrary (bus_case) {\n")


def test_file_without_leading_comment_gains_none(tmp_path, reference):
    library = parse_text("\n  \tlibrary (x) {\n    /* inside */\n    a : 1;\n}\n")
    assert library.leading_comment is None
    assert dumps(library) == "library (x) {\n    a : 1;\n}\n"
    path = write_file(library, tmp_path / "x.lib", "note")
    assert path.read_text() == "/* note */\nlibrary (x) {\n    a : 1;\n}\n"

    assert reference.group.leading_comment is None
    text = dumps(reference.subset(["sky130_fd_sc_hd__inv_1"]).group)
    assert text.startswith('library ("sky130_fd_sc_hd__tt_025C_1v80") {\n')


def test_copy_and_subset_keep_leading_comment(tmp_path):
    leading = leading_text(BUS_CASE)
    library = load_library(BUS_CASE)
    copy = library.group.copy()
    assert copy.leading_comment == leading

    part = library.subset(["case_div"])
    assert part.group.leading_comment == leading
    path = write_file(part.group, tmp_path / "part.lib")
    assert path.read_text().startswith(leading + "library (bus_case) {\n")

    part = Library(parse_file(CASE)).subset(["case_and2"])
    assert dumps(part.group).startswith(CASE_COMMENT + 'library ("case_tt_025C_1v80") {\n')

    # like every other comment, it is not part of equality
    copy.leading_comment = None
    assert copy == library.group


def test_closed_line_comment_is_accepted():
    library = parse_text("library (x) {\n    a : 1;\n}\n")
    library.leading_comment = "// licence\n"
    assert dumps(library) == "// licence\nlibrary (x) {\n    a : 1;\n}\n"
    assert parse_text(dumps(library)).leading_comment == "// licence\n"


@pytest.mark.parametrize("block", ["// licence", "/* licence", "licence\n", "/* a */ b */\n", "\\\n", 5])
def test_garbled_leading_comment_is_refused(tmp_path, block):
    library = parse_file(BUS_CASE)
    library.leading_comment = block
    with pytest.raises(LibertyError, match=r"bus\.lib:9: leading comment of 'library' is not only comments"):
        write_file(library, tmp_path / "bad.lib")
    with pytest.raises(LibertyError):
        dumps(library)
    assert list(tmp_path.iterdir()) == []
