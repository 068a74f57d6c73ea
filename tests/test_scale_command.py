# ---------------------------------------------------------------------------
# test_scale_command.py  tavis scale and tavis heldout on written records
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from tavis.characterise import plan
from tavis.cli import main
from tavis.liberty import load_library
from tavis.scale.model import KELVIN
from tavis.sta import read_liberty

EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
VDDS = (1.0, 1.8)
TEMPS = (-40, 25, 125)
SLEWS = [0.01, 1.5]
LOADS = [0.0005, 0.05]

BUILT = {"netlist": "extracted", "refinement": None, "side_states": "shared by the anchors"}

# the extracted netlists' folder is filled in, as the case cannot know where the tests lie
CONFIG = (Path(__file__).parent / "cases" / "config" / "scaled.toml").read_text().replace("EXTRACTED", str(EXTRACTED))


def level(vdd, temp):
    """Slower at low supply and, here, at high temperature; linear in V and in 1/T, so exact."""
    return np.exp(1.5 * (1.8 - vdd) - 400.0 / (temp + KELVIN))


# points between the index points of the 2 by 2 grid, each with the index points it lies midway between
BETWEEN = [(["slew", 0.755, LOADS[0]], [(0, 0), (1, 0)]), (["slew", 0.755, LOADS[1]], [(0, 1), (1, 1)]),
           (["load", SLEWS[0], 0.02525], [(0, 0), (0, 1)]), (["load", SLEWS[1], 0.02525], [(1, 0), (1, 1)]),
           (["centre", 0.755, 0.02525], [(0, 0), (0, 1), (1, 0), (1, 1)])]


def between(tables: dict, scale: float = 1.0) -> dict:
    """Direct runs between index points: each the mean of the index points around it, so that tables
    linear in slew and load, as here, interpolate them exactly; times a factor."""
    return {"points": [point for point, _ in BETWEEN],
            "tables": {kind: [scale * float(np.mean([np.array(table)[i, j] for i, j in around]))
                              for _, around in BETWEEN] for kind, table in tables.items()}}


def record(vdd, temp, scale=1.0):
    base = level(vdd, temp) * scale
    tables = {kind: [[base * (1 + 0.1 * number + slew + 10 * load) for load in LOADS] for slew in SLEWS]
              for number, kind in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
    arc = {"related_pin": "A", "timing_sense": "negative_unate", "index_1": SLEWS, "index_2": LOADS,
           "swept": {"rise": [{"input_edge": "fall"}], "fall": [{"input_edge": "rise"}]}, "tables": tables,
           "between": between(tables)}
    cell = {"output": "Y", "arcs": [arc], "capacitance": {"A": {"rise": 0.002 * base, "fall": 0.0019 * base}}}
    name = ("n40" if temp < 0 else f"{temp:03d}") + f"C_{int(vdd)}v{round(vdd * 100) % 100:02d}"
    return f"tt_{name}", {"corner": {"name": f"tt_{name}", "process": "tt", "vdd": vdd, "temp": float(temp)},
                          "ngspice": "case", "build": BUILT, "cells": {"sky130_fd_sc_hd__inv_1": cell}}


@pytest.fixture
def flow(tmp_path, monkeypatch, kit, reference):
    # the shipped corner is read once for the session; writing copies it
    monkeypatch.setattr(plan, "load_library", lambda path: reference)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "case.toml").write_text(CONFIG)
    char = tmp_path / "out" / "char"
    char.mkdir(parents=True)
    for vdd in VDDS:
        for temp in TEMPS:
            name, content = record(vdd, temp)
            (char / f"{name}.json").write_text(json.dumps(content))
    return tmp_path


def direct_run(flow, scale, config=CONFIG):
    """The held-out corner's own record: the scaled tables off by a chosen factor."""
    text = (flow / "case.toml").read_text()
    (flow / "case.toml").write_text(config)
    assert main(["scale", "case.toml"]) == 0
    (flow / "case.toml").write_text(text)
    library = load_library(flow / "out" / "lib" / "tt_000C_1v65.lib")
    _, content = record(1.65, 0)
    for cell in library.cells.values():
        entry = dict(content["cells"]["sky130_fd_sc_hd__inv_1"])
        entry["arcs"] = []
        for timing in cell.pin("Y").timings:
            arc = dict(content["cells"]["sky130_fd_sc_hd__inv_1"]["arcs"][0], related_pin=timing.related_pin)
            arc["tables"] = {kind: (scale * np.array(timing.table(kind).values)).tolist() for kind in arc["tables"]}
            arc["between"] = between({kind: timing.table(kind).values for kind in arc["tables"]}, scale)
            entry["arcs"].append(arc)
        entry["capacitance"] = {pin.name: entry["capacitance"]["A"] for pin in cell.inputs}
        content["cells"][cell.name] = entry
    content["corner"]["name"] = "tt_000C_1v65"
    (flow / "out" / "char" / "tt_000C_1v65.json").write_text(json.dumps(content))


