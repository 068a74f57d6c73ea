# ---------------------------------------------------------------------------
# test_baseline.py  Liberty k-factors fitted on the anchors
# ---------------------------------------------------------------------------
import dataclasses
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tavis.config import load_config
from tavis.liberty.views import TABLE_KINDS
from tavis.scale.baseline import (KFactor, baseline_points, fit_k_factors, k_factor_attributes, k_factor_tables,
                                  nominal_anchor)
from tavis.scale.corner import Anchors
from tavis.scale.heldout import worst
from tavis.scale.model import ScaleError
from tavis.write import CellTables

CASE = Path(__file__).parent / "cases" / "scale" / "baseline.toml"
VDDS = (1.00, 1.45, 1.80)
TEMPS = (-40.0, 25.0, 125.0)
NOMINAL = (1.80, 25.0)
CELLS = ("case_inv", "case_nand")
FACTORS = {"cell_rise": KFactor(-0.9, 0.0021), "cell_fall": KFactor(-0.7, 0.0013),
           "rise_transition": KFactor(-1.1, 0.003), "fall_transition": KFactor(-0.5, -0.0008)}
GRIDS = {"case_inv": {"A": ([0.01, 0.1, 1.5], [0.0005, 0.01, 0.1])},
         "case_nand": {"A": ([0.01, 0.5], [0.0005, 0.02, 0.2]), "B": ([0.05, 0.3, 1.5], [0.001, 0.05])}}


def nominal_table(cell, pin, kind):
    """Every point of every table differs."""
    slews, loads = GRIDS[cell][pin]
    offset = 0.01 * TABLE_KINDS.index(kind) + 0.003 * CELLS.index(cell) + 0.002 * (pin == "B")
    return np.array([[0.02 + offset + 0.4 * slew + 3.0 * load + 0.7 * slew * load for load in loads]
                     for slew in slews])


def derated_entry(cell, vdd, temp, factors=FACTORS):
    """A cell's nominal tables, each times the derating of its kind at (vdd, temp)."""
    arcs = []
    for pin, (slews, loads) in GRIDS[cell].items():
        tables = {kind: (nominal_table(cell, pin, kind)
                         * factors[kind].derating(vdd - NOMINAL[0], temp - NOMINAL[1])).tolist()
                  for kind in TABLE_KINDS}
        arcs.append({"related_pin": pin, "timing_sense": "negative_unate", "index_1": slews, "index_2": loads,
                     "tables": tables})
    return {"output": "Y", "arcs": arcs, "capacitance": {pin: {"rise": 0.0021, "fall": 0.0019} for pin in GRIDS[cell]}}


def model_anchors(factors=FACTORS):
    return Anchors(VDDS, TEMPS, {(vdd, temp): {cell: derated_entry(cell, vdd, temp, factors) for cell in CELLS}
                                 for vdd in VDDS for temp in TEMPS})


def row_record(**rows):
    """case_inv with one row of each kind, 0.1 at every point of a kind not given."""
    size = len(next(iter(rows.values()), [0.1]))
    arc = {"related_pin": "A", "timing_sense": "negative_unate", "index_1": [0.1], "index_2": [0.01, 0.1][:size],
           "tables": {kind: [rows.get(kind, [0.1] * size)] for kind in TABLE_KINDS}}
    return {"case_inv": {"output": "Y", "arcs": [arc], "capacitance": {"A": {"rise": 0.0021, "fall": 0.0019}}}}


def square(nominal, low, hot, both):
    """Anchors at 1.60 and 1.80 V, 25 and 125 C, the nominal at 1.80 V, 25 C."""
    return Anchors((1.60, 1.80), (25.0, 125.0), {(1.80, 25.0): nominal, (1.60, 25.0): low, (1.80, 125.0): hot,
                                                 (1.60, 125.0): both})


def scaled_record(record, by):
    for entry in record.values():
        for arc in entry["arcs"]:
            arc["tables"] = {kind: (np.array(table) * by).tolist() for kind, table in arc["tables"].items()}
    return record


# --- Fit -----------------------------------------------------------------------

