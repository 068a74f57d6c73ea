# ---------------------------------------------------------------------------
# test_models.py  Reduced model includes and the devices a cell uses
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from conftest import EXTRACTED
from tavis.spice.deck import Deck, render
from tavis.spice.models import ModelError, reduced_include
from tavis.spice.netlist import NetlistError, instantiated
from tavis.spice.runner import Runner, included_files

CASES = Path(__file__).parent / "cases" / "models"
LIBRARY = CASES / "lib.spice"
INV = "sky130_fd_sc_hd__inv_1"
INV_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
DIFFERENCES = ("d12", "d13", "d23")


def write(folder: Path, files: dict[str, str]) -> Path:
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder / "lib.spice"


def section_params(library: Path, section: str) -> list[str]:
    body = library.read_text().split(f"\n.lib {section}\n", 1)[1].split(f"\n.endl {section}\n", 1)[0]
    return [line for line in body.splitlines() if line.startswith(".param")]


# --- Case library ------------------------------------------------------------

# Every section keeps its own parameter file and shared.spice ahead of the
# files listed. Device names are asked in other cases than the files use.
@pytest.mark.parametrize("section, devices, kept", [
    ("tt", ["CASE_NFET", "case_Pfet"], ["nfet", "rf_params", "inner/pfet"]),
    ("ss", ["case_nfet", "case_pfet"], ["nfet", "rf_params", "inner/pfet"]),
    ("tt", ["case_nfet"], ["nfet", "rf_params"]),
    ("tt", ["case_rf_nfet"], ["rf_params"]),
])
def test_case_library_keeps_exactly_these_files(section, devices, kept):
    include = reduced_include(LIBRARY, section, devices)
    files = tuple(CASES.resolve() / f"{name}.spice" for name in (f"params_{section}", "shared", *kept))
    factor = {"tt": "1", "ss": "0.9"}[section]
    assert include.files == files
    assert include.lines == (".param MC_MM_SWITCH=0", f".param corner_factor =  {factor}",
                             *(f'.include "{path}"' for path in files))


@pytest.mark.parametrize("section, files, devices, words", [
    ("tt", {}, ["case_nfet", "nokit_device"], ["section tt", "defines nokit_device"]),
    ("ff", {}, ["case_nfet"], ["lib.spice has no section ff"]),
    ("tt", {"lib.spice": ".lib tt\n.param a=1\n"}, ["x"], ["section tt has no .endl"]),
    ("tt", {"lib.spice": ".lib tt\n.param a=1\n.option scale=1e-6\n.endl tt\n"}, ["x"],
     ["lib.spice:3: .option in section tt is not understood"]),
    ("tt", {"lib.spice": ".lib tt\n.include corner.spice\n.endl tt\n", "corner.spice": '.lib "other.lib" tt\n'},
     ["x"], ["corner.spice: .lib other.lib tt inside a model file"]),
    ("tt", {"lib.spice": ".lib tt\n.include absent.spice\n.endl tt\n"}, ["x"], ["absent.spice is missing"]),
    ("tt", {"lib.spice": ".lib tt\n.include loop.spice\n.endl tt\n", "loop.spice": ".include loop.spice\n"},
     ["x"], ["loop.spice includes itself"]),
])
def test_bad_library_fails_by_name(tmp_path, section, files, devices, words):
    library = write(tmp_path, files) if files else LIBRARY
    with pytest.raises(ModelError) as caught:
        reduced_include(library, section, devices)
    for word in words:
        assert word in str(caught.value)


def test_missing_library_fails_by_name(tmp_path):
    with pytest.raises(ModelError, match="absent.lib is missing"):
        reduced_include(tmp_path / "absent.lib", "tt", ["case_nfet"])


def test_parameters_keep_their_place_among_files(tmp_path):
    files = {"lib.spice": ".lib tt\n.param a=1\n.include first.spice\n.param b=2\n.include second.spice\n"
                          ".endl tt\n",
             "first.spice": ".param c=3\n", "second.spice": ".model case_nfet nmos\n"}
    include = reduced_include(write(tmp_path, files), "tt", ["case_nfet"])
    first, second = (tmp_path / "first.spice").resolve(), (tmp_path / "second.spice").resolve()
    assert include.lines == (".param a=1", f'.include "{first}"', ".param b=2", f'.include "{second}"')


