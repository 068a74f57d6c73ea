# ---------------------------------------------------------------------------
# refine.py  Index points where linear interpolation misses
# ---------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import TavisError
from ..liberty.views import TABLE_KINDS_BY_EDGE
from ..logic.arcs import EDGES, pick_slowest
from ..spice.runner import Runner
from .engine import Job, arc_cases, case_probe, delay_of, run_probes, sweep
from .plan import bench_for, prepare
from .probe import planned_window

# A value between index points may differ from the linear interpolation of
# its neighbours by the larger of 5 % and 2 ps, the bound held between
# written tables and direct runs.
BOUND = 0.05
FLOOR_SECONDS = 2e-12

# Rounds of added points before refinement stops
MAX_ROUNDS = 3


class RefineError(TavisError, ValueError):
    pass


@dataclass(frozen=True)
class Miss:
    cell: str
    arc: int
    kind: str
    point: tuple
    interpolated: float
    simulated: float

    @property
    def error(self) -> float:
        return abs(self.interpolated - self.simulated)


def misses(interpolated: float, simulated: float, floor: float) -> bool:
    if not (np.isfinite(interpolated) and np.isfinite(simulated)):
        raise RefineError(f"{interpolated!r} against {simulated!r} cannot be compared")
    return abs(interpolated - simulated) > max(BOUND * abs(simulated), floor)


def centre(plan, i: int, j: int) -> tuple[float, float]:
    """Midpoint of grid cell (i, j) in both axes, as STA interpolates."""
    return (float(plan.slews[i] + plan.slews[i + 1]) / 2, float(plan.loads[j] + plan.loads[j + 1]) / 2)


def centre_key(plan, i: int, j: int) -> tuple:
    """A centre's edges are kept under its slew and load, which stay put when rows are added."""
    return ("c", *centre(plan, i, j))


def every_cell(job: Job) -> dict:
    return {arc_index: [(i, j) for i in range(len(plan.slews) - 1) for j in range(len(plan.loads) - 1)]
            for arc_index, plan in enumerate(job.arcs)}


def centre_pass(jobs: list[Job], runner, progress=None, cells: dict | None = None) -> None:
    """Every swept case at the centre of the grid cells asked for (all when None), by job and arc."""
    wanted = {}
    for index, job in enumerate(jobs):
        items = []
        asked = every_cell(job) if cells is None else cells.get(index, {})
        for arc_index, pairs in asked.items():
            plan = job.arcs[arc_index]
            for output_edge in EDGES:
                all_cases = arc_cases(arc_index, plan, output_edge)
                for case in job.swept[(arc_index, output_edge)]:
                    state_index = all_cases.index(case)
                    for i, j in pairs:
                        key = centre_key(plan, i, j)
                        if (case, key) in job.edges:
                            continue
                        slew, load = key[1:]
                        around = [job.edges[(case, (i + di, j + dj))] for di in (0, 1) for dj in (0, 1)]
                        far = float(np.exp(np.mean([np.log(edge.far) for edge in around])))
                        edge_slew = float(np.exp(np.mean([np.log(edge.slew) for edge in around])))
                        step, stop = planned_window(job.bench.ramp(slew), far, edge_slew)
                        probe = case_probe(case, state_index, (f"c{slew:.7g}", f"{load:.7g}"), slew, load, step,
                                           stop)
                        items.append((case, key, probe))
        if items:
            wanted[index] = items
    if wanted:
        run_probes(jobs, wanted, runner, "centres", progress=progress)


def find_misses(job: Job, cells: dict | None = None) -> list[Miss]:
    """Grid cells whose centre misses the mean of its four corners, per table."""
    found = []
    time_unit = job.bench.time_unit
    floor = FLOOR_SECONDS / time_unit
    for arc_index, pairs in (every_cell(job) if cells is None else cells).items():
        plan = job.arcs[arc_index]
        for output_edge in EDGES:
            delay_kind, slew_kind = TABLE_KINDS_BY_EDGE[output_edge]
            swept = job.swept[(arc_index, output_edge)]
            for i, j in pairs:
                key = centre_key(plan, i, j)
                _, delay = pick_slowest({case: delay_of(job, case, key, key[1]) for case in swept})
                _, edge = pick_slowest({case: job.edges[(case, key)].slew for case in swept})
                simulated = {delay_kind: delay / time_unit,
                             slew_kind: edge / job.bench.thresholds.derate / time_unit}
                for kind, value in simulated.items():
                    table = job.tables[(arc_index, kind)]
                    interpolated = float(table[i:i + 2, j:j + 2].mean())
                    if misses(interpolated, value, floor):
                        found.append(Miss(job.bench.cell, arc_index, kind, (i, j), interpolated, value))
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
    """Per arc index, the midpoints that split every grid cell that missed, on the axes that bend it."""
    added: dict = {}
    for miss in found:
        plan = job.arcs[miss.arc]
        slew, load = centre(plan, *miss.point)
        by_slew, by_load = axes_of(plan, job.tables[(miss.arc, miss.kind)], *miss.point)
        slews, loads = added.setdefault(miss.arc, (set(), set()))
        if by_slew:
            slews.add(float(f"{slew:.7g}"))
        if by_load:
            loads.add(float(f"{load:.7g}"))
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


def refinement_text(command: str, refinement: dict) -> str:
    """The refinement file: one [[arc]] table per timing group that gains points."""
    lines = [f"# Written by TAVIS ({command}): index points added where linear interpolation",
             "# between index points missed the bound at a grid-cell centre.", ""]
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

TABLE = ("| round | corner | cell | group | table | cell (i, j) | interpolated | simulated | error |",
         "|---:|---|---|---:|---|---|---:|---:|---:|")


def table_row(number: int, job: Job, miss: Miss) -> str:
    return (f"| {number} | {job.bench.corner.name} | {job.bench.kit.short(miss.cell)} | {miss.arc + 1} | "
            f"{miss.kind} | {miss.point} | {miss.interpolated:.6g} | {miss.simulated:.6g} | "
            f"{100 * miss.error / abs(miss.simulated):.2f} % |")


class Refining:
    """Every cell at every written corner, swept and checked at its grid-cell centres until none misses.

    The flow's own refinement file, if it names one, is where the rounds
    start. Each round adds the midpoints of the grid cells that missed.
    """

    def __init__(self, config, workers: int, progress=None):
        self.config = config
        self.setting = prepare(config)
        self.refinement = read_refinement(config.refinement) if config.refinement else {}
        self.runner = Runner(Path("build"), workers, progress=progress)

    def rounds(self):
        """(round number, [(job, miss)]) as each round ends, the last one with no miss."""
        config, runner = self.config, self.runner
        for number in range(1, MAX_ROUNDS + 2):
            jobs = plan_jobs(self.setting, [(corner, config.cells) for corner in config.corners], self.refinement,
                             config.refinement)
            sweep(jobs, runner, runner.progress)
            centre_pass(jobs, runner, runner.progress)
            found = [find_misses(job) for job in jobs]
            yield number, [(job, miss) for job, misses in zip(jobs, found) for miss in misses]
            if not any(found):
                return
            if number > MAX_ROUNDS:
                raise RefineError(f"grid cells still miss after {MAX_ROUNDS} rounds of refinement")
            self.refinement = merge_added(self.refinement, jobs,
                                          [added_points(job, misses) for job, misses in zip(jobs, found)])

    def write(self, path: Path) -> int:
        """The refinement file at path; the number of timing groups it refines."""
        Path(path).write_text(refinement_text(f"tavis refine {self.config.path}", self.refinement))
        return len(self.refinement)
