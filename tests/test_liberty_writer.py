# ---------------------------------------------------------------------------
# test_liberty_writer.py  Round trip, number text and safe writes
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from tavis.liberty import Attribute, Group, LibertyError, Number, Table, dumps, parse_file, parse_text, write_file

CASE = Path(__file__).parent / "cases" / "liberty" / "small.lib"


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
    assert text.startswith('library ("case_tt_025C_1v80") {\n    define(def_sim_opt,library,string);\n')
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
