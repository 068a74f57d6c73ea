# ---------------------------------------------------------------------------
# test_study_point.py  A scaled point between anchor temperatures against a second simulation
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from tavis.characterise.plan import prepare
from tavis.characterise.thresholds import Thresholds
from tavis.cli import main
from tavis.config import load_config
from tavis.scale.corner import read_anchors, scale_cell
from tavis.scale.library import read_record
from tavis.spice.deck import Deck, render
from tavis.spice.runner import Runner
from tavis.write import CellTables

from conftest import EXTRACTED

CASE = Path(__file__).parent / "cases" / "config" / "between_temperatures.toml"
DECK = Path(__file__).parent / "cases" / "scale" / "direct_point.sp"
CELL = "sky130_fd_sc_hd__inv_1"
VDD, TEMP = 1.25, -20.0
# a middle point of the shipped 7 by 7 grid
ROW, COLUMN = 3, 3


def within(ours: float, theirs: float, share: float = 0.05, seconds: float = 2e-12) -> bool:
    return abs(ours - theirs) <= max(share * abs(theirs), seconds / 1e-9)


@pytest.fixture(scope="module")
def flow(tmp_path_factory, workers):
    folder = tmp_path_factory.mktemp("between")
    path = folder / "case.toml"
    path.write_text(CASE.read_text().replace("EXTRACTED", str(EXTRACTED)).replace("OUTPUT", str(folder / "out")))
    assert main(["build", str(path), "--workers", str(workers)]) == 0
    config = load_config(path)
    setting = prepare(config)
    header = setting.header
    scaled = scale_cell(read_anchors(config), CELL, VDD, TEMP, header.normalized_driver_waveform,
                        Thresholds.from_header(header))
    corner = next(corner for corner in config.corners if corner.name == "tt_n20C_1v25")
    direct = CellTables.from_record(CELL, read_record(config, corner)["cells"][CELL])
    return folder, header, scaled.arcs[0], direct.arcs[0]


def hand_run(folder, header, make_bench, slew: float, load: float) -> dict:
    """inv_1 with its input rising by the shipped driver waveform, one transient, measured by name."""
    assert header.time_unit == "1ns" and header.capacitive_load_unit == (1.0, "pf")
    assert header.slew_derate_from_library == 1.0
    waveform = header.normalized_driver_waveform
    row = int(np.flatnonzero(np.isclose(waveform.index_1, slew))[0])
    # 100 ps at the low level first, then the shipped shape
    times = [0.0] + [0.1 + t for t in waveform.values[row]]
    levels = [0.0] + [VDD * v for v in waveform.index_2]
    pwl = " ".join(f"{t:.6g}n {v:.6g}" for t, v in zip(times, levels))
    bench, _ = make_bench("inv_1", VDD, temp=TEMP)
    low, high = header.slew_lower_threshold_pct_fall / 100, header.slew_upper_threshold_pct_fall / 100
    text = render(DECK.read_text(), {
        "cell": CELL, "edge": "rise", "models": bench.kit.models, "netlist": bench.netlist, "temp": TEMP, "sides": "",
        "vdd": VDD, "node": "a", "pwl": pwl, "ports": bench.ports(), "output": "y", "load": f"{load}p",
        "stop": "6n", "input_level": VDD * header.input_threshold_pct_rise / 100,
        "output_level": VDD * header.output_threshold_pct_fall / 100, "lower_level": VDD * low,
        "upper_level": VDD * high}, str(DECK))
    result = Runner(folder / "hand", 1).run([Deck("point", text, (bench.kit.models, bench.netlist))])
    record = result["point"].records[0]
    return {"cell_fall": (record["middle"] - record["input"]) / 1e-9,
            "fall_transition": (record["lower"] - record["upper"]) / 1e-9}


@pytest.fixture(scope="module")
def measured(flow, make_bench):
    folder, header, scaled, direct = flow
    slew, load = float(direct.slews[ROW]), float(direct.loads[COLUMN])
    return hand_run(folder, header, make_bench, slew, load), scaled, direct


@pytest.mark.ngspice
@pytest.mark.parametrize("kind", ["cell_fall", "fall_transition"])
def test_direct_run_agrees_with_the_hand_deck(measured, kind):
    hand, _, direct = measured
    assert within(direct.tables[kind][ROW, COLUMN], hand[kind], share=0.01, seconds=0.0), (kind, hand[kind])


@pytest.mark.ngspice
@pytest.mark.parametrize("kind", ["cell_fall", "fall_transition"])
def test_scaled_point_is_within_the_bound_of_the_hand_deck(measured, kind):
    hand, scaled, _ = measured
    assert within(scaled.tables[kind][ROW, COLUMN], hand[kind]), (kind, scaled.tables[kind][ROW, COLUMN], hand[kind])


@pytest.mark.ngspice
@pytest.mark.parametrize("kind, swapped", [("cell_fall", "cell_rise"), ("fall_transition", "rise_transition")])
def test_factor_of_two_and_swapped_edge_fail(measured, kind, swapped):
    hand, scaled, _ = measured
    assert not within(2 * scaled.tables[kind][ROW, COLUMN], hand[kind])
    assert not within(0.5 * scaled.tables[kind][ROW, COLUMN], hand[kind])
    assert not within(scaled.tables[swapped][ROW, COLUMN], hand[kind])
