# ---------------------------------------------------------------------------
# accuracy.py  Characteriser against a fine-step reference run
# ---------------------------------------------------------------------------
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..config import Corner
from ..errors import TavisError
from ..spice.runner import Runner
from .engine import Job, corner_pass, delay_of, run_probes
from .plan import ArcPlan, bench_for, prepare

# Each accepted transient is rerun with a twentieth of its step and a hundredth
# of ngspice's default relative tolerance.
REFERENCE_STEP_DIVISOR = 20
REFERENCE_OPTIONS = "reltol=1e-5"

# An error is taken relative to the larger of the value and 10 ps, so the 1 %
# limit never asks for less than 0.1 ps where a delay passes through zero.
LIMIT = 0.01
SCALE_FLOOR = 10e-12

# Sample by cell and related pin: (input slews, loads), each run at its four
# corners. nor3_2 A spans the kit's grid and its middle, nor3_2 C has delays
# near zero at slow input, and buf_8 has an inner stage that a coarse step
# misses.
SAMPLES = {
    "nor3_2": (("A", (0.01, 1.5), (0.0005, 0.0924782)),
               ("A", (0.1224745, 0.2823108), (0.0067999, 0.0162312)),
               ("C", (0.6507428, 1.5), (0.0005, 0.001193479))),
    "buf_8": (("A", (0.02817269, 0.07937005), (0.002320794, 0.01077217)),),
}

# Points that missed by about 1 % at 1.00 V, -40 C before the input edge was
# written with its own breakpoints
COLD = (1.00, -40.0)
COLD_SAMPLES = {
    "nor3_2": (("A", (0.2823108, 0.6507428), (0.0005, 0.001193479)),),
    "buf_8": (("A", (0.02817269, 0.07937005), (0.002320794, 0.01077217)),),
}


class AccuracyError(TavisError, AssertionError):
    pass


@dataclass(frozen=True)
class Row:
    vdd: float
    probe: str
    slew: float
    load: float
    delay: float
    delay_reference: float
    transition: float
    transition_reference: float

    @property
    def delay_error(self) -> float:
        return abs(self.delay - self.delay_reference) / max(abs(self.delay_reference), SCALE_FLOOR)

    @property
    def transition_error(self) -> float:
        return abs(self.transition - self.transition_reference) / max(abs(self.transition_reference), SCALE_FLOOR)


def worst(rows: list[Row]) -> tuple[float, Row]:
    if not rows:
        raise AccuracyError("no sample points were compared")

    # max() drops a NaN that follows a finite value, so every row is checked first
    for row in rows:
        for name, error in (("delay", row.delay_error), ("transition", row.transition_error)):
            if not np.isfinite(error):
                raise AccuracyError(f"point {row.probe} at {row.vdd} V has no finite {name} error")

    errors = [(max(row.delay_error, row.transition_error), index) for index, row in enumerate(rows)]
    error, index = max(errors)
    return error, rows[index]


def check(rows: list[Row], limit: float = LIMIT) -> float:
    error, row = worst(rows)
    if error > limit:
        raise AccuracyError(f"characteriser misses its fine-step reference by {100 * error:.3f} % at "
                            f"{row.vdd} V point {row.probe} (limit {100 * limit:g} %)")
    return error


def sample(bench, plans: list, runner) -> list[Row]:
    """Run the plans' table corners by the characteriser's rules, then again as the reference."""
    job = Job(bench, plans)
    corner_pass([job], runner)

    reference = Job(bench, plans)
    items = []
    for (case, point), probe in sorted(job.accepted.items(), key=lambda item: item[1].id):
        fine = replace(probe, step=probe.step / REFERENCE_STEP_DIVISOR, attempt=1)
        items.append((case, point, fine))
    run_probes([reference], {0: items}, runner, "reference", REFERENCE_OPTIONS)

    rows = []
    for key, probe in sorted(job.accepted.items(), key=lambda item: item[1].id):
        case, point = key
        plan = plans[case.arc]
        slew = plan.slews[point[0]]
        ours, theirs = job.edges[key], reference.edges[key]
        rows.append(Row(bench.corner.vdd, f"{bench.kit.short(bench.cell)}.{plan.arc.related_pin}.{probe.id}",
                        float(slew), float(plan.loads[point[1]]),
                        delay_of(job, case, point, slew), delay_of(reference, case, point, slew),
                        ours.slew, theirs.slew))
    return rows


def sample_plans(cell_plans: list, pins_and_grids) -> list:
    """Arc plans of the sample for one cell, from its full plans."""
    plans = []
    for pin, slews, loads in pins_and_grids:
        arc = next(plan.arc for plan in cell_plans if plan.arc.related_pin == pin)
        plans.append(ArcPlan(arc, np.array(slews), np.array(loads)))
    return plans


def run_samples(kit, netlists, reference, header, corner, runner, samples=SAMPLES) -> list[Row]:
    rows = []
    for short, pins_and_grids in samples.items():
        bench, plans = bench_for(kit, netlists, reference.cell(kit.cell(short)), header, corner)
        rows += sample(bench, sample_plans(plans, pins_and_grids), runner)
    return rows


# --- Accuracy table ----------------------------------------------------------

TABLE = ("| corner | point | slew (ns) | load (pF) | delay (ps) | reference (ps) | transition (ps) | reference (ps) |"
         " error (%) |",
         "|---|---|---:|---:|---:|---:|---:|---:|---:|")


def table_row(corner, row: Row) -> str:
    return (f"| {corner.name} | {row.probe} | {row.slew:g} | {row.load:g} | {row.delay * 1e12:.3f} | "
            f"{row.delay_reference * 1e12:.3f} | {row.transition * 1e12:.3f} | "
            f"{row.transition_reference * 1e12:.3f} | "
            f"{100 * max(row.delay_error, row.transition_error):.3f} |")


def sample_corners(config) -> list[tuple[Corner, dict]]:
    """Every written corner, one anchor at each supply they leave out, and the cold corner, with their samples.

    The anchor taken at a supply is the one nearest 25 C, the first listed
    of two equally near.
    """
    supplies = {corner.vdd for corner in config.corners}
    others = []
    for anchor in sorted(config.anchors, key=lambda anchor: (anchor.vdd, abs(anchor.temp - 25.0))):
        if anchor.vdd not in supplies:
            supplies.add(anchor.vdd)
            others.append(anchor)
    cold = Corner("tt_n40C_1v00", "tt", *COLD)
    return [(corner, SAMPLES) for corner in (*config.corners, *others)] + [(cold, COLD_SAMPLES)]


def corner_rows(config, workers: int):
    """The sample rows of every corner as it is run, with the corner's failure or None.

    The runner is started before the first corner is asked for.
    """
    setting = prepare(config)
    runner = Runner(Path("build"), workers)

    def rows():
        for corner, samples in sample_corners(config):
            found = run_samples(setting.kit, setting.netlists, setting.reference, setting.header, corner, runner,
                                samples)
            failure = None
            try:
                check(found)
            except AccuracyError as error:
                failure = error
            yield corner, found, failure

    return rows()
