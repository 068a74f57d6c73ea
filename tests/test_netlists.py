# ---------------------------------------------------------------------------
# test_netlists.py  Extracted and plain cell netlists
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from command import one_line_error, tavis
from conftest import EXTRACTED
from tavis.characterise.engine import Job, assemble, choose_states, corner_pass
from tavis.characterise.plan import ArcPlan
from tavis.liberty.views import TABLE_KINDS_BY_EDGE
from tavis.spice.deck import Deck, number, render
from tavis.spice.netlist import NetlistError, Netlists
from tavis.spice.runner import Runner

CASES = Path(__file__).parent / "cases"
INV = "sky130_fd_sc_hd__inv_1"

CONFIG = '''kit       = "sky130A"
library   = "sky130_fd_sc_hd"
reference = "tt_025C_1v80"
output    = "out"
cells     = ["inv_1"]
netlist   = "extracted"
extracted = "cells"

[[corner]]
name    = "case"
process = "tt"
vdd     = 1.80
temp    = 25
'''


def folder_with(tmp_path: Path, case: str | None) -> Path:
    folder = tmp_path / "cells"
    folder.mkdir()
    if case is not None:
        shutil.copy(CASES / "netlist" / case, folder / f"{INV}.spice")
    return folder


# --- Netlist refused by name -------------------------------------------------

@pytest.mark.parametrize("case, words", [
    (None, [f"{INV}.spice is missing", "signoff extract"]),
    ("empty.spice", [f"{INV}.spice holds no subcircuit", "none for " + INV]),
    ("missing_cell.spice", [f"{INV}.spice has no subcircuit {INV}"]),
    ("reordered.spice", [f"{INV} has ports Y A VGND VNB VPB VPWR", "schematic has A VGND VNB VPB VPWR Y"]),
])
def test_bad_extracted_netlist_fails_by_name(tmp_path, kit, case, words):
    netlists = Netlists("extracted", kit.netlist, folder_with(tmp_path, case))
    with pytest.raises(NetlistError) as caught:
        netlists.ports(INV)
    for word in words:
        assert word in str(caught.value)

    (tmp_path / "case.toml").write_text(CONFIG)
    result = tavis("build", tmp_path / "case.toml", "--workers", 1, cwd=tmp_path)
    one_line_error(result, "tavis build:", "case.toml:5", "cell inv_1", *words)
    assert not (tmp_path / "build").exists(), "a deck ran before the netlist was checked"


def test_netlist_kind_and_path(kit):
    extracted = Netlists("extracted", kit.netlist, EXTRACTED)
    assert extracted.path(INV) == EXTRACTED / f"{INV}.spice"
    assert extracted.ports(INV) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    plain = Netlists("plain", kit.netlist, EXTRACTED)
    assert plain.path(INV) == kit.netlist
    with pytest.raises(NetlistError, match="netlist kind 'layout' is none of extracted, plain"):
        Netlists("layout", kit.netlist, EXTRACTED)


def test_fixtures_are_what_signoff_extract_writes(tmp_path):
    cells = sorted(path.stem for path in EXTRACTED.glob("*.spice"))
    assert len(cells) == 5
    root = Path(__file__).parent.parent
    subprocess.run(["signoff", "extract", "signoff/ci.toml", *cells, "--to", str(tmp_path / "cells"),
                    "--out", str(tmp_path / "log")], cwd=root, check=True, capture_output=True, timeout=300)
    for cell in cells:
        assert (tmp_path / "cells" / f"{cell}.spice").read_text() == (EXTRACTED / f"{cell}.spice").read_text(), cell


# --- One arc on both netlists against a deck of this test's own --------------

# nor3_2 A to Y at a kit grid point, where the two netlists differ by about 10 %
SLEW, LOAD = 0.1224745, 0.0067999
LIMIT = 0.01


