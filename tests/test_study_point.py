# ---------------------------------------------------------------------------
# test_study_point.py  A scaled point between anchor temperatures against a second simulation
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from tavis.characterise.plan import prepare
from tavis.characterise.thresholds import Thresholds
from tavis.cli import main
from tavis.config import load_config
from tavis.scale.corner import read_anchors, scale_cell
from tavis.scale.library import read_record
from tavis.write import CellTables

from conftest import EXTRACTED
from point import falling_output

CASE = Path(__file__).parent / "cases" / "config" / "between_temperatures.toml"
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


@pytest.fixture(scope="module")
def measured(flow, make_bench):
    folder, header, scaled, direct = flow
    slew, load = float(direct.slews[ROW]), float(direct.loads[COLUMN])
    bench, _ = make_bench("inv_1", VDD, temp=TEMP)
    return falling_output(folder, header, bench, "a", slew, load, {}), scaled, direct


@pytest.mark.ngspice
@pytest.mark.parametrize("kind", ["cell_fall", "fall_transition"])
def test_direct_run_agrees_with_the_point_deck(measured, kind):
    own, _, direct = measured
    assert within(direct.tables[kind][ROW, COLUMN], own[kind], share=0.01, seconds=0.0), (kind, own[kind])


@pytest.mark.ngspice
@pytest.mark.parametrize("kind", ["cell_fall", "fall_transition"])
def test_scaled_point_is_within_the_bound_of_the_point_deck(measured, kind):
    own, scaled, _ = measured
    assert within(scaled.tables[kind][ROW, COLUMN], own[kind]), (kind, scaled.tables[kind][ROW, COLUMN], own[kind])


@pytest.mark.ngspice
@pytest.mark.parametrize("kind, swapped", [("cell_fall", "cell_rise"), ("fall_transition", "rise_transition")])
def test_factor_of_two_and_swapped_edge_fail(measured, kind, swapped):
    own, scaled, _ = measured
    assert not within(2 * scaled.tables[kind][ROW, COLUMN], own[kind])
    assert not within(0.5 * scaled.tables[kind][ROW, COLUMN], own[kind])
    assert not within(scaled.tables[swapped][ROW, COLUMN], own[kind])