def test_fit_recovers_the_derating_model():
    found = fit_k_factors(model_anchors(), CELLS, NOMINAL)
    for kind, factor in FACTORS.items():
        assert found[kind].volt == pytest.approx(factor.volt, rel=1e-9)
        assert found[kind].temp == pytest.approx(factor.temp, rel=1e-9)


def test_hand_calculation_at_one_point():
    # cell_rise is 0.200 at 1.80 V, 25 C and 0.260 at 1.60 V, a ratio of 1.3, so k_volt = 0.3 / -0.20 = -1.5 per
    # volt; 0.220 at 125 C is a ratio of 1.1, so k_temp = 0.1 / 100 = 0.001 per degree, and 1.60 V, 125 C holds
    # 0.200 * 1.3 * 1.1 = 0.286. At 1.70 V, 75 C the derated value is 0.200 * (1 + 1.5 * 0.10) * (1 + 0.001 * 50)
    # = 0.200 * 1.15 * 1.05 = 0.2415. The other kinds hold 0.100 everywhere.
    anchors = square(row_record(cell_rise=[0.200]), row_record(cell_rise=[0.260]), row_record(cell_rise=[0.220]),
                     row_record(cell_rise=[0.286]))
    factors = fit_k_factors(anchors, ["case_inv"], (1.80, 25.0))
    assert factors["cell_rise"].volt == pytest.approx(-1.5, abs=1e-9)
    assert factors["cell_rise"].temp == pytest.approx(0.001, abs=1e-9)

    nominal = CellTables.from_record("case_inv", anchors.records[(1.80, 25.0)]["case_inv"])
    tables = k_factor_tables(nominal, factors, (1.80, 25.0), 1.70, 75.0).arcs[0].tables
    assert tables["cell_rise"][0, 0] == pytest.approx(0.2415, abs=1e-9)
    assert tables["cell_fall"][0, 0] == pytest.approx(0.100, abs=1e-9)


def test_ratio_of_means_not_mean_of_ratios():
    # means 0.2 and 0.4 give 2, so k_volt = 1 / -0.20 = -5; the points' ratios 3 and 5/3 would give 2.33 and -6.67
    nominal, low = row_record(cell_rise=[0.1, 0.3]), row_record(cell_rise=[0.3, 0.5])
    factors = fit_k_factors(square(nominal, low, nominal, low), ["case_inv"], (1.80, 25.0))
    assert factors["cell_rise"].volt == pytest.approx(-5.0, rel=1e-9)


def test_order_of_anchors_does_not_change_the_fit():
    anchors = model_anchors()
    scaled_record(anchors.records[(1.45, -40.0)], 1.07)
    scaled_record(anchors.records[(1.00, 125.0)], 0.96)
    backwards = Anchors(VDDS[::-1], TEMPS[::-1], dict(reversed(list(anchors.records.items()))))
    found = fit_k_factors(anchors, CELLS, NOMINAL)
    assert fit_k_factors(backwards, CELLS, NOMINAL) == found
    assert found["cell_rise"].volt != pytest.approx(FACTORS["cell_rise"].volt, rel=1e-6)


def test_extension_row_is_left_out_of_both_means():
    anchors = model_anchors()
    arc = anchors.records[(1.00, -40.0)]["case_inv"]["arcs"][0]
    arc["index_1"] = arc["index_1"] + [4.0]
    for kind in TABLE_KINDS:
        arc["tables"][kind].append([50.0, 60.0, 70.0])
    found = fit_k_factors(anchors, CELLS, NOMINAL)
    for kind, factor in FACTORS.items():
        assert found[kind].volt == pytest.approx(factor.volt, rel=1e-9)


@pytest.mark.parametrize("nominal", [(1.80, 25.0), (1.62, 25.0)])
def test_missing_nominal_anchor_fails(nominal):
    anchors = model_anchors()
    del anchors.records[(1.80, 25.0)]
    with pytest.raises(ScaleError, match=f"no nominal anchor at {nominal[0]:g} V, 25 C"):
        fit_k_factors(anchors, CELLS, nominal)