# -40 C and 125.1 C here; -40.1 C and 125 C in test_scale.py
@pytest.mark.parametrize("temp, flagged", [(125.1, True), (-40.0, False)])
def test_request_past_the_anchor_temperatures_is_written_and_flagged(flow, capsys, temp, flagged):
    out = flow / "corner.lib"
    assert main(["scale", "case.toml", "--vdd", "1.3", "--temp", str(temp), "--name", "case", "--out", str(out)]) == 0
    text = out.read_text()
    warned = "model extrapolation" in capsys.readouterr().err
    assert warned == flagged
    assert ("tavis_model_extrapolation" in text) == flagged
    assert ("Model extrapolation:" in text) == flagged
    library = load_library(out)
    assert library.group.get("nom_temperature") == temp
    table = library.cell("sky130_fd_sc_hd__inv_1").pin("Y").timings[0].table("rise_transition")
    assert table.values[0][0] == pytest.approx(level(1.3, temp) * 1.215, rel=1e-6)


@pytest.mark.parametrize("step, words", [("polynomial", "the polynomial in 1/T through every anchor temperature"),
                                         ("makima", "the straight line in 1/T through the two end anchor")])
def test_configured_step_is_used_and_named(flow, step, words):
    (flow / "case.toml").write_text(CONFIG.replace("temp    = [-40, 25, 125]",
                                                   f'temp    = [-40, 25, 125]\nstep    = "{step}"'))
    out = flow / "corner.lib"
    assert main(["scale", "case.toml", "--vdd", "1.3", "--temp", "130", "--out", str(out)]) == 0
    text = out.read_text()
    assert f"PCHIP in supply and {'the polynomial' if step == 'polynomial' else step} in 1/T" in text
    assert words in text


def test_flagged_library_reads_in_opensta_with_no_warning(flow):
    out = flow / "corner.lib"
    assert main(["scale", "case.toml", "--vdd", "1.3", "--temp", "130", "--out", str(out)]) == 0
    assert read_liberty(out) == ["sky130_fd_sc_hd__inv_1"]


@pytest.mark.parametrize("vdd, words", [(0.99, "0.99 V is outside the anchors' span, 1 V to 1.8 V"),
                                        (1.81, "1.81 V is outside the anchors' span, 1 V to 1.8 V")])
def test_supply_outside_the_anchors_is_refused(flow, capsys, vdd, words):
    assert main(["scale", "case.toml", "--vdd", str(vdd), "--temp", "25"]) == 1
    assert words in capsys.readouterr().err


def test_missing_anchor_record_fails_by_name(flow, capsys):
    (flow / "out" / "char" / "tt_125C_1v00.json").unlink()
    assert main(["scale", "case.toml", "--vdd", "1.3", "--temp", "25"]) == 1
    assert "anchor tt_125C_1v00 has no record" in capsys.readouterr().err


def test_garbled_anchor_record_fails_by_name(flow, capsys):
    (flow / "out" / "char" / "tt_025C_1v80.json").write_text("{not json")
    assert main(["scale", "case.toml", "--vdd", "1.3", "--temp", "25"]) == 1
    assert "anchor tt_025C_1v80:" in capsys.readouterr().err


def test_configured_corners_are_rewritten(flow):
    assert main(["scale", "case.toml"]) == 0
    anchor = load_library(flow / "out" / "lib" / "tt_025C_1v80.lib")
    scaled = load_library(flow / "out" / "lib" / "tt_000C_1v65.lib")
    values = anchor.cell("sky130_fd_sc_hd__inv_1").pin("Y").timings[0].table("cell_fall").values
    assert values[1][1] == pytest.approx(level(1.8, 25) * (1.1 + 1.5 + 0.5), rel=1e-6)
    values = scaled.cell("sky130_fd_sc_hd__inv_1").pin("Y").timings[0].table("fall_transition").values
    assert values[1][1] == pytest.approx(level(1.65, 0) * (1.3 + 1.5 + 0.5), rel=1e-6)
    assert scaled.cell("sky130_fd_sc_hd__inv_1").pin("A").rise_capacitance == pytest.approx(
        0.002 * level(1.65, 0), rel=1e-6)