def test_model_file_edited_is_read_again(tmp_path):
    library = write(tmp_path, {"lib.spice": ".lib tt\n.include devices.spice\n.endl tt\n",
                               "devices.spice": ".model case_nfet nmos\n"})
    reduced_include(library, "tt", ["case_nfet"])
    (tmp_path / "devices.spice").write_text(".model case_pfet pmos\n* now longer\n")
    with pytest.raises(ModelError, match="defines case_nfet"):
        reduced_include(library, "tt", ["case_nfet"])


# --- Kit library -------------------------------------------------------------

@pytest.mark.parametrize("section, switch", [("tt", "0"), ("tt_mm", "1")])
def test_kit_parameters_word_for_word(kit, section, switch):
    include = reduced_include(kit.models, section, INV_DEVICES)
    own = section_params(kit.models, section)
    assert f".param MC_MM_SWITCH={switch}" in own
    assert [line for line in include.lines if line.startswith(".param")] == own


def test_kit_slow_section_carries_slow_parameters(kit):
    root = kit.models.resolve().parent
    files = reduced_include(kit.models, "ss", INV_DEVICES).files
    assert root / "continuous" / "parameters_fet_ss.spice" in files
    assert root / "continuous" / "parameters_fet_tt.spice" not in files


def test_kit_include_leaves_out_legacy_and_rf(kit):
    root = kit.models.resolve().parent
    reached = set()
    for path in reduced_include(kit.models, "tt", INV_DEVICES).files:
        reached.update(included_files(path))
    assert root / "continuous" / "models_fet.spice" in reached
    for name in ("corners/tt.spice", "corners/tt/legacy.spice", "corners/tt/rf.spice"):
        assert root / name not in reached, name


# --- Devices a cell uses -----------------------------------------------------

def test_instantiated_on_the_kit_schematic(kit):
    assert instantiated(kit.netlist, INV) == INV_DEVICES


def test_values_are_not_models_and_a_missing_netlist_fails(tmp_path):
    netlist = tmp_path / "values.spice"
    netlist.write_text(".subckt case_values a b\nc1 a b {cval}\nr1 a b '2*rval'\nr2 a b 1k\n"
                       "r3 a b case_resistor w=1\n.ends case_values\n")
    assert instantiated(netlist, "case_values") == {"case_resistor"}
    with pytest.raises(NetlistError, match="absent.spice is missing"):
        instantiated(tmp_path / "absent.spice", "case_values")


def test_instantiated_through_own_subcircuits():
    cells = CASES / "cells.spice"
    assert instantiated(cells, "case_buffer") == {"case_pfet", "case_nfet", "case_diode", "case_resistor"}
    assert instantiated(cells, "case_inverter") == {"case_pfet", "case_nfet", "case_diode"}
    with pytest.raises(NetlistError, match="cells.spice has no subcircuit case_nokit"):
        instantiated(cells, "case_nokit")


# --- Mismatch on three inv_1 copies ------------------------------------------

def switch_deck(kit, section: str, seed: int) -> Deck:
    netlist = (EXTRACTED / f"{INV}.spice").resolve()
    include = reduced_include(kit.models, section, instantiated(netlist, INV))
    text = render((CASES / "switch.sp").read_text(), {
        "models": include.text, "netlist": netlist, "seed": seed, "vdd": "1.00", "step": "0.1m",
    }, "switch.sp")
    return Deck(f"switch.{section}.{seed}", text, (*include.files, netlist))


@pytest.fixture(scope="module")
def switching(kit, tmp_path_factory):
    found = {}
    for section, seed in (("tt_mm", 1), ("tt_mm", 1), ("tt_mm", 2), ("tt", 1)):
        deck = switch_deck(kit, section, seed)
        # a runner of its own each time, so the repeat is run rather than read from the cache
        result = Runner(tmp_path_factory.mktemp("switch"), 1).run([deck])[deck.name]
        assert not result.cached
        found.setdefault((section, seed), []).append(result.records[0])
    return found


@pytest.mark.ngspice
def test_mismatch_separates_the_copies(switching):
    first, again = switching[("tt_mm", 1)]
    other, = switching[("tt_mm", 2)]
    assert first == again
    assert [other[name] for name in DIFFERENCES] != [first[name] for name in DIFFERENCES]
    for name in DIFFERENCES:
        assert abs(first[name]) > 1e-4, (name, first)


@pytest.mark.ngspice
def test_typical_copies_switch_together(switching):
    typical, = switching[("tt", 1)]
    assert 0.3 < typical["m1"] < 0.7, typical
    for name in DIFFERENCES:
        assert abs(typical[name]) <= 1e-6, (name, typical)