@pytest.mark.parametrize("place, row, words", [
    ((1.60, 125.0), [-0.001, 0.001], "cell_fall: the mean over 2 points at 1.6 V, 125 C is 0, not positive"),
    ((1.60, 125.0), [-0.002, 0.001], "cell_fall: the mean over 2 points at 1.6 V, 125 C is -0.0005"),
    ((1.60, 125.0), [np.nan, 0.001], "cell_fall: the mean over 2 points at 1.6 V, 125 C is nan"),
    ((1.80, 25.0), [-0.001, 0.001], "at the nominal anchor, on those shared with 1.6 V, 25 C is 0"),
    ((1.60, 125.0), [-0.001, 0.0011], None),
])
def test_mean_at_or_below_zero_fails(place, row, words):
    records = {corner: row_record(cell_fall=[0.1, 0.1]) for corner in ((1.80, 25.0), (1.60, 25.0), (1.80, 125.0),
                                                                        (1.60, 125.0))}
    records[place] = row_record(cell_fall=row)
    anchors = square(*records.values())
    if words is None:
        assert np.isfinite(fit_k_factors(anchors, ["case_inv"], (1.80, 25.0))["cell_fall"].volt)
        return
    with pytest.raises(ScaleError, match=words):
        fit_k_factors(anchors, ["case_inv"], (1.80, 25.0))


@pytest.mark.parametrize("place", [(1.45, 125.0), (1.80, 25.0)])
def test_missing_cell_fails_by_name(place):
    anchors = model_anchors()
    del anchors.records[place]["case_nand"]
    with pytest.raises(ScaleError, match=f"case_nand has no record at the anchor {place[0]:g} V, {place[1]:g} C"):
        fit_k_factors(anchors, CELLS, NOMINAL)


def no_arcs(entry):
    del entry["arcs"]


def short_table(entry):
    entry["arcs"][0]["tables"]["cell_fall"] = entry["arcs"][0]["tables"]["cell_fall"][:1]


def no_tables(entry):
    del entry["arcs"][0]["tables"]


def other_sense(entry):
    entry["arcs"][0]["timing_sense"] = "positive_unate"


@pytest.mark.parametrize("garble, place, words", [
    (short_table, (1.00, -40.0), r"case_nand at 1 V, -40 C: cell_fall is a \(1, 3\) table on a 2 by 3 grid"),
    (short_table, NOMINAL, r"case_nand at the nominal anchor: cell_fall is a \(1, 3\) table on a 2 by 3 grid"),
    (no_tables, (1.00, -40.0), r"case_nand at 1 V, -40 C: 'tables'"),
    (no_arcs, (1.00, -40.0), r"case_nand at 1 V, -40 C: no arcs as recorded"),
    (other_sense, (1.00, -40.0), r"case_nand at 1 V, -40 C: other arcs than at the nominal anchor"),
])
def test_garbled_record_fails(garble, place, words):
    anchors = model_anchors()
    garble(anchors.records[place]["case_nand"])
    with pytest.raises(ScaleError, match=words):
        fit_k_factors(anchors, CELLS, NOMINAL)


def test_one_temperature_fails():
    anchors = model_anchors()
    with pytest.raises(ScaleError, match="two supplies and two temperatures or more, not 3 and 1"):
        fit_k_factors(Anchors(VDDS, (25.0,), anchors.records), CELLS, NOMINAL)


# --- Tables and attributes -------------------------------------------------------

def test_tables_reach_every_anchor_and_keep_capacitance():
    anchors = model_anchors()
    for cell in CELLS:
        nominal = CellTables.from_record(cell, anchors.records[NOMINAL][cell])
        for vdd, temp in [(1.00, -40.0), (1.45, 125.0)]:
            found = k_factor_tables(nominal, FACTORS, NOMINAL, vdd, temp)
            direct = CellTables.from_record(cell, anchors.records[(vdd, temp)][cell])
            assert found.capacitance == nominal.capacitance
            for own, other in zip(found.arcs, direct.arcs):
                assert own.slews.tolist() == other.slews.tolist() and own.loads.tolist() == other.loads.tolist()
                for kind in TABLE_KINDS:
                    assert own.tables[kind] == pytest.approx(other.tables[kind], rel=1e-12)