# The scaled tables are 5.1 % slow and 4.9 % fast against the direct runs;
# the bound is 5 % at these values, all far above 2 ps.
@pytest.mark.parametrize("scale, status", [(1 / 1.051, 1), (1 / 0.951, 0)])
def test_heldout_gate_just_inside_and_past_the_bound(flow, capsys, scale, status):
    direct_run(flow, scale)
    assert main(["heldout", "case.toml"]) == status
    rows = (flow / "out" / "heldout" / "tt_000C_1v65.csv").read_text().splitlines()
    assert len(rows) == 1 + 4 * len(SLEWS) * len(LOADS)


def test_heldout_without_its_direct_run_fails(flow, capsys):
    assert main(["heldout", "case.toml"]) == 1
    assert "corner tt_000C_1v65 has no record" in capsys.readouterr().err


def test_left_out_cell_is_listed_and_its_corner_not_written(flow, capsys):
    direct_run(flow, 1 / 1.051)
    assert (flow / "out" / "lib" / "tt_000C_1v65.lib").exists()
    (flow / "case.toml").write_text(CONFIG + 'left_out = ["inv_1"]\n')
    assert main(["scale", "case.toml"]) == 0
    assert not (flow / "out" / "lib" / "tt_000C_1v65.lib").exists()
    captured = capsys.readouterr()
    assert "tt_000C_1v65 is left out" in captured.err

    # nothing written is compared, so the gate cannot pass
    assert main(["heldout", "case.toml"]) == 1
    assert "every cell of every held-out corner is left out" in capsys.readouterr().err


def test_anchors_of_two_ngspice_versions_fail(flow, capsys):
    path = flow / "out" / "char" / "tt_125C_1v80.json"
    content = json.loads(path.read_text())
    content["ngspice"] = "other"
    path.write_text(json.dumps(content))
    assert main(["scale", "case.toml", "--vdd", "1.3", "--temp", "25"]) == 1
    assert "were run by case, other" in capsys.readouterr().err


# --- Records of another corner or build ----------------------------------------

@pytest.mark.parametrize("field, value, words", [
    ("corner", {"name": "tt_000C_1v65", "process": "tt", "vdd": 1.65, "temp": 5.0}, "holds tt at 1.65 V, 5.0 C"),
    ("build", BUILT | {"netlist": "plain"}, "was built from"),
    # a record of a build before the anchors shared their side states
    ("build", {"netlist": "extracted", "refinement": None}, "was built from"),
])
def test_direct_record_of_another_corner_or_build_fails(flow, capsys, field, value, words):
    direct_run(flow, 1.0)
    path = flow / "out" / "char" / "tt_000C_1v65.json"
    content = json.loads(path.read_text())
    content[field] = value
    path.write_text(json.dumps(content))
    assert main(["heldout", "case.toml"]) == 1
    assert words in capsys.readouterr().err


# --- Left-out cells and unwritten corners --------------------------------------

TWO_CELLS = CONFIG.replace('cells     = ["inv_1"]', 'cells     = ["inv_1", "nand2_1"]').replace(
    'cells   = ["inv_1"]', 'cells   = ["inv_1", "nand2_1"]')


def two_cell_flow(flow, inv_scale, nand_scale, extra=""):
    """Both cells at every anchor; the held-out run off the scaled tables by a factor a cell."""
    (flow / "case.toml").write_text(TWO_CELLS + extra)
    for path in (flow / "out" / "char").glob("*.json"):
        content = json.loads(path.read_text())
        inv = content["cells"]["sky130_fd_sc_hd__inv_1"]
        content["cells"]["sky130_fd_sc_hd__nand2_1"] = nand_of(inv)
        path.write_text(json.dumps(content))
    direct_run(flow, 1.0, TWO_CELLS)
    path = flow / "out" / "char" / "tt_000C_1v65.json"
    content = json.loads(path.read_text())
    for cell, scale in (("sky130_fd_sc_hd__inv_1", inv_scale), ("sky130_fd_sc_hd__nand2_1", nand_scale)):
        for arc in content["cells"][cell]["arcs"]:
            for kind in arc["tables"]:
                arc["tables"][kind] = (np.array(arc["tables"][kind]) * scale).tolist()
                arc["between"]["tables"][kind] = (np.array(arc["between"]["tables"][kind]) * scale).tolist()
    path.write_text(json.dumps(content))


