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
LINE = re.compile(r"^tavis build: (\d+) of (\d+) decks, (\d+) transients, (\d+) from cache, (\d+) s$")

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


def test_totals_run_over_batches():
    stream = io.StringIO()
    progress = Progress(stream, Clock(100.0, 112.4, 151.6))
    progress(["a", "b"], {"a": result("a", 160, False), "b": result("b", 3, True)})
    progress(["c"], {"c": result("c", 10, True)})
    assert stream.getvalue().splitlines() == [
        "tavis build: 2 of 2 decks, 163 transients, 1 from cache, 12 s",
        "tavis build: 3 of 3 decks, 173 transients, 2 from cache, 52 s",
    ]


@pytest.mark.ngspice
def test_runner_reports_each_clean_batch(tmp_path):
    stream = io.StringIO()
    runner = Runner(tmp_path / "build", 2, progress=Progress(stream))
    decks = [rc_deck(tmp_path, "one"), rc_deck(tmp_path, "two")]
    runner.run(decks)
    runner.run(decks)
    with pytest.raises(DeckError):
        runner.run([rc_deck(tmp_path, "never", level="2.0")])
    lines = [LINE.match(line) for line in stream.getvalue().splitlines()]
    assert all(lines) and len(lines) == 2
    assert [match.groups()[:4] for match in lines] == [("2", "2", "2", "0"), ("4", "4", "4", "2")]


@pytest.mark.ngspice
def test_build_prints_progress_and_quiet_prints_none(tmp_path):
    config = tmp_path / "case.toml"
    config.write_text(CONFIG)
    first = tavis("build", config, "--workers", 2, cwd=tmp_path)
    assert first.returncode == 0, first.stderr
    lines = [LINE.match(line) for line in first.stderr.splitlines()]
    assert len(lines) >= 3 and all(lines), first.stderr
    totals = [tuple(int(value) for value in match.groups()) for match in lines]
    assert totals == sorted(totals)

    decks = json.loads((tmp_path / "out" / "char" / "case.json").read_text())["cells"][
        "sky130_fd_sc_hd__inv_1"]["decks"]
    done, planned, transients, cached, _ = totals[-1]
    assert done == planned == len(decks)
    assert transients == sum(deck["points"] for deck in decks.values())
    assert cached == 0

    library = (tmp_path / "out" / "lib" / "case.lib").read_bytes()
    again = tavis("build", config, "--workers", 2, "--quiet", cwd=tmp_path)
    assert again.returncode == 0, again.stderr
    assert again.stderr == ""
    assert "case: out/lib/case.lib" in again.stdout
    assert (tmp_path / "out" / "lib" / "case.lib").read_bytes() == library