@pytest.mark.parametrize("temp, fails", [(-75.0, True), (-74.9, False)])
def test_derating_just_past_zero_fails(temp, fails):
    factors = {kind: KFactor(0.0, 0.01) for kind in TABLE_KINDS}
    nominal = CellTables.from_record("case_inv", row_record()["case_inv"])
    if not fails:
        found = k_factor_tables(nominal, factors, NOMINAL, 1.80, temp)
        assert found.arcs[0].tables["cell_rise"][0, 0] == pytest.approx(0.1 * 0.001, rel=1e-9)
        return
    with pytest.raises(ScaleError, match="cell_rise: the k-factor derating to 1.8 V, -75 C is 0, not positive"):
        k_factor_tables(nominal, factors, NOMINAL, 1.80, temp)


def test_attributes_name_each_kind_in_liberty_order():
    assert list(k_factor_attributes(FACTORS).items()) == [
        ("k_volt_cell_rise", -0.9), ("k_temp_cell_rise", 0.0021), ("k_volt_cell_fall", -0.7),
        ("k_temp_cell_fall", 0.0013), ("k_volt_rise_transition", -1.1), ("k_temp_rise_transition", 0.003),
        ("k_volt_fall_transition", -0.5), ("k_temp_fall_transition", -0.0008)]


# --- Held-out corner -------------------------------------------------------------

SETTING = SimpleNamespace(kit=SimpleNamespace(cell=lambda short: f"sky130_fd_sc_hd__{short}"),
                          header=SimpleNamespace(time_unit="1ns"))


def write_record(config, name, vdd, temp):
    entry = derated_entry("case_inv", vdd, temp)
    path = Path(config.output) / "char" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": {"name": name, "process": "tt", "vdd": vdd, "temp": temp},
                                "ngspice": "case", "build": {"netlist": "extracted", "refinement": None,
                                                             "side_states": "shared by the anchors"},
                                "cells": {"sky130_fd_sc_hd__inv_1": entry}}))
    return path


def test_held_out_points_of_the_derated_nominal(tmp_path):
    config = dataclasses.replace(load_config(CASE), output=tmp_path)
    write_record(config, "tt_025C_1v80", 1.80, 25.0)
    direct = write_record(config, "tt_075C_1v70", 1.70, 75.0)
    points = baseline_points(config, SETTING, FACTORS)
    assert len(points) == 36 and max(abs(point.error) for point in points) < 1e-12

    record = json.loads(direct.read_text())
    record["cells"]["sky130_fd_sc_hd__inv_1"]["arcs"][0]["tables"]["rise_transition"][1][2] *= 1.10
    direct.write_text(json.dumps(record))
    found = worst(baseline_points(config, SETTING, FACTORS))
    assert (found.table, found.slew, found.load) == ("rise_transition", 0.1, 0.1)
    assert found.share == pytest.approx(0.10 / 1.10 / 0.05, rel=1e-9)


def test_reference_that_is_no_corner_fails(tmp_path):
    config = dataclasses.replace(load_config(CASE), output=tmp_path, reference="tt_025C_1v65")
    with pytest.raises(ScaleError, match="reference corner tt_025C_1v65 is not a configured corner"):
        nominal_anchor(config)


def test_reference_at_a_supply_without_anchors_fails(tmp_path):
    config = load_config(CASE)
    config = dataclasses.replace(config, reference="tt_075C_1v70")
    with pytest.raises(ScaleError, match="no anchor lies at the reference corner's supply, 1.7 V"):
        nominal_anchor(config)


@pytest.mark.parametrize("temp, nearest", [(25.0, 25.0), (74.0, 25.0), (75.0, 25.0), (76.0, 125.0), (130.0, 125.0)])
def test_nominal_is_the_anchor_nearest_the_reference_in_temperature(temp, nearest):
    config = load_config(CASE)
    corners = tuple(dataclasses.replace(corner, temp=temp) if corner.name == config.reference else corner
                    for corner in config.corners)
    anchor = nominal_anchor(dataclasses.replace(config, corners=corners))
    assert (anchor.vdd, anchor.temp) == (1.80, nearest)


def test_missing_nominal_record_fails(tmp_path):
    config = dataclasses.replace(load_config(CASE), output=tmp_path)
    write_record(config, "tt_075C_1v70", 1.70, 75.0)
    with pytest.raises(ScaleError, match="corner tt_025C_1v80 has no record"):
        baseline_points(config, SETTING, FACTORS)