def nand_of(inv):
    """nand2_1's two arcs, each inv_1's tables."""
    arcs = [dict(inv["arcs"][0], related_pin=pin) for pin in ("A", "B")]
    return {"output": "Y", "arcs": arcs, "capacitance": {pin: inv["capacitance"]["A"] for pin in ("A", "B")}}


@pytest.mark.parametrize("inv_scale, nand_scale, status, words", [
    (1 / 1.06, 1.0, 0, "left out: inv_1 at tt_000C_1v65"),
    (1 / 1.06, 1 / 1.06, 1, "beyond 5 % or 2 ps"),
    (1.0, 1.0, 1, "left out but within the bound, so to be written again: inv_1 at tt_000C_1v65"),
])
def test_left_out_cell_and_written_cell(flow, capsys, inv_scale, nand_scale, status, words):
    two_cell_flow(flow, inv_scale, nand_scale, 'left_out = ["inv_1"]\n')
    assert main(["heldout", "case.toml"]) == status
    captured = capsys.readouterr()
    assert words in captured.out + captured.err


def test_unwritten_corner_is_still_compared(flow, capsys):
    two_cell_flow(flow, 1.0, 1 / 1.06, "write    = false\n")
    assert main(["scale", "case.toml"]) == 0
    assert not (flow / "out" / "lib" / "tt_000C_1v65.lib").exists()
    assert main(["heldout", "case.toml"]) == 1
    assert "beyond 5 % or 2 ps" in capsys.readouterr().err


# --- Limits of a request -------------------------------------------------------

def test_temperature_at_absolute_zero_is_refused(flow, capsys):
    assert main(["scale", "case.toml", "--vdd", "1.3", "--temp", "-273.15", "--name", "cold"]) == 1
    assert "-273.15 C is not above absolute zero" in capsys.readouterr().err


def test_configured_corner_past_the_anchors_is_written_and_flagged(flow, capsys):
    (flow / "case.toml").write_text(CONFIG + '\n[[corner]]\nname    = "tt_126C_1v30"\nprocess = "tt"\n'
                                             'vdd     = 1.30\ntemp    = 126\n')
    assert main(["scale", "case.toml"]) == 0
    assert "tt_126C_1v30 is model extrapolation" in capsys.readouterr().err
    assert "tavis_model_extrapolation" in (flow / "out" / "lib" / "tt_126C_1v30.lib").read_text()


def test_corner_past_the_models_is_named_as_not_judged_between_points(flow, capsys):
    direct_run(flow, 1.0)
    (flow / "case.toml").write_text(CONFIG + '\n[[corner]]\nname    = "tt_126C_1v30"\nprocess = "tt"\n'
                                             'vdd     = 1.30\ntemp    = 126\n')
    assert main(["heldout", "case.toml"]) == 0
    out = capsys.readouterr().out
    assert "tt_126C_1v30: outside the temperatures of the kit's device models, so no point between index " in out
    assert "tt_000C_1v65 between index points: 20 points" in out and "tt_025C_1v80 between index points" in out


def test_listed_point_the_records_lack_fails(flow, capsys):
    direct_run(flow, 1.0)
    assert main(["heldout", "case.toml"]) == 0
    capsys.readouterr()
    (flow / "case.toml").write_text(CONFIG + '\n[[point]]\ncorner      = "tt_000C_1v65"\ncell        = "inv_1"\n'
                                             'related_pin = "A"\nslew        = 0.3\nload        = 0.01\n')
    assert main(["heldout", "case.toml"]) == 1
    assert "not those of its grid and listed points; the record is of another build" in capsys.readouterr().err


def test_unwritten_corner_is_not_mapped(flow, capsys):
    (flow / "case.toml").write_text(CONFIG + "write    = false\n")
    assert main(["map", "case.toml"]) == 1
    captured = capsys.readouterr()
    assert "tt_000C_1v65: not written, so not mapped" in captured.out
    assert "tt_025C_1v80.lib is missing" in captured.err and "tt_000C_1v65.lib" not in captured.err


def test_request_at_a_corner_not_written_is_refused(flow, capsys):
    (flow / "case.toml").write_text(CONFIG + "write    = false\n")
    assert main(["scale", "case.toml", "--vdd", "1.65", "--temp", "0"]) == 1
    assert "tt_000C_1v65 is configured not to be written" in capsys.readouterr().err


