# ---------------------------------------------------------------------------
# refine.py  Index points where linear interpolation misses
# ---------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..config import qualified
from ..errors import TavisError
from ..logic.arcs import EDGES
from ..spice.runner import Runner
from .between import ALONG_LOAD, ALONG_SLEW, CENTRE, Between, between_pass, between_points, bilinear, interval, \
    slowest_between
from .engine import Job, arc_cases, assemble, full_pass, sweep
from .plan import bench_for, prepare

# A value between index points may differ from the linear interpolation of
# its neighbours by the larger of 5 % and 2 ps, the bound held between
# written tables and direct runs.
BOUND = 0.05
FLOOR_SECONDS = 2e-12

# Rounds of added points before refinement stops
MAX_ROUNDS = 4


class RefineError(TavisError, ValueError):
    pass


@dataclass(frozen=True)
class Miss:
    cell: str
    arc: int
    kind: str
    point: Between
    interpolated: float
    simulated: float

    @property
    def error(self) -> float:
        return abs(self.interpolated - self.simulated)


def misses(interpolated: float, simulated: float, floor: float, share: float = 1.0) -> bool:
    """Whether interpolation misses a share of the bound."""
    if not (np.isfinite(interpolated) and np.isfinite(simulated)):
        raise RefineError(f"{interpolated!r} against {simulated!r} cannot be compared")
    return abs(interpolated - simulated) > share * max(BOUND * abs(simulated), floor)


def every_point(job: Job) -> dict:
    return {arc_index: between_points(plan) for arc_index, plan in enumerate(job.arcs)}


def every_state(jobs: list[Job], runner, progress=None) -> None:
    """Sweep every side state of every arc, so that a state slowest only inside a table is seen."""
    for job in jobs:
        for arc_index, plan in enumerate(job.arcs):
            for output_edge in EDGES:
                job.swept[(arc_index, output_edge)] = arc_cases(arc_index, plan, output_edge)
    full_pass(jobs, runner, progress, "states")
    for job in jobs:
        assemble(job)


def find_misses(job: Job, points: dict | None = None, share: float = 1.0) -> list[Miss]:
    """Points between index points whose value misses the table's interpolation there, per table."""
    found = []
    floor = FLOOR_SECONDS / job.bench.time_unit
    for arc_index, wanted in (every_point(job) if points is None else points).items():
        plan = job.arcs[arc_index]
        for kind, values in slowest_between(job, arc_index, wanted).items():
            table = job.tables[(arc_index, kind)]
            for point, value in zip(wanted, values):
                interpolated = bilinear(plan.slews, plan.loads, table, point.slew, point.load)
                if misses(interpolated, float(value), floor, share):
                    found.append(Miss(job.bench.cell, arc_index, kind, point, interpolated, float(value)))
    return found


def bow(axis, values, low: int) -> float:
    """Distance of the quadratic through three neighbouring points from the chord at the middle of
    interval [low, low + 1], the largest over the triples that hold that interval."""
    width = float(axis[low + 1] - axis[low])
    found = 0.0
    for first in (low - 1, low):
        if first < 0 or first + 2 >= len(axis):
            continue
        x, y = axis[first:first + 3], values[first:first + 3]
        second = ((y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])) / (x[2] - x[0])
        found = max(found, abs(float(second)) * width ** 2 / 4)
    return found


def axes_of(plan, table, i: int, j: int) -> tuple[bool, bool]:
    """Whether the slew axis, the load axis or both bend a grid cell: the axis whose bow is the larger,
    and the other too where its bow is at least half of it."""
    along_slew = max(bow(plan.slews, table[:, column], i) for column in (j, j + 1))
    along_load = max(bow(plan.loads, table[row, :], j) for row in (i, i + 1))
    larger = max(along_slew, along_load)
    return along_slew >= larger / 2, along_load >= larger / 2


