# ---------------------------------------------------------------------------
# test_anchors.py  Anchor corners of a flow configuration
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from tavis.config import ConfigError, check_corners, corner_name, load_config

CASE = Path(__file__).parent / "cases" / "config" / "anchors.toml"


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "anchors.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("vdd, temp, name", [(1.0, -40, "tt_n40C_1v00"), (1.8, 25, "tt_025C_1v80"),
                                             (1.62, 125, "tt_125C_1v62"), (1.05, 60, "tt_060C_1v05"),
                                             (1.18, -15, "tt_n15C_1v18"), (1.35, 0, "tt_000C_1v35")])
def test_names_follow_the_kit(vdd, temp, name):
    assert corner_name("tt", vdd, temp) == name


@pytest.mark.parametrize("vdd, temp", [(1.625, 25), (1.8, 25.5)])
def test_corner_off_the_naming_steps_fails(vdd, temp):
    with pytest.raises(ConfigError, match="no corner name"):
        corner_name("tt", vdd, temp)


def test_every_supply_at_every_temperature():
    config = load_config(CASE)
    assert [anchor.name for anchor in config.anchors] == ["tt_n40C_1v00", "tt_025C_1v00", "tt_n40C_1v80",
                                                          "tt_025C_1v80"]
    assert config.anchor_cells == ("inv_1",)


def test_step_along_inverse_temperature_is_the_flows_own(tmp_path):
    assert load_config(CASE).step == "polynomial"
    config = load_config(variant(tmp_path, "temp    = [-40, 25]", 'temp    = [-40, 25]\nstep    = "makima"'))
    assert config.step == "makima"


def test_anchor_at_a_written_corner_is_that_corner():
    config = load_config(CASE)
    found = [(corner.name, cells) for corner, cells in config.characterised()]
    assert found == [("tt_025C_1v80", ("inv_1", "mux2i_1")), ("tt_n40C_1v00", ("inv_1",)),
                     ("tt_025C_1v00", ("inv_1",)), ("tt_n40C_1v80", ("inv_1",))]
    assert config.characterised()[0][0] == config.corners[0]


def test_no_anchors_leaves_the_written_corners(tmp_path):
    text = CASE.read_text()
    path = tmp_path / "bare.toml"
    path.write_text(text[:text.index("[anchors]")] + text[text.index("[[corner]]"):])
    config = load_config(path)
    assert config.anchors == () and config.characterised() == [(config.corners[0], ("inv_1", "mux2i_1"))]


@pytest.mark.parametrize("old, new, words", [
    ('cells   = ["inv_1"]', 'cells   = ["nor3_2"]', ":8: anchor cells 'nor3_2' is not a cell of cells"),
    ("vdd     = [1.00, 1.80]", "vdd     = [1.00, 1.00]", ":10: anchor vdd repeats a value"),
    ("temp    = [-40, 25]", 'temp    = ["cold"]', ":11: anchor temp 'cold' is not a number"),
    ("temp    = [-40, 25]", "temp    = []", ":11: anchor temp must be a list of one or more"),
    ('process = "tt"\nvdd     = [1.00', "vdd     = [1.00", ":8: [anchors] needs exactly"),
    ("vdd     = [1.00, 1.80]", "vdd     = [1.005]", ":10: 1.005 V, -40 C has no corner name"),
    ("temp    = [-40, 25]", 'temp    = [-40, 25]\nstep    = "spline"',
     ":12: anchor step 'spline' is none of polynomial, pchip, akima, makima"),
    ("temp    = [-40, 25]", 'temp    = [-40, 25]\nsteps   = "akima"', ":8: [anchors] needs exactly"),
])
def test_bad_anchor_table_names_its_line(tmp_path, old, new, words):
    path = variant(tmp_path, old, new)
    with pytest.raises(ConfigError) as raised:
        load_config(path)
    assert str(raised.value).startswith(f"{path}{words}"), raised.value