def test_request_at_a_corner_keeps_its_left_out_cells_out(flow):
    (flow / "case.toml").write_text(TWO_CELLS + 'left_out = ["inv_1"]\n')
    for path in (flow / "out" / "char").glob("*.json"):
        content = json.loads(path.read_text())
        content["cells"]["sky130_fd_sc_hd__nand2_1"] = nand_of(content["cells"]["sky130_fd_sc_hd__inv_1"])
        path.write_text(json.dumps(content))
    out = flow / "corner.lib"
    assert main(["scale", "case.toml", "--vdd", "1.65", "--temp", "0", "--out", str(out)]) == 0
    assert list(load_library(out).cells) == ["sky130_fd_sc_hd__nand2_1"]


def test_miss_and_stale_left_out_cell_are_both_printed(flow, capsys):
    two_cell_flow(flow, 1.0, 1 / 1.06, 'left_out = ["inv_1"]\n')
    assert main(["heldout", "case.toml"]) == 1
    err = capsys.readouterr().err
    assert "beyond 5 % or 2 ps" in err and "to be written again: inv_1 at tt_000C_1v65" in err


# a dense grid around the anchors, at a temperature between two of them and a supply between both
DENSE = (CONFIG.split("[[corner]]")[0].replace('output    = "out"', 'output    = "dense"')
         .replace("vdd     = [1.00, 1.80]", "vdd     = [1.00, 1.40, 1.80]")
         .replace("temp    = [-40, 25, 125]", "temp    = [-40, 0, 25, 125]")
         + '[[corner]]\nname    = "tt_025C_1v80"\nprocess = "tt"\nvdd     = 1.80\ntemp    = 25\n')


@pytest.fixture
def dense(flow):
    (flow / "dense.toml").write_text(DENSE)
    char = flow / "dense" / "char"
    char.mkdir(parents=True)
    for vdd in (1.0, 1.4, 1.8):
        for temp in (-40, 0, 25, 125):
            name, content = record(vdd, temp)
            (char / f"{name}.json").write_text(json.dumps(content))
    return flow


def scaled_record(flow, vdd, temp, factor):
    """A dense run that is the scaled tables at (vdd, temp) times a factor, as written by tavis scale."""
    out = flow / f"scaled_{vdd}_{temp}.lib"
    assert main(["scale", "case.toml", "--vdd", str(vdd), "--temp", str(temp), "--out", str(out)]) == 0
    cell = load_library(out).cells["sky130_fd_sc_hd__inv_1"]
    name, content = record(vdd, temp)
    entry = content["cells"]["sky130_fd_sc_hd__inv_1"]
    timing = cell.pin("Y").timings[0]
    entry["arcs"][0]["tables"] = {kind: (factor * np.array(timing.table(kind).values)).tolist()
                                  for kind in entry["arcs"][0]["tables"]}
    entry["capacitance"] = {"A": {edge: factor * getattr(cell.pin("A"), f"{edge}_capacitance")
                                  for edge in ("rise", "fall")}}
    return name, content


# direct value = scaled x factor gives a share of (factor - 1) / (0.05 x factor) at every point
@pytest.mark.parametrize("share, status, words", [(0.499, 0, "within"), (0.501, 1, "beyond")])
def test_study_freezes_just_under_half_the_bound_only(dense, capsys, share, status, words):
    for vdd, temp in ((1.4, -40), (1.4, 25), (1.4, 125), (1.0, 0), (1.8, 0)):
        name, content = scaled_record(dense, vdd, temp, 1.0)
        (dense / "dense" / "char" / f"{name}.json").write_text(json.dumps(content))
    name, content = scaled_record(dense, 1.4, 0, 1.0 / (1.0 - 0.05 * share))
    (dense / "dense" / "char" / f"{name}.json").write_text(json.dumps(content))
    capsys.readouterr()
    assert main(["study", "case.toml", "dense.toml"]) == status
    assert f"all anchors: worst {100 * share:.0f} % of the bound, {words} the 50 %" in capsys.readouterr().out


def test_study_without_a_dense_run_fails_by_name(dense, capsys):
    (dense / "dense" / "char" / "tt_000C_1v40.json").unlink()
    assert main(["study", "case.toml", "dense.toml"]) == 1
    assert "anchor tt_000C_1v40 has no record" in capsys.readouterr().err
