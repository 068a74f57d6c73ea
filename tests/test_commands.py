# ---------------------------------------------------------------------------
# test_commands.py  Every command's output against its recording
# ---------------------------------------------------------------------------
import csv
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import EXTRACTED
from test_cli import GOOD, write_config
from test_histogram import CONFIG as PLAIN
from test_scale_command import CONFIG, direct_run, flow, record, two_cell_flow  # noqa: F401 (flow is a fixture)
from tavis.characterise import accuracy, equality
from tavis.characterise.accuracy import Row
from tavis.characterise.equality import Pair
from tavis.cli import main
from tavis.liberty import load_library
from tavis.liberty.writer import write_file

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RECORDINGS = CASES / "commands"
DESIGN = CASES / "synth" / "select4.v"

# TAVIS_RECORD=1 writes each case's recording from this run instead of
# comparing with it. Recordings are taken with the tavis package as committed.
RECORDING = os.environ.get("TAVIS_RECORD") == "1"

# Masked fields, each replaced by a marker in angle brackets: the temporary
# folder, the checkout and the kit's PDK_ROOT wherever they are printed, the
# seconds that end a progress line, the characterisation and scaling times,
# the time over a scaling budget, and the seconds and peak memory of a round
# trip. Nothing else varies between runs.
PROGRESS     = (r"^(tavis build: .*), \d+ s$",               r"\1, <s> s")
BUILT_IN     = (r"^characterisation: [0-9.]+ s on",          "characterisation: <s> s on")
SCALED_IN    = (r" in [0-9.]+ s, reference corner read",     " in <s> s, reference corner read")
OVER_BUDGET  = (r"^tavis scale: [0-9.]+ s is over",          "tavis scale: <s> s is over")
ROUND_TRIP   = (r"^(\| \S+ \| .*) \| \d+ \| \d+ \|$",        r"\1 | <s> | <MB> |")

# A written file is hashed with its long decimals rounded to six significant
# digits. The last digits of a float move with the numpy and scipy releases
# that pip installs: the heldout CSVs of numpy 2.4.6 with scipy 1.17.1 hashed
# apart from their recordings while every printed line stayed the same, and
# a k-factor fitted with numpy 2.5.5 and scipy 1.18.1 differed from the one
# of numpy 2.4.6 by 3e-12 of its value, past 12 digits.
LONG_DECIMAL = re.compile(r"-?\d+\.\d{7,}(?:e[-+]?\d+)?")


def rounded(text: str) -> str:
    return LONG_DECIMAL.sub(lambda match: format(float(match.group(0)), ".6g"), text)


