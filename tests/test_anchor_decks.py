# ---------------------------------------------------------------------------
# test_anchor_decks.py  Anchor decks independent of the other corners
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from tavis.characterise.engine import Job, nearest_finished, run_batch, sweep
from tavis.characterise.plan import prepare
from tavis.characterise.refine import plan_jobs, read_refinement
from tavis.config import Corner, load_config
from tavis.spice.deck import Deck
from tavis.spice.runner import DeckResult, Runner

from conftest import EXTRACTED

CASE = (Path(__file__).parent / "cases" / "config" / "anchor_decks.toml").read_text()

# Each added corner sits at an anchor supply between two anchor temperatures,
# where it would be the nearest finished corner of the warmer anchor.
HELD_OUT = '''
[[corner]]
name     = "tt_025C_1v80"
process  = "tt"
vdd      = 1.80
temp     = 25
held_out = true

[[corner]]
name     = "tt_060C_1v60"
process  = "tt"
vdd      = 1.60
temp     = 60
held_out = true
'''


class Recording(Runner):
    """A runner that keeps the cache key of every deck it is given."""

    keys: dict

    def run(self, decks):
        self.keys.update({deck.name: self.key(deck) for deck in decks})
        return super().run(decks)


def anchor_keys(tmp_path, text: str, build: Path) -> dict:
    path = tmp_path / f"case{len(text)}.toml"
    path.write_text(text.replace("EXTRACTED", str(EXTRACTED)))
    config = load_config(path)
    setting = prepare(config)
    refinement = read_refinement(config.refinement) if config.refinement else {}
    jobs = plan_jobs(setting, config.characterised(), refinement, config.refinement, "reduced", config.anchored)
    runner = Recording(build, 2)
    runner.keys = {}
    sweep(jobs, runner)
    return {name: runner.keys[name] for job in jobs if job.anchor for name in job.decks}


@pytest.mark.ngspice
def test_anchor_decks_are_the_same_with_held_out_corners_beside_them(tmp_path):
    build = tmp_path / "build"
    alone = anchor_keys(tmp_path, CASE, build)
    beside = anchor_keys(tmp_path, CASE + HELD_OUT, build)
    assert len(alone) >= 8
    assert beside == alone


# --- Window sources and deck limits -----------------------------------------

@dataclass(frozen=True)
class Bench:
    cell: str
    netlist: str
    corner: Corner

    def deck(self, kind, name, points, options):
        return Deck(name, f"* {kind} {name}\n" + "\n".join(points) + f"\n* {options}\n", (), len(points))


def job(temp: float, anchor: bool, vdd: float = 1.8, cell: str = "inv_1") -> Job:
    return Job(Bench(cell, "net", Corner(f"c{vdd}_{temp}", "tt", vdd, temp)), [], anchor=anchor)


@pytest.mark.parametrize("order", [1, -1])
def test_anchor_takes_the_nearest_anchor_and_never_another_corner(order):
    cold, warm, held = job(-40, True), job(100, True), job(30, False)
    finished = [cold, held, warm][::order]
    assert nearest_finished(job(50, True), finished) is warm
    assert nearest_finished(job(20, True), finished) is cold
    assert nearest_finished(job(20, False), finished) is held
    assert nearest_finished(job(20, True), [held]) is None


def test_anchor_at_another_supply_or_of_another_cell_is_not_taken():
    assert nearest_finished(job(25, True), [job(25, True, vdd=1.7), job(25, True, cell="nand2_1")]) is None


class Counting(Runner):
    """Runs no ngspice: each point of a deck gives a record at once."""

    def execute(self, deck, key, folder):
        ids = re.findall(r"^\* point (\S+)$", deck.text, re.MULTILINE)
        return DeckResult(deck.name, key, [{"id": id} for id in ids], 0.0, 1000, False)


def cut_of(tmp_path, jobs: list[Job], wanted: dict) -> dict:
    runner = Counting(tmp_path / "build", 4)
    records = run_batch(jobs, wanted, runner, "case", lambda job, number: f"{job.bench.corner.name}.{number}")
    return {deck: [record["id"] for index, name, _, record in records if name == deck]
            for deck in jobs[0].decks}


def points(count: int, cost: float = 10.0) -> list:
    return [(f"p{number}", f"* point p{number}", None, cost) for number in range(count)]


def test_deck_limits_of_a_corner_ignore_the_points_of_other_corners(tmp_path):
    alone = cut_of(tmp_path / "alone", [job(25, True)], {0: points(40)})
    beside = cut_of(tmp_path / "beside", [job(25, True), job(60, False)], {0: points(40), 1: points(4, 1000.0)})
    assert alone == beside
    assert len(alone) == 4 and all(len(ids) == 10 for ids in alone.values())