@pytest.mark.parametrize("old, new, words", [
    ("temp    = [-40, 25]", "temp    = [-41, 25]", ":11: anchor tt_n41C_1v00: -41 C is outside"),
    ("vdd     = [1.00, 1.80]", "vdd     = [1.00, 1.96]", ":10: anchor tt_n40C_1v96: supply 1.96 V is above"),
    ('process = "tt"\nvdd     = [1.00', 'process = "nokit"\nvdd     = [1.00',
     ":9: anchor nokit_n40C_1v00: process 'nokit' names no section"),
])
def test_anchor_the_kit_cannot_run_is_refused(kit, tmp_path, old, new, words):
    path = variant(tmp_path, old, new)
    with pytest.raises(ConfigError) as raised:
        check_corners(load_config(path), kit)
    assert str(raised.value).startswith(f"{path}{words}"), raised.value


# --- Held-out corners ----------------------------------------------------------

HELD_OUT = '''
[[corner]]
name     = "tt_000C_1v65"
process  = "tt"
vdd      = 1.65
temp     = 0
held_out = true
'''


def held_out(tmp_path, corner=HELD_OUT):
    path = tmp_path / "held_out.toml"
    path.write_text(CASE.read_text() + corner)
    return path


def test_held_out_corner_runs_its_anchor_cells_and_writes_only_them(tmp_path):
    config = load_config(held_out(tmp_path))
    assert config.held_out == {"tt_000C_1v65"}
    runs = dict((corner.name, cells) for corner, cells in config.characterised())
    assert runs["tt_000C_1v65"] == ("inv_1",)
    assert config.written_cells(config.corners[1]) == ("inv_1",)
    assert config.written_cells(config.corners[0]) == ("inv_1", "mux2i_1")


def test_written_corner_between_anchors_runs_every_cell_for_its_points_between(tmp_path):
    config = load_config(held_out(tmp_path, HELD_OUT.replace("held_out = true\n", "")))
    runs = dict((corner.name, cells) for corner, cells in config.characterised())
    assert runs["tt_000C_1v65"] == ("inv_1", "mux2i_1") and config.held_out == frozenset()


@pytest.mark.parametrize("old, new, words", [
    ("vdd      = 1.65\ntemp     = 0", "vdd      = 1.80\ntemp     = -40", ":24: held-out corner tt_000C_1v65 is the "
                                                                           "anchor tt_n40C_1v80"),
    ("vdd      = 1.65", "vdd      = 1.81", ":22: held-out corner tt_000C_1v65 at 1.81 V is outside the anchors' "
                                           "span, 1 V to 1.8 V"),
    ("vdd      = 1.65", "vdd      = 0.99", ":22: held-out corner tt_000C_1v65 at 0.99 V is outside"),
    ("held_out = true", 'held_out = "yes"', ":24: corner tt_000C_1v65: held_out must be true or false"),
    ("held_out = true", "held_out = true\nspare = 1", ":20: corner tt_000C_1v65 needs exactly"),
])
def test_bad_held_out_corner_names_its_line(tmp_path, old, new, words):
    path = held_out(tmp_path, HELD_OUT.replace(old, new))
    with pytest.raises(ConfigError) as raised:
        load_config(path)
    assert str(raised.value).startswith(f"{path}{words}"), raised.value


def test_held_out_corner_without_anchors_fails(tmp_path):
    text = CASE.read_text()
    path = tmp_path / "bare.toml"
    path.write_text(text[:text.index("[anchors]")] + text[text.index("[[corner]]"):] + HELD_OUT)
    with pytest.raises(ConfigError, match="no \\[anchors\\] to scale from"):
        load_config(path)


# --- Left-out cells ------------------------------------------------------------

def test_left_out_cell_is_run_but_not_written(tmp_path):
    config = load_config(held_out(tmp_path, HELD_OUT + 'left_out = ["inv_1"]\n'))
    corner = config.corners[1]
    assert config.corner_cells(corner) == ("inv_1",) and config.written_cells(corner) == ()
    assert dict((c.name, cells) for c, cells in config.characterised())["tt_000C_1v65"] == ("inv_1",)


