# ---------------------------------------------------------------------------
# flow.py  Characterise the configured cells and write corners
# ---------------------------------------------------------------------------
import json
import time
from pathlib import Path

import numpy as np

from .characterise.decks import Bench
from .characterise.engine import ArcPlan, Job, characterise
from .characterise.thresholds import Thresholds, load_unit, time_unit
from .config import check_cells, check_corners
from .errors import TavisError
from .kit import open_kit
from .liberty.header import read_header
from .liberty.views import TABLE_KINDS, load_library
from .logic.arcs import arcs_for_output
from .spice.runner import Runner
from .write import write_corner

class FlowError(TavisError, RuntimeError):
    pass


def described(timing) -> dict:
    """A timing group as the arc builder takes it; absent optional items stay absent."""
    entry = {"related_pin": timing.related_pin, "timing_sense": timing.timing_sense}
    if timing.timing_type is not None:
        entry["timing_type"] = timing.timing_type
    if timing.when is not None:
        entry["when"] = timing.when
    return entry


def plan_cell(cell) -> tuple[str, list, list]:
    outputs = cell.outputs
    if len(outputs) != 1:
        raise FlowError(f"{cell.name} has {len(outputs)} outputs; only single-output cells are characterised")
    output = outputs[0]
    inputs = [pin.name for pin in cell.inputs]
    timings = output.timings
    arcs = arcs_for_output(output.function, output.name, inputs, [described(timing) for timing in timings])

    plans = []
    for timing, arc in zip(timings, arcs):
        first = timing.table(TABLE_KINDS[0])
        for kind in TABLE_KINDS[1:]:
            table = timing.table(kind)
            if not (np.array_equal(table.index_1, first.index_1) and np.array_equal(table.index_2, first.index_2)):
                raise FlowError(f"{cell.name} {arc.related_pin}: {kind} and {TABLE_KINDS[0]} have different indices")
        plans.append(ArcPlan(arc, np.array(first.index_1, dtype=float), np.array(first.index_2, dtype=float)))
    return output.name, inputs, plans


def bench_for(kit, netlists, cell, header, corner) -> tuple[Bench, list]:
    output, inputs, plans = plan_cell(cell)
    netlists.ports(cell.name)
    bench = Bench(kit, netlists.path(cell.name), cell.name, tuple(inputs), output, corner,
                  header.normalized_driver_waveform,
                  Thresholds.from_header(header), time_unit(header.time_unit), load_unit(header.capacitive_load_unit))
    return bench, plans


def build(config, workers: int, build_dir: Path = Path("build")) -> dict:
    kit = open_kit(config.kit, config.library)
    check_corners(config, kit)
    reference = load_library(kit.liberty(config.reference))
    netlists = config.netlists(kit)
    check_cells(config, kit, reference)
    header = read_header(reference)

    jobs = []
    for corner in config.corners:
        for short in config.cells:
            jobs.append(Job(*bench_for(kit, netlists, reference.cell(kit.cell(short)), header, corner)))

    runner = Runner(build_dir, workers)
    started = time.monotonic()
    characterise(jobs, runner)
    elapsed = time.monotonic() - started

    output_dir = Path(config.output)
    written = {}
    for corner in config.corners:
        corner_jobs = [job for job in jobs if job.bench.corner == corner]
        path = output_dir / "lib" / f"{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        comment = (f"Written by TAVIS (tavis build {config.path}) from its own {runner.version} runs of the kit's\n"
                   f"{config.kit} {corner.process} models at {corner.vdd:g} V, {corner.temp:g} C, on "
                   f"{netlists.describe()}.\n"
                   f"Header read from {config.library}__{config.reference}. No internal power or leakage.")
        write_corner(reference, config.library, corner, corner_jobs, path, comment)
        written[corner.name] = path
        record_corner(output_dir / "char" / f"{corner.name}.json", corner, corner_jobs, runner)
    return {"libraries": written, "seconds": elapsed, "jobs": jobs, "runner": runner}


def record_corner(path: Path, corner, jobs: list, runner) -> None:
    """Tables, side-state picks and deck costs of one corner, for reports."""
    cells = {}
    for job in jobs:
        arcs = []
        for arc_index, plan in enumerate(job.arcs):
            arcs.append({
                "related_pin": plan.arc.related_pin,
                "timing_sense": plan.arc.timing_sense,
                "index_1": plan.slews.tolist(),
                "index_2": plan.loads.tolist(),
                "swept": {edge: [dict(case[3]) | {"input_edge": case[2]} for case in job.swept[(arc_index, edge)]]
                          for edge in ("rise", "fall")},
                "tables": {kind: job.tables[(arc_index, kind)].tolist() for kind in TABLE_KINDS},
            })
        decks = {name: {"points": len(runner.history[name].records), "seconds": runner.history[name].seconds,
                        "peak_kb": runner.history[name].peak_kb, "cached": runner.history[name].cached}
                 for name in job.decks}
        cells[job.bench.cell] = {"arcs": arcs, "capacitance": job.capacitance, "decks": decks}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner.__dict__, "ngspice": runner.version, "cells": cells}, indent=1))