# ---------------------------------------------------------------------------
# Recordings
# ---------------------------------------------------------------------------
def commit() -> str:
    """HEAD, refused while the tavis package differs from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)

    changed = git("status", "--porcelain", "--", "tavis").stdout.strip()
    assert not changed, f"recordings are taken with the tavis package as committed:\n{changed}"
    return git("rev-parse", "--short", "HEAD").stdout.strip()


class Recording:
    """Commands of one case, each with its exit status, stdout, stderr and chosen written files."""

    def __init__(self, name: str, folder: Path, capsys):
        self.name = name
        self.folder = folder
        self.capsys = capsys
        self.lines = []

    def masked(self, text: str, masks=()) -> str:
        text = text.replace(str(self.folder), "<tmp>").replace(str(ROOT), "<root>")
        text = text.replace(os.environ["PDK_ROOT"], "<pdk>")
        for pattern, replacement in masks:
            text = re.sub(pattern, replacement, text, flags=re.MULTILINE)
        return text

    def run(self, *arguments, masks=(), files=()) -> int:
        arguments = [str(argument) for argument in arguments]
        self.capsys.readouterr()
        status = main(arguments)
        captured = self.capsys.readouterr()

        self.lines += [self.masked("$ tavis " + " ".join(arguments)), f"exit {status}"]
        for stream, text in (("stdout", captured.out), ("stderr", captured.err)):
            text = self.masked(text, masks)
            self.lines += [f"--- {stream}", *text.splitlines()]
            if text and not text.endswith("\n"):
                self.lines.append("--- no newline at the end")
        for name in files:
            path = self.folder / name
            digest = "missing"
            if path.is_file():
                digest = hashlib.sha256(rounded(self.masked(path.read_text())).encode()).hexdigest()
            self.lines.append(f"--- file {name} sha256 {digest}")
        return status

    def note(self, text: str) -> None:
        self.lines.append(f"--- {text}")

    def check(self) -> None:
        path = RECORDINGS / f"{self.name}.txt"
        if RECORDING:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"# recorded by running the tavis commands below at commit {commit()} "
                            f"(TAVIS_RECORD=1 pytest tests/test_commands.py)\n" + "\n".join(self.lines) + "\n")
        assert path.is_file(), f"{path} is missing; record it with TAVIS_RECORD=1"
        assert self.lines == path.read_text().splitlines()[1:]


@pytest.fixture
def recorded(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return lambda name: Recording(name, tmp_path, capsys)


def ngspice(recording: Recording) -> None:
    """Values of a deck depend on the simulator, so its version stands in the recording."""
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    recording.note(re.search(r"ngspice-\S+", version).group(0))


# One inv_1 corner on the extracted netlists, the smallest real build
INV_CONFIG = GOOD.replace("EXTRACTED", str(EXTRACTED))
PROGRESS_MASKS = (PROGRESS, BUILT_IN)


# ---------------------------------------------------------------------------
# Characterisation (ngspice runs, one worker, so progress lines keep their order)
# ---------------------------------------------------------------------------
@pytest.mark.ngspice
def test_build(recorded):
    recording = recorded("build")
    ngspice(recording)
    Path("case.toml").write_text(INV_CONFIG)
    recording.run("build", "case.toml", "--workers", 1, masks=PROGRESS_MASKS, files=["out/lib/case.lib"])
    recording.run("build", "case.toml", "--workers", 1, "--quiet", masks=PROGRESS_MASKS)
    recording.check()


def test_build_refused(recorded, tmp_path):
    recording = recorded("build-refused")
    recording.run("build", write_config(tmp_path, vdd=0.0), "--workers", 1)
    recording.run("build", CASES / "config" / "hot_second_corner.toml", "--workers", 1)
    recording.run("build", "absent.toml")
    recording.check()


@pytest.mark.ngspice
def test_refine(recorded):
    recording = recorded("refine")
    ngspice(recording)
    Path("case.toml").write_text(INV_CONFIG)
    recording.run("refine", "case.toml", "--workers", 1, "--output", "refinement.toml", masks=PROGRESS_MASKS,
                  files=["refinement.toml"])
    recording.check()


def test_refine_refused(recorded, tmp_path):
    recording = recorded("refine-refused")
    recording.run("refine", write_config(tmp_path, temp=130), "--workers", 1)
    recording.check()


# A real check of one cell at two corners of one process: the includes are
# the same, so the second corner takes the first one's verdict.
TWO_CORNERS = INV_CONFIG + '\n[[corner]]\nname    = "low"\nprocess = "tt"\nvdd     = 1.00\ntemp    = 25\n'


@pytest.mark.ngspice
def test_include_check(recorded):
    recording = recorded("include-check")
    ngspice(recording)
    Path("case.toml").write_text(TWO_CORNERS)
    recording.run("include-check", "case.toml", "--workers", 1)
    recording.run("include-check", "case.toml", "--workers", 1, "--only", "low:inv_1")
    recording.check()


# The comparison of the two includes is replaced by pairs 0.02 % apart, past
# the limit, so the failing rows print without ngspice running a deck.
def apart(items, runner):
    return [[Pair(reduced.corner.name, reduced.cell, "a0fr0_0_0", "crossing", 22.0e-12, 22.0044e-12),
             Pair(reduced.corner.name, reduced.cell, "a0fr0_0_0", "slew", 31.5e-12, 31.5e-12)]
            for reduced, _, _ in items]


def test_include_check_compared(recorded, monkeypatch):
    monkeypatch.setattr(equality, "compare", apart)
    recording = recorded("include-check-compared")
    Path("case.toml").write_text(TWO_CORNERS)
    recording.run("include-check", "case.toml", "--workers", 1)
    recording.run("include-check", "case.toml", "--workers", 1, "--only", "low:inv_1", "case:inv_1")
    recording.run("include-check", "case.toml", "--only", "low")
    recording.run("include-check", "case.toml", "--only", "high:inv_1")
    recording.check()


# run_samples is replaced by rows made from the samples asked for, so the
# corner choice and the table are compared without ngspice running a deck.
# One row at 1.25 V misses by 1.5 %.
def sampled(kit, netlists, reference, header, corner, runner, samples):
    rows = []
    for short, groups in samples.items():
        for number, (pin, slews, loads) in enumerate(groups):
            delay = 40e-12 * (2.2 - corner.vdd) * (1 + number / 7)
            transition = 1.3 * delay + 2e-12 * (corner.temp + 50) / 75
            miss = 1.015 if (corner.vdd, short, number) == (1.25, "nor3_2", 2) else 1.0005
            rows.append(Row(corner.vdd, f"{short}.{pin}.a{number}", slews[number % 2], loads[1 - number % 2],
                            delay * miss, delay, transition, transition * 0.9993))
    return rows


ANCHORED = GOOD.replace("[[corner]]", '[anchors]\ncells = ["inv_1"]\nprocess = "tt"\n'
                        "vdd = [1.80, 1.00, 1.25]\ntemp = [-40, 75, 25, 125]\n\n[[corner]]", 1)


def test_accuracy(recorded, tmp_path, monkeypatch):
    monkeypatch.setattr(accuracy, "run_samples", sampled)
    recording = recorded("accuracy")
    recording.run("accuracy", write_config(tmp_path), "--workers", 1)
    recording.run("accuracy", write_config(tmp_path, ANCHORED), "--workers", 1)
    recording.run("accuracy", write_config(tmp_path, temp=130), "--workers", 1)
    recording.check()


# ---------------------------------------------------------------------------
# Scaling (anchor records built by the test, as in test_scale_command.py)
# ---------------------------------------------------------------------------
LIBRARIES = ["out/lib/tt_025C_1v80.lib", "out/lib/tt_000C_1v65.lib"]


def test_scale(flow, recorded):
    recording = recorded("scale")
    recording.run("scale", "case.toml", masks=[SCALED_IN], files=LIBRARIES)
    recording.run("scale", "case.toml", "--vdd", "1.3", "--temp", "25", masks=[SCALED_IN],
                  files=["out/scaled/tt_025C_1v30.lib"])
    recording.run("scale", "case.toml", "--vdd", "1.3", "--temp", "130", "--name", "hot", "--out", "hot.lib",
                  masks=[SCALED_IN], files=["hot.lib"])
    recording.run("scale", "case.toml", "--vdd", "1.3", "--temp", "25", "--budget", "0", masks=[SCALED_IN, OVER_BUDGET])
    recording.run("scale", "case.toml", "--vdd", "1.3")
    recording.run("scale", "case.toml", "--vdd", "0.99", "--temp", "25")
    recording.run("scale", "case.toml", "--vdd", "1.3", "--temp", "25.5")
    recording.check()


def test_scale_configured(flow, recorded):
    recording = recorded("scale-configured")
    Path("case.toml").write_text(CONFIG + "write    = false\n")
    recording.run("scale", "case.toml", masks=[SCALED_IN], files=LIBRARIES)
    recording.run("scale", "case.toml", "--vdd", "1.65", "--temp", "0")

    # a request at a corner keeps that corner's left-out cells out
    two_cell_flow(flow, 1.0, 1.0, 'left_out = ["inv_1"]\n')
    recording.run("scale", "case.toml", masks=[SCALED_IN], files=LIBRARIES)
    recording.run("scale", "case.toml", "--vdd", "1.65", "--temp", "0", "--out", "corner.lib", masks=[SCALED_IN],
                  files=["corner.lib"])
    Path("case.toml").write_text(CONFIG + '\n[[corner]]\nname    = "tt_126C_1v30"\nprocess = "tt"\n'
                                          'vdd     = 1.30\ntemp    = 126\n')
    recording.run("scale", "case.toml", masks=[SCALED_IN], files=["out/lib/tt_126C_1v30.lib"])
    recording.check()


HELD_OUT_FILES = ["out/heldout/tt_000C_1v65.csv", "out/heldout/tt_000C_1v65.k_factor.csv"]


@pytest.mark.parametrize("name, scale", [("heldout-miss", 1 / 1.051), ("heldout-pass", 1 / 0.951)])
def test_heldout(flow, recorded, name, scale):
    recording = recorded(name)
    direct_run(flow, scale)
    recording.run("heldout", "case.toml", files=HELD_OUT_FILES)
    recording.run("heldout", "case.toml", "--show", "3")
    recording.check()


def test_heldout_left_out(flow, recorded):
    recording = recorded("heldout-left-out")
    for inv_scale, nand_scale in ((1 / 1.06, 1.0), (1 / 1.06, 1 / 1.06), (1.0, 1.0), (1.0, 1 / 1.06)):
        two_cell_flow(flow, inv_scale, nand_scale, 'left_out = ["inv_1"]\n')
        recording.run("heldout", "case.toml", "--show", "2", files=HELD_OUT_FILES)
    Path("case.toml").write_text(CONFIG.replace('cells     = ["inv_1"]', 'cells     = ["inv_1", "nand2_1"]')
                                 + 'left_out = ["inv_1"]\n')
    recording.run("heldout", "case.toml")
    recording.check()


def test_heldout_refused(flow, recorded):
    recording = recorded("heldout-refused")
    recording.run("heldout", "case.toml")
    direct_run(flow, 1.0)
    Path("case.toml").write_text(CONFIG.replace("held_out = true", "write = false"))
    recording.run("heldout", "case.toml")

    # the baseline derates the reference corner, so without it the baseline is reported absent
    Path("case.toml").write_text(CONFIG.replace('name    = "tt_025C_1v80"', 'name    = "nominal"'))
    recording.run("heldout", "case.toml", files=HELD_OUT_FILES)
    recording.check()


# Dense runs off the scaling model by a bend in supply, so that the two
# supplies of the case miss and a candidate set with 1.4 V does not
DENSE_VDDS = (1.0, 1.2, 1.4, 1.6, 1.8)
DENSE_TEMPS = (-40, 0, 25, 75, 125)
DENSE = CONFIG.replace('output    = "out"', 'output    = "dense"').replace(
    "vdd     = [1.00, 1.80]", "vdd     = [1.00, 1.20, 1.40, 1.60, 1.80]").replace(
    "temp    = [-40, 25, 125]", "temp    = [-40, 0, 25, 75, 125]")


def write_dense(folder: Path, bend: float) -> None:
    char = folder / "dense" / "char"
    char.mkdir(parents=True)
    for vdd in DENSE_VDDS:
        for temp in DENSE_TEMPS:
            name, content = record(vdd, temp, 1 + bend * (vdd - 1.0) * (1.8 - vdd) + 0.0001 * temp)
            (char / f"{name}.json").write_text(json.dumps(content))
    (folder / "dense.toml").write_text(DENSE)


def test_study(flow, recorded):
    recording = recorded("study")
    write_dense(flow, 0.02)
    recording.run("study", "case.toml", "dense.toml")
    recording.run("study", "case.toml", "dense.toml", "--vdd", "1.0", "1.4", "1.8", "--temp", "-40", "25", "125")
    recording.run("study", "case.toml", "dense.toml", "--vdd", "1.0", "1.8")
    recording.run("study", "case.toml", "dense.toml", "--vdd", "1.0", "1.3", "--temp", "25")
    Path("other.toml").write_text(CONFIG.replace('cells   = ["inv_1"]', 'cells   = ["nand2_1"]').replace(
        'cells     = ["inv_1"]', 'cells     = ["nand2_1"]'))
    recording.run("study", "case.toml", "other.toml")
    recording.check()


# ---------------------------------------------------------------------------
# Records of a build
# ---------------------------------------------------------------------------
def deck(stage, number, points, seconds, peak_kb, cached=False):
    return {"pass": stage, "round": number, "points": points, "seconds": seconds, "peak_kb": peak_kb,
            "cached": cached, "load_seconds": round(0.12 * seconds, 3), "transient_seconds": round(0.8 * seconds, 3)}


COSTS = {
    "case": (1.80, {"inv_1.case.c1": deck("corners", 1, 16, 2.5, 61440),
                    "inv_1.case.c2": deck("corners", 2, 3, 1.25, 60000, cached=True),
                    "inv_1.case.t1": deck("table", 1, 90, 11.75, 72000),
                    "inv_1.case.t2": deck("table", 2, 4, 1.5, 70000),
                    "inv_1.case.k1": deck("capacitance", 1, 2, 0.5, 40960)}),
    "low": (1.00, {"inv_1.low.c1": deck("corners", 1, 16, 4.0, 66000),
                   "inv_1.low.t1": deck("table", 1, 90, 19.5, 81920),
                   "inv_1.low.k1": deck("capacitance", 1, 2, 0.75, 41000)}),
}


def write_costs(folder: Path, peak_kb: int) -> None:
    """The records of COSTS, with the peak of the largest deck replaced."""
    for name, (vdd, decks) in COSTS.items():
        decks = json.loads(json.dumps(decks))
        if name == "low":
            decks["inv_1.low.t1"]["peak_kb"] = peak_kb
        path = folder / "out" / "char" / f"{name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"corner": {"name": name, "vdd": vdd},
                                    "cells": {"sky130_fd_sc_hd__inv_1": {"decks": decks}}}))


def test_budget(recorded, tmp_path):
    recording = recorded("budget")
    (tmp_path / "case.toml").write_text(TWO_CORNERS)
    recording.run("budget", "case.toml")

    # the largest deck as recorded, then just past a worker's memory
    for peak_kb in (81920, 1024 * 1024 + 1):
        write_costs(tmp_path, peak_kb)
        recording.run("budget", "case.toml")
    recording.check()


def test_anchors(flow, recorded):
    # the held-out corner's own run, set aside while the anchors are whole, since
    # the scaler refuses anchors that swept other states
    direct_run(flow, 1.0)
    direct = flow / "out" / "char" / "tt_000C_1v65.json"
    held = direct.read_text()
    direct.unlink()

    # two side states swept at one anchor
    path = flow / "out" / "char" / "tt_125C_1v80.json"
    content = json.loads(path.read_text())
    content["cells"]["sky130_fd_sc_hd__inv_1"]["arcs"][0]["swept"]["rise"].append({"input_edge": "fall", "B": 1})
    path.write_text(json.dumps(content))

    # without, then with the held-out corner's own run
    recording = recorded("anchors")
    recording.run("anchors", "case.toml")
    direct.write_text(held)
    recording.run("anchors", "case.toml")
    recording.check()


# ---------------------------------------------------------------------------
# Written libraries
# ---------------------------------------------------------------------------
# Libraries cut from the shipped corner: five cells, the same without a
# buffer (which ABC refuses), and the two companions with the buffer
MAPPED = {"tt_025C_1v80": ["inv_1", "nand2_1", "nor3_2", "mux2i_1", "buf_8"],
          "tt_000C_1v65": ["inv_1", "nand2_1", "nor3_2", "mux2i_1"],
          "tt_025C_1v00": ["inv_1", "nand2_1", "buf_8"]}


def test_map(flow, recorded, reference):
    recording = recorded("map")
    Path("case.toml").write_text(CONFIG + '\n[[corner]]\nname    = "tt_025C_1v00"\nprocess = "tt"\nvdd     = 1.00\n'
                                          'temp    = 25\n\n[[corner]]\nname    = "tt_n40C_1v00"\nprocess = "tt"\n'
                                          'vdd     = 1.00\ntemp    = -40\nwrite   = false\n')
    recording.run("map", "case.toml", "--design", DESIGN)
    folder = flow / "out" / "lib"
    folder.mkdir(parents=True)
    for name, cells in MAPPED.items():
        write_file(reference.subset([f"sky130_fd_sc_hd__{cell}" for cell in cells]).group, folder / f"{name}.lib")
    recording.run("map", "case.toml", "--design", DESIGN, files=["out/map/tt_025C_1v80.stat"])
    recording.run("map", "case.toml", "--design", CASES / "synth" / "pair.v", "--top", "pair")
    recording.check()


def test_roundtrip(recorded):
    recording = recorded("roundtrip")
    liberty = CASES / "liberty"
    recording.run("roundtrip", "--file", liberty / "small.lib", "--file", liberty / "arcs.lib", "--output", "rt",
                  "--workers", 1, masks=[ROUND_TRIP], files=["rt/small.lib", "rt/arcs.lib"])
    recording.run("roundtrip", "--file", liberty / "continued_name.lib", "--output", "rt", "--workers", 1,
                  "--show", 1, masks=[ROUND_TRIP])
    recording.run("roundtrip", "--file", "absent.lib", "--output", "rt", "--workers", 1, masks=[ROUND_TRIP])
    recording.run("roundtrip", "--output", "rt")
    recording.run("roundtrip", "tt_999C_1v80", "--output", "rt")
    shutil.copy(liberty / "small.lib", "small.lib")
    recording.run("roundtrip", "--file", "small.lib", "--output", ".")
    recording.check()


def test_subset(recorded):
    recording = recorded("subset")
    recording.run("subset", "tt_025C_1v80", "--output", "sub", "--design", DESIGN, files=["sub/tt_025C_1v80.lib"])
    recording.run("subset", "tt_025C_1v80", "--cells", "inv_1", "nand2_1", "--output", "two", "--design", DESIGN)
    recording.run("subset", "fast")
    recording.check()


def test_difference(recorded, tmp_path):
    recording = recorded("difference")
    case = CASES / "liberty" / "difference.lib"
    text = case.read_text().replace('"0.2440000000, 1.2660000000"', '"0.2440000000, 1.2913200000"').replace(
        "rise_capacitance : 0.0024000000", "rise_capacitance : 0.0024240000")
    (tmp_path / "new.lib").write_text(text)
    recording.run("difference", case, "new.lib")
    recording.run("difference", case, case)
    recording.run("difference", case, "absent.lib")
    recording.check()


def test_header(recorded):
    recording = recorded("header")
    recording.run("header", "tt_025C_1v80")
    recording.run("header", "fast")
    recording.run("header", "tt_025C_1v80", "--kit", "nokit")
    recording.check()


# ---------------------------------------------------------------------------
# Signoff figures
# ---------------------------------------------------------------------------
def test_kit_median(recorded, tmp_path):
    recording = recorded("kit-median")
    small = CASES / "reference" / "small.csv"
    rows = list(csv.reader(small.read_text().splitlines()))
    for row in rows[1:]:
        row[5] = f"{float(row[5]) * 1.03:g}"
    with open(tmp_path / "other.csv", "w", newline="") as stream:
        csv.writer(stream).writerows(rows)
    recording.run("kit-median", f"own={small}", "other=other.csv")
    recording.run("kit-median", str(small))
    recording.run("kit-median", f"own={small}", f"own={small}")
    recording.check()


def test_kit_figures(recorded, tmp_path):
    recording = recorded("kit-figures")
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "pass", "figures": {
        "kit_median_error_tt_025C_1v80_extracted_pct": 3.214, "kit_median_error_tt_025C_1v80_plain_pct": 4.5,
        "kit_median_error_tt_000C_1v65_extracted_pct": 2.0, "timed_paths": 12}}))
    recording.run("kit-figures", "report.json")
    recording.run("kit-figures", "absent.json")
    recording.check()


def test_pending(recorded, tmp_path):
    recording = recorded("pending")
    (tmp_path / "pending").write_text("# open items\nci:liberty:inv_1/tt_000C_1v65/present no anchors yet\n\n"
                                      "project:unbuilt:inversion   the inversion map is not built\n")
    recording.run("pending", "pending")
    (tmp_path / "gates").write_text("ci:arcs:x  one\nci:reference:y  two\n")
    recording.run("pending", "gates")
    recording.run("pending", "absent")
    recording.check()


def kit_rows(library, cell: str) -> str:
    """A signoff reference CSV for one cell of a written library, the kit 4 % off at two points a table."""
    timing = library.cell(cell).pin("Y").timings[0]
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for i, j in ((0, 0), (1, 1)):
            own = float(timing.table(kind).values[i][j]) * 1000
            lines.append(f"{cell},A-Y,combinational,{kind},{i} {j},{own:.6g},{own * 1.04:.6g}")
    return "\n".join(lines) + "\n"


def test_histograms(flow, recorded):
    recording = recorded("histograms")
    direct_run(flow, 1 / 1.03)
    signoff = flow / "signoff" / "models"
    signoff.mkdir(parents=True)
    recording.run("histograms", "case.toml", "--signoff", "signoff")

    library = load_library(flow / "out" / "lib" / "tt_025C_1v80.lib")
    (signoff / "reference.tt_025C_1v80.csv").write_text(kit_rows(library, "sky130_fd_sc_hd__inv_1"))
    csvs = [f"out/histograms/{name}.{kind}.csv" for name in ("heldout.tt_000C_1v65", "kit.tt_025C_1v80")
            for kind in ("samples", "percentiles")]
    recording.run("histograms", "case.toml", "--signoff", "signoff", files=csvs)

    # no held-out corner: a note, then the kit set or the missing library
    Path("plain.toml").write_text(PLAIN)
    shutil.copy(CASES / "scale" / "kit.csv", signoff / "reference.case_tt.csv")
    recording.run("histograms", "plain.toml", "--signoff", "signoff")
    shutil.copy(CASES / "liberty" / "small.lib", flow / "out" / "lib" / "case_tt.lib")
    (signoff / "reference.tt_025C_1v80.csv").unlink()
    recording.run("histograms", "plain.toml", "--signoff", "signoff", files=["out/histograms/kit.case_tt.samples.csv"])
    recording.check()