def added_points(job: Job, found: list[Miss]) -> dict:
    """Per arc index, the midpoints that split every interval that missed: the interval of a midpoint
    along one axis, and a grid-cell centre's on the axes that bend its cell."""
    added: dict = {}
    for miss in found:
        plan, point = job.arcs[miss.arc], miss.point
        by_slew, by_load = point.kind == ALONG_SLEW, point.kind == ALONG_LOAD
        if point.kind == CENTRE:
            by_slew, by_load = axes_of(plan, job.tables[(miss.arc, miss.kind)], interval(plan.slews, point.slew),
                                       interval(plan.loads, point.load))
        slews, loads = added.setdefault(miss.arc, (set(), set()))
        if by_slew:
            slews.add(float(f"{point.slew:.7g}"))
        if by_load:
            loads.add(float(f"{point.load:.7g}"))
    return {arc: (sorted(slews), sorted(loads)) for arc, (slews, loads) in added.items()}


# --- Refinement file ---------------------------------------------------------

def merge_added(refinement: dict, jobs: list[Job], added_by_job: list[dict]) -> dict:
    """The refinement with the points each job's arcs gained added to it."""
    merged = {key: dict(entry) for key, entry in refinement.items()}
    for job, added in zip(jobs, added_by_job):
        for arc_index, (slews, loads) in added.items():
            arc = job.arcs[arc_index].arc
            key = (job.bench.kit.short(job.bench.cell), arc_index + 1)
            entry = merged.setdefault(key, {"cell": key[0], "group": key[1], "related_pin": arc.related_pin,
                                            "timing_sense": arc.timing_sense, "slews": [], "loads": []})
            entry["slews"] = sorted(set(entry["slews"]) | set(slews))
            entry["loads"] = sorted(set(entry["loads"]) | set(loads))
    return merged


def refinement_text(command: str, refinement: dict, share: float = 1.0, start=None) -> str:
    """The refinement file: one [[arc]] table per timing group that gains points."""
    bound = "the bound" if share == 1 else f"{100 * share:g} % of the bound"
    lines = [f"# Written by TAVIS ({command}): index points added where linear interpolation",
             f"# missed {bound} midway between index points, at a configured corner."]
    if start is not None:
        lines.append(f"# The points that {start} held before the run are kept, whatever rule added them.")
    lines.append("")
    for _, entry in sorted(refinement.items()):
        lines += ["[[arc]]", f'cell         = "{entry["cell"]}"', f"group        = {entry['group']}",
                  f'related_pin  = "{entry["related_pin"]}"', f'timing_sense = "{entry["timing_sense"]}"',
                  f"slews        = [{', '.join(f'{value:.7g}' for value in entry['slews'])}]",
                  f"loads        = [{', '.join(f'{value:.7g}' for value in entry['loads'])}]", ""]
    return "\n".join(lines)


ARC_KEYS = {"cell", "group", "related_pin", "timing_sense", "slews", "loads"}


def read_refinement(path: Path) -> dict:
    """{(cell, group number): entry} of a refinement file."""
    path = Path(path)
    if not path.is_file():
        raise RefineError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RefineError(f"{path}: {error}") from None
    if set(data) - {"arc"}:
        raise RefineError(f"{path}: unknown keys {sorted(set(data) - {'arc'})}")
    found = {}
    for entry in data.get("arc", []):
        if set(entry) != ARC_KEYS:
            raise RefineError(f"{path}: an [[arc]] needs exactly {sorted(ARC_KEYS)}")
        for key in ("slews", "loads"):
            values = entry[key]
            if not isinstance(values, list) or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                       and value > 0 for value in values):
                raise RefineError(f"{path}: {entry['cell']} group {entry['group']}: {key} must be positive numbers")
        found[(entry["cell"], entry["group"])] = entry
    return found


