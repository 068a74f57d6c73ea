# ---------------------------------------------------------------------------
# flow.py  Characterise the configured cells and write corners
# ---------------------------------------------------------------------------
import json
import time
from pathlib import Path

from .characterise.between import LISTED, Between, BetweenError, between_pass, between_points, interval, \
    record_between
from .characterise.engine import capacitance_pass, naming, round_label, sweep
from .characterise.plan import prepare
from .characterise.refine import plan_jobs, read_refinement
from .liberty.views import TABLE_KINDS
from .logic.arcs import EDGES
from .spice.runner import Runner
from .scale.corner import built_from
from .scale.library import write_corners


class Progress:
    """Running totals of a build, printed as each round of a pass ends and within long rounds.

    The engine names each round before its decks are rendered and calls
    round() once the round's points have been read, which is when the points
    left for the next round are known. The runner tells it of the decks a
    round has to run, of each deck that ends, and of each clean batch. Within
    a round a line is printed every twentieth of its decks to run, by count,
    but not at the last, where the round's own line follows.
    """

    LINES_PER_ROUND = 20

    def __init__(self, stream, clock=time.monotonic):
        self.stream = stream
        self.clock = clock
        self.started_at = clock()
        self.decks = 0
        self.transients = 0
        self.cached = 0

        # round in hand
        self.label = ""
        self.planned = 0
        self.done = 0
        self.points_left = 0
        self.every = 1

    def print(self, text: str) -> None:
        print(f"tavis build: {text}, {self.clock() - self.started_at:.0f} s", file=self.stream, flush=True)

    def begin(self, label: str) -> None:
        self.label = label

    def started(self, decks: list) -> None:
        self.planned = len(decks)
        self.done = 0
        self.points_left = sum(deck.points for deck in decks)
        self.every = max(1, self.planned // self.LINES_PER_ROUND)

    def finished(self, deck, result) -> None:
        self.done += 1
        self.points_left -= deck.points
        if self.done % self.every == 0 and self.done < self.planned:
            self.print(f"{self.label}: {self.done} of {self.planned} decks run, {self.points_left} points left "
                       f"in the round")

    def __call__(self, decks: list, results: dict) -> None:
        self.decks += len(results)
        self.transients += sum(len(result.records) for result in results.values())
        self.cached += sum(result.cached for result in results.values())

    def round(self, stage: str, number: int, points: int, left: int, where: str = "") -> None:
        self.print(f"{round_label(stage, number, where)}: {points} points run, {left} left; "
                   f"{self.decks} decks, {self.transients} transients, {self.cached} from cache")


def build(config, workers: int, build_dir: Path = Path("build"), progress=None, models: str = "reduced") -> dict:
    setting = prepare(config)

    refinement = read_refinement(config.refinement) if config.refinement else {}
    jobs = plan_jobs(setting, config.characterised(), refinement, config.refinement, models, config.anchored)

    runner = Runner(build_dir, workers, progress=progress)
    started = time.monotonic()
    sweep(jobs, runner, progress)
    between_pass(jobs, wanted_between(config, jobs), runner, progress)
    capacitance_pass(jobs, runner, progress)
    elapsed = time.monotonic() - started

    output_dir = Path(config.output)
    for corner, _ in config.characterised():
        record_corner(output_dir / "char" / f"{corner.name}.json", corner,
                      [job for job in jobs if job.bench.corner == corner], runner, built_from(config))

    with naming("writing the corners"):
        written = write_corners(config, setting)
    return {"libraries": written, "seconds": elapsed, "jobs": jobs, "runner": runner}


def wanted_between(config, jobs: list) -> dict:
    """Points between index points of every cell at every configured corner, with the flow's listed points;
    each job keeps its own in job.between."""
    wanted = {}
    names = {corner.name: corner for corner in config.corners}
    for index, job in enumerate(jobs):
        corner = names.get(job.bench.corner.name)
        short = job.bench.kit.short(job.bench.cell)
        if corner != job.bench.corner or short not in config.corner_cells(corner):
            continue
        job.between = {arc_index: between_points(plan) for arc_index, plan in enumerate(job.arcs)}
        wanted[index] = job.between
    for listed in config.points:
        index = next((index for index in wanted if jobs[index].bench.corner.name == listed.corner
                      and jobs[index].bench.kit.short(jobs[index].bench.cell) == listed.cell), None)
        if index is None:
            raise BetweenError(f"{config.path}: the point at {listed.corner} {listed.cell} is not run there")
        arcs = [arc_index for arc_index, plan in enumerate(jobs[index].arcs)
                if plan.arc.related_pin == listed.related_pin]
        if not arcs:
            raise BetweenError(f"{config.path}: {listed.cell} has no arc from {listed.related_pin}")
        for arc_index in arcs:
            plan = jobs[index].arcs[arc_index]
            # a point outside the table fails here
            interval(plan.slews, listed.slew)
            interval(plan.loads, listed.load)
            wanted[index][arc_index].append(Between(LISTED, listed.slew, listed.load))
    return wanted


def record_corner(path: Path, corner, jobs: list, runner, build: dict) -> None:
    """Tables, side-state picks and deck costs of one corner, with what it was built from."""
    cells = {}
    for job in jobs:
        arcs = []
        for arc_index, plan in enumerate(job.arcs):
            arcs.append({
                "related_pin": plan.arc.related_pin,
                "timing_sense": plan.arc.timing_sense,
                "index_1": plan.slews.tolist(),
                "index_2": plan.loads.tolist(),
                "swept": {edge: [case.state | {"input_edge": case.input_edge} for case in job.swept[(arc_index, edge)]]
                          for edge in EDGES},
                "tables": {kind: job.tables[(arc_index, kind)].tolist() for kind in TABLE_KINDS},
                "picks": {edge: {"delay": job.picks[(arc_index, edge)][0].tolist(),
                                 "slew": job.picks[(arc_index, edge)][1].tolist()} for edge in EDGES},
                # one state's own tables are the arc's tables
                "state_tables": {edge: {kind: tables.tolist()
                                        for kind, tables in job.state_tables[(arc_index, edge)].items()}
                                 for edge in EDGES if len(job.swept[(arc_index, edge)]) > 1},
            })
            if arc_index in job.between:
                arcs[-1]["between"] = record_between(job, arc_index, job.between[arc_index])
        decks = {}
        for name in job.decks:
            result = runner.history[name]
            stage, number = job.rounds[name]
            decks[name] = {"pass": stage, "round": number,
                           "points": len(result.records), "seconds": result.seconds, "peak_kb": result.peak_kb,
                           "cached": result.cached, "load_seconds": result.load_seconds,
                           "transient_seconds": result.transient_seconds}
        cells[job.bench.cell] = {"output": job.bench.output, "arcs": arcs, "capacitance": job.capacitance,
                                 "decks": decks}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner.__dict__, "ngspice": runner.version, "build": build, "cells": cells},
                               indent=1))