@pytest.mark.parametrize("value, words", [('"inv_1"', "left_out must be a list of cells"),
                                          ('["nor3_2"]', "left_out nor3_2 is not a cell of this corner")])
def test_bad_left_out_names_its_line(tmp_path, value, words):
    path = held_out(tmp_path, HELD_OUT + f"left_out = {value}\n")
    with pytest.raises(ConfigError) as raised:
        load_config(path)
    assert str(raised.value).startswith(f"{path}:25: corner tt_000C_1v65: {words}"), raised.value


def test_corner_of_another_process_than_the_anchors_is_refused(kit, tmp_path):
    path = variant(tmp_path, 'name    = "tt_025C_1v80"\nprocess = "tt"', 'name    = "ff_025C_1v80"\nprocess = "ff"')
    with pytest.raises(ConfigError, match="corner ff_025C_1v80 is ff, but its anchor cells have anchors of tt only"):
        check_corners(load_config(path), kit)


def test_left_out_cell_the_held_out_corner_does_not_hold_is_refused(tmp_path):
    path = held_out(tmp_path, HELD_OUT + 'left_out = ["mux2i_1"]\n')
    with pytest.raises(ConfigError, match="left_out mux2i_1 is not a cell of this corner"):
        load_config(path)


def test_unwritten_corner_writes_no_cell_but_keeps_its_runs(tmp_path):
    config = load_config(held_out(tmp_path, HELD_OUT + "write    = false\n"))
    corner = config.corners[1]
    assert config.written_cells(corner) == () and config.corner_cells(corner) == ("inv_1",)
    assert dict((c.name, cells) for c, cells in config.characterised())["tt_000C_1v65"] == ("inv_1",)


# --- Listed points -------------------------------------------------------------

POINT = """
[[point]]
corner      = "tt_000C_1v65"
cell        = "inv_1"
related_pin = "A"
slew        = 1.075371
load        = 0.0005
"""


def test_listed_point_is_kept(tmp_path):
    config = load_config(held_out(tmp_path, HELD_OUT + POINT))
    point, = config.points
    assert (point.corner, point.cell, point.related_pin, point.slew, point.load) == ("tt_000C_1v65", "inv_1", "A",
                                                                                     1.075371, 0.0005)


@pytest.mark.parametrize("old, new, words", [
    ('"tt_000C_1v65"\ncell', '"tt_001C_1v65"\ncell', "'tt_001C_1v65' is no configured corner"),
    ('"inv_1"', '"mux2i_1"', "'mux2i_1' is not a cell of tt_000C_1v65"),
    ('"A"', "1", "related_pin must be a pin name"),
    ("1.075371", "-1.075371", "slew must be a positive number"),
    ("0.0005", '"small"', "load must be a positive number"),
    ("load        = 0.0005\n", "", "a point needs exactly"),
])
def test_bad_listed_point_fails(tmp_path, old, new, words):
    path = held_out(tmp_path, HELD_OUT + POINT.replace(old, new))
    with pytest.raises(ConfigError, match=words):
        load_config(path)


def test_held_out_corner_past_the_models_is_refused(kit, tmp_path):
    path = held_out(tmp_path, HELD_OUT.replace('"tt_000C_1v65"', '"tt_126C_1v65"').replace("temp     = 0",
                                                                                           "temp     = 126"))
    with pytest.raises(ConfigError, match="126 C is outside -40 C to 125 C"):
        check_corners(load_config(path), kit)


def test_listed_points_that_are_no_tables_fail(tmp_path):
    for text in ("point = 1\n", "point = [1, 2]\n"):
        path = tmp_path / "points.toml"
        path.write_text(text + CASE.read_text())
        with pytest.raises(ConfigError, match=r"point must be \[\[point\]\] tables"):
            load_config(path)