def refine_plans(short: str, plans: list, refinement: dict, path) -> list:
    """Plans with the file's points added to the arcs it names; an arc that does not match fails."""
    for number, plan in enumerate(plans, 1):
        entry = refinement.get((short, number))
        if entry is None:
            continue
        if (entry["related_pin"], entry["timing_sense"]) != (plan.arc.related_pin, plan.arc.timing_sense):
            raise RefineError(f"{path}: {short} group {number} is {plan.arc.related_pin} {plan.arc.timing_sense}, "
                              f"not {entry['related_pin']} {entry['timing_sense']}")
        for axis, added in (("slews", entry["slews"]), ("loads", entry["loads"])):
            values = getattr(plan, axis)
            if any(not values[0] < value < values[-1] for value in added):
                raise RefineError(f"{path}: {short} group {number}: a refinement of {axis} lies outside the table")
            setattr(plan, axis, np.union1d(values, np.array(added, dtype=float)))
    return plans


def plan_jobs(setting, pairs, refinement: dict, source, models: str = "reduced",
              anchored=lambda corner, short: False) -> list[Job]:
    """A job for every cell of every (corner, cells) pair, on the shipped grid with the refinement's points."""
    kit = setting.kit
    jobs = []
    for corner, cells in pairs:
        for short in cells:
            cell = setting.reference.cell(kit.cell(short))
            bench, plans = bench_for(kit, setting.netlists, cell, setting.header, corner, models)
            jobs.append(Job(bench, refine_plans(short, plans, refinement, source), anchor=anchored(corner, short)))
    return jobs


# --- Rounds of refinement ----------------------------------------------------

TABLE = ("| round | corner | cell | group | table | point | slew | load | interpolated | simulated | error |",
         "|---:|---|---|---:|---|---|---:|---:|---:|---:|---:|")


def table_row(number: int, job: Job, miss: Miss) -> str:
    return (f"| {number} | {job.bench.corner.name} | {job.bench.kit.short(miss.cell)} | {miss.arc + 1} | "
            f"{miss.kind} | {miss.point.kind} | {miss.point.slew:.7g} | {miss.point.load:.7g} | "
            f"{miss.interpolated:.6g} | {miss.simulated:.6g} | {100 * miss.error / abs(miss.simulated):.2f} % |")


class Refining:
    """Every cell at every configured corner, swept in every side state and run between its index points
    until no point misses a share of the bound.

    The flow's own refinement file, if it names one, is where the rounds
    start. Each round adds the midpoints of the intervals that missed.
    """

    def __init__(self, config, workers: int, progress=None, share: float = 1.0):
        if not 0 < share <= 1:
            raise RefineError(f"a share of the bound must lie above 0 and at most 1, not {share:g}")
        self.config = config
        self.share = share
        self.setting = prepare(config)
        self.refinement = read_refinement(config.refinement) if config.refinement else {}
        self.runner = Runner(Path("build"), workers, progress=progress)

    @property
    def skipped(self) -> list:
        """Configured corners outside the temperatures of the kit's device models, which are not run."""
        return [corner for corner in self.config.corners if not qualified(corner)]

    def rounds(self):
        """(round number, [(job, miss)]) as each round ends, the last one with no miss."""
        config, runner = self.config, self.runner
        pairs = [(corner, config.corner_cells(corner)) for corner in config.corners if qualified(corner)]
        for number in range(1, MAX_ROUNDS + 2):
            jobs = plan_jobs(self.setting, pairs, self.refinement, config.refinement)
            sweep(jobs, runner, runner.progress)
            every_state(jobs, runner, runner.progress)
            between_pass(jobs, {index: every_point(job) for index, job in enumerate(jobs)}, runner, runner.progress)
            found = [find_misses(job, share=self.share) for job in jobs]
            yield number, [(job, miss) for job, misses in zip(jobs, found) for miss in misses]
            if not any(found):
                return
            if number > MAX_ROUNDS:
                raise RefineError(f"points between index points still miss after {MAX_ROUNDS} rounds of refinement")
            self.refinement = merge_added(self.refinement, jobs,
                                          [added_points(job, misses) for job, misses in zip(jobs, found)])

    def write(self, path: Path) -> int:
        """The refinement file at path; the number of timing groups it refines."""
        command = f"tavis refine {self.config.path}" + (f" --share {self.share:g}" if self.share != 1 else "")
        Path(path).write_text(refinement_text(command, self.refinement, self.share, self.config.refinement))
        return len(self.refinement)
