# ---------------------------------------------------------------------------
# test_progress.py  Build progress lines, one a batch of decks
# ---------------------------------------------------------------------------
import io
import json
import re
import shutil
from pathlib import Path

import pytest

from command import tavis
from conftest import EXTRACTED
from tavis.flow import Progress
from tavis.spice.deck import Deck, render
from tavis.spice.runner import DeckError, DeckResult, Runner

CASES = Path(__file__).parent / "cases" / "spice"
LINE = re.compile(r"^tavis build: (table corners(?: of \S+)?|table sweep|points between index points|capacitance), "
                  r"round (\d+): (\d+) points run, (\d+) left; (\d+) decks, (\d+) transients, (\d+) from cache, "
                  r"(\d+) s$")
WITHIN = re.compile(r"^tavis build: (.+), round (\d+): (\d+) of (\d+) decks run, (\d+) points left in the round, "
                    r"(\d+) s$")

CONFIG = f'''kit       = "sky130A"
library   = "sky130_fd_sc_hd"
reference = "tt_025C_1v80"
output    = "out"
cells     = ["inv_1"]
extracted = "{EXTRACTED}"

[[corner]]
name    = "case"
process = "tt"
vdd     = 1.80
temp    = 25
'''


class Clock:
    def __init__(self, *times):
        self.times = list(times)

    def __call__(self):
        return self.times.pop(0)


def result(name, points, cached):
    return DeckResult(name, "", [{"id": f"p{number}"} for number in range(points)], 1.0, 1000, cached)


def rc_deck(tmp_path, name, level="0.5"):
    include = tmp_path / "empty.inc"
    shutil.copy(CASES / "empty.inc", include)
    text = render((CASES / "rc.sp").read_text(),
                  {"name": name, "include": include, "capacitance": "1p", "level": level})
    return Deck(name, text, (include,))


def test_totals_run_over_batches_and_print_at_each_round():
    stream = io.StringIO()
    progress = Progress(stream, Clock(100.0, 112.4, 151.6))
    progress(["a", "b"], {"a": result("a", 160, False), "b": result("b", 3, True)})
    progress.round("corners", 1, 163, 12)
    progress(["c"], {"c": result("c", 10, True)})
    progress.round("corners", 2, 12, 0, "tt_025C_1v00")
    assert stream.getvalue().splitlines() == [
        "tavis build: table corners, round 1: 163 points run, 12 left; 2 decks, 163 transients, 1 from cache, 12 s",
        "tavis build: table corners of tt_025C_1v00, round 2: 12 points run, 0 left; 3 decks, 173 transients, 2 from cache, 52 s",
    ]


class CountingRunner(Runner):
    """Runs no ngspice: every deck ends at once with a record for each of its points."""

    def execute(self, deck, key, folder):
        return DeckResult(deck.name, key, [{"id": f"p{number}"} for number in range(deck.points)], 0.0, 1000, False)


def counted_round(tmp_path, stream, decks: int, workers: int = 4):
    """One round of the table sweep as the engine runs it: named, run, then closed."""
    progress = Progress(stream, Clock(*[float(second) for second in range(200)]))
    runner = CountingRunner(tmp_path / "build", workers, progress=progress)
    progress.begin("table sweep, round 1")
    runner.run([Deck(f"deck{number}", f"* deck {number}\n", (), 3) for number in range(decks)])
    progress.round("table", 1, 3 * decks, 0)


def test_round_of_100_decks_prints_a_line_every_twentieth(tmp_path):
    stream = io.StringIO()
    counted_round(tmp_path, stream, 100)
    lines = stream.getvalue().splitlines()
    assert 20 <= len(lines) <= 21
    within = [WITHIN.match(line) for line in lines[:-1]]
    assert all(within), lines
    assert [int(match.group(3)) for match in within] == list(range(5, 100, 5))
    assert [int(match.group(5)) for match in within] == [3 * (100 - done) for done in range(5, 100, 5)]
    assert {(match.group(1), match.group(4)) for match in within} == {("table sweep", "100")}
    assert LINE.match(lines[-1]), lines[-1]


def test_round_of_one_deck_prints_its_own_line_alone(tmp_path):
    stream = io.StringIO()
    counted_round(tmp_path, stream, 1)
    lines = stream.getvalue().splitlines()
    assert len(lines) == 1 and LINE.match(lines[0]), lines


def test_decks_from_the_cache_print_no_line_within_the_round(tmp_path):
    counted_round(tmp_path, io.StringIO(), 100)
    stream = io.StringIO()
    counted_round(tmp_path, stream, 100)
    lines = stream.getvalue().splitlines()
    assert len(lines) == 1 and "100 from cache" in lines[0], lines


@pytest.mark.ngspice
def test_runner_adds_each_clean_batch(tmp_path):
    stream = io.StringIO()
    progress = Progress(stream)
    runner = Runner(tmp_path / "build", 2, progress=progress)
    decks = [rc_deck(tmp_path, "one"), rc_deck(tmp_path, "two")]
    progress.begin("case, round 1")
    runner.run(decks)
    runner.run(decks)
    with pytest.raises(DeckError):
        runner.run([rc_deck(tmp_path, "never", level="2.0")])
    assert (progress.decks, progress.transients, progress.cached) == (4, 4, 2)

    # the first of the two decks run, and nothing of the cached or the failed batch
    lines = stream.getvalue().splitlines()
    assert len(lines) == 1 and WITHIN.match(lines[0]).group(3, 4, 5) == ("1", "2", "0"), lines


@pytest.mark.ngspice
def test_build_prints_progress_and_quiet_prints_none(tmp_path):
    config = tmp_path / "case.toml"
    config.write_text(CONFIG)
    first = tavis("build", config, "--workers", 2, cwd=tmp_path)
    assert first.returncode == 0, first.stderr
    lines = [LINE.match(line) for line in first.stderr.splitlines() if not WITHIN.match(line)]
    assert len(lines) >= 3 and all(lines), first.stderr
    stages = [match.group(1) for match in lines]
    assert stages[0] == "table corners of case" and stages[-1] == "capacitance" and "table sweep" in stages
    assert "points between index points" in stages
    for match, following in zip(lines, lines[1:]):
        # points left in a round are the points run in the next round of the same pass
        if match.group(1) == following.group(1):
            assert int(match.group(4)) == int(following.group(3)) > 0
        else:
            assert int(match.group(4)) == 0
    assert lines[-1].group(4) == "0"

    decks = json.loads((tmp_path / "out" / "char" / "case.json").read_text())["cells"][
        "sky130_fd_sc_hd__inv_1"]["decks"]
    *_, done, transients, cached, _ = lines[-1].groups()
    assert int(done) == len(decks)
    assert int(transients) == sum(deck["points"] for deck in decks.values())
    assert int(cached) == 0

    library = (tmp_path / "out" / "lib" / "case.lib").read_bytes()
    again = tavis("build", config, "--workers", 2, "--quiet", cwd=tmp_path)
    assert again.returncode == 0, again.stderr
    assert again.stderr == ""
    assert "case: out/lib/case.lib" in again.stdout
    assert (tmp_path / "out" / "lib" / "case.lib").read_bytes() == library
