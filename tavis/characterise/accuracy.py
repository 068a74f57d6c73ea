# ---------------------------------------------------------------------------
# accuracy.py  Characteriser against a fine-step reference run
# ---------------------------------------------------------------------------
from dataclasses import dataclass, replace

import numpy as np

from .engine import ArcPlan, Job, corner_pass, delay_of, run_probes
from .probe import Probe

# Each accepted transient is rerun with a twentieth of its step and a hundredth
# of ngspice's default relative tolerance.
REFERENCE_STEP_DIVISOR = 20
REFERENCE_OPTIONS = "reltol=1e-5"
LIMIT = 0.01

# nor3_2 A to Y at the corners and the middle of the kit's grid
SAMPLE_GRIDS = (
    ((0.01, 1.5), (0.0005, 0.0924782)),
    ((0.1224745, 0.2823108), (0.0067999, 0.0162312)),
)


class AccuracyError(AssertionError):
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
        return abs(self.delay - self.delay_reference) / abs(self.delay_reference)

    @property
    def transition_error(self) -> float:
        return abs(self.transition - self.transition_reference) / abs(self.transition_reference)


def worst(rows: list[Row]) -> tuple[float, Row]:
    if not rows:
        raise AccuracyError("no sample points were compared")
    errors = [(max(row.delay_error, row.transition_error), index) for index, row in enumerate(rows)]
    error, index = max(errors)
    if not np.isfinite(error):
        raise AccuracyError(f"point {rows[index].probe} has no finite error")
    return error, rows[index]


def check(rows: list[Row], limit: float = LIMIT) -> float:
    error, row = worst(rows)
    if error > limit:
        raise AccuracyError(f"characteriser misses its fine-step reference by {100 * error:.3f} % at "
                            f"{row.vdd} V point {row.probe} (limit {100 * limit:g} %)")
    return error


def sample(bench, arc, runner) -> list[Row]:
    plans = [ArcPlan(arc, np.array(slews), np.array(loads)) for slews, loads in SAMPLE_GRIDS]
    job = Job(bench, plans)
    corner_pass([job], runner)

    reference = Job(bench, plans)
    items = []
    for (case, point), probe in sorted(job.accepted.items(), key=lambda item: item[1].id):
        fine = replace(probe, step=probe.step / REFERENCE_STEP_DIVISOR, attempt=1)
        items.append((fine, arc.related_pin, point))
    run_probes([reference], {0: items}, runner, "reference", REFERENCE_OPTIONS)

    rows = []
    for key, probe in sorted(job.accepted.items(), key=lambda item: item[1].id):
        case, point = key
        plan = plans[case[0]]
        slew = plan.slews[point[0]]
        ours, theirs = job.edges[key], reference.edges[key]
        rows.append(Row(bench.corner.vdd, probe.id, float(slew), float(plan.loads[point[1]]),
                        delay_of(job, case, point, slew), delay_of(reference, case, point, slew),
                        ours.slew, theirs.slew))
    return rows