def own_measure(bench, pin: str, input_edge: str, state: dict) -> tuple[float, float]:
    vdd = bench.corner.vdd
    ramp = [(time * bench.time_unit, (level if input_edge == "rise" else 1.0 - level) * vdd)
            for time, level in bench.waveform.points(SLEW)]
    ramp = [(0.0, ramp[0][1])] + [(50e-12 + time, volts) for time, volts in ramp]
    sides = "\n".join(f"v{name.lower()} {name.lower()} 0 {number(vdd if level else 0.0)}"
                      for name, level in state.items())
    output_edge = "fall" if input_edge == "rise" else "rise"
    text = render((CASES / "spice" / "arc_check.sp").read_text(), {
        "cell": bench.cell, "pin": pin, "output": bench.output.lower(), "edge": input_edge,
        "models": bench.kit.models, "netlist": bench.netlist, "vdd": number(vdd), "sides": sides,
        "node": pin.lower(), "wave": " ".join(f"{number(time)} {number(volts)}" for time, volts in ramp),
        "ports": bench.ports(), "load": number(LOAD * bench.load_unit), "step": "0.1p", "stop": "3n",
        "half": number(0.5 * vdd), "out_edge": output_edge, "low": number(0.2 * vdd), "high": number(0.8 * vdd),
    }, "arc_check.sp")
    name = f"own.{bench.cell}.{bench.netlist.parent.name}.{input_edge}"
    return Deck(name, text, (bench.kit.models, bench.netlist)), output_edge


@pytest.fixture(scope="module")
def both_kinds(kit, reference, make_bench, workers, tmp_path_factory):
    runner = Runner(tmp_path_factory.mktemp("netlists"), workers)
    found = {}
    for kind in ("plain", "extracted"):
        bench, plans = make_bench("nor3_2", 1.80, netlists=Netlists(kind, kit.netlist, EXTRACTED))
        plan = next(plan for plan in plans if plan.arc.related_pin == "A")
        job = Job(bench, [ArcPlan(plan.arc, np.array([SLEW]), np.array([LOAD]))])
        corner_pass([job], runner)
        choose_states(job)
        assemble(job)

        decks = {}
        for output_edge in ("rise", "fall"):
            case, = job.swept[(0, output_edge)]
            deck, _ = own_measure(bench, "A", case.input_edge, case.state)
            decks[output_edge] = deck
        results = runner.run(list(decks.values()))
        for output_edge, deck in decks.items():
            delay_kind, slew_kind = TABLE_KINDS_BY_EDGE[output_edge]
            record = results[deck.name].records[0]
            found[(kind, output_edge)] = {
                "tables": (job.tables[(0, delay_kind)][0, 0] * bench.time_unit,
                           job.tables[(0, slew_kind)][0, 0] * bench.time_unit),
                "own": (record["delay"], record["slew"]),
            }
    return found


def close(ours: float, theirs: float, limit: float = LIMIT) -> bool:
    if not (np.isfinite(ours) and np.isfinite(theirs) and theirs > 0):
        raise ValueError(f"{ours} against {theirs} cannot be compared")
    return abs(ours - theirs) <= limit * theirs


@pytest.mark.ngspice
@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_tables_of_both_kinds_match_the_own_deck(both_kinds, output_edge):
    for kind in ("plain", "extracted"):
        values = both_kinds[(kind, output_edge)]
        for ours, theirs in zip(values["tables"], values["own"]):
            assert close(ours, theirs), (kind, output_edge, ours, theirs)


@pytest.mark.ngspice
@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_difference_between_kinds_matches_the_own_deck(both_kinds, output_edge):
    plain, extracted = both_kinds[("plain", output_edge)], both_kinds[("extracted", output_edge)]
    for index in (0, 1):
        ours = extracted["tables"][index] - plain["tables"][index]
        theirs = extracted["own"][index] - plain["own"][index]
        # the extraction adds capacitance, so the cell is slower on it
        assert theirs > 0.03 * plain["own"][index], (output_edge, index, theirs)
        assert abs(ours - theirs) <= 0.1 * theirs, (output_edge, index, ours, theirs)


@pytest.mark.ngspice
def test_tables_of_the_other_kind_miss(both_kinds):
    for output_edge in ("rise", "fall"):
        plain, extracted = both_kinds[("plain", output_edge)], both_kinds[("extracted", output_edge)]
        assert not close(plain["tables"][0], extracted["own"][0])
        assert not close(extracted["tables"][0], plain["own"][0])


def test_close_limit_and_bad_input():
    assert close(100.99e-12, 100e-12) and not close(101.01e-12, 100e-12)
    assert close(99.01e-12, 100e-12) and not close(98.99e-12, 100e-12)
    for ours, theirs in ((float("nan"), 1.0), (1.0, float("nan")), (1.0, 0.0)):
        with pytest.raises(ValueError):
            close(ours, theirs)



def test_subckt_without_a_name_fails(tmp_path):
    netlist = tmp_path / "nameless.spice"
    netlist.write_text("* a garbled netlist\n.subckt\n.ends\n")
    with pytest.raises(NetlistError, match="nameless.spice: .subckt without a name"):
        Netlists("plain", netlist, tmp_path).ports(INV)
