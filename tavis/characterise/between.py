# ---------------------------------------------------------------------------
# between.py  Direct runs between index points
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from ..errors import TavisError
from ..liberty.views import TABLE_KINDS, TABLE_KINDS_BY_EDGE
from ..logic.arcs import EDGES, pick_slowest
from .engine import Job, arc_cases, case_probe, delay_of, run_probes
from .probe import planned_window

# Kinds of point between index points, as records name them, with the letter that marks each in a
# probe id; a listed point may lie on another kind's point, so every kind has a letter of its own
ALONG_SLEW = "slew"
ALONG_LOAD = "load"
CENTRE = "centre"
LISTED = "listed"
KINDS = (ALONG_SLEW, ALONG_LOAD, CENTRE, LISTED)
LETTERS = {ALONG_SLEW: "s", ALONG_LOAD: "l", CENTRE: "c", LISTED: "p"}


class BetweenError(TavisError, ValueError):
    pass


@dataclass(frozen=True)
class Between:
    """A point off the index points: midway along one axis on an index line, a grid-cell centre, or a
    point listed in the flow's configuration."""
    kind: str
    slew: float
    load: float

    @property
    def key(self) -> tuple:
        """Edges are kept under the point's own slew and load, which stay put when index points are added."""
        return (self.kind, self.slew, self.load)


def midpoint(axis, low: int) -> float:
    return float(axis[low] + axis[low + 1]) / 2


def between_points(plan) -> list[Between]:
    """Midpoints along slew on every load line, along load on every slew line, and every grid-cell centre."""
    slews, loads = plan.slews, plan.loads
    points = [Between(ALONG_SLEW, midpoint(slews, i), float(load)) for i in range(len(slews) - 1) for load in loads]
    points += [Between(ALONG_LOAD, float(slew), midpoint(loads, j)) for slew in slews for j in range(len(loads) - 1)]
    points += [Between(CENTRE, midpoint(slews, i), midpoint(loads, j))
               for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
    return points


def interval(axis, value: float) -> int:
    """Index of the interval that holds value, the last one for the last index point; outside fails."""
    axis = np.asarray(axis, dtype=float)
    if axis.size < 2 or not axis[0] <= value <= axis[-1]:
        raise BetweenError(f"{value:g} lies outside the index {axis[0]:g} to {axis[-1]:g}")
    return min(int(np.searchsorted(axis, value, side="right")) - 1, axis.size - 2)


def bilinear(slews, loads, table, slew: float, load: float) -> float:
    """A table at (slew, load) as STA reads it: linear in each axis between the index points around it."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(slews), len(loads)):
        raise BetweenError(f"a table of {table.shape} on a {len(slews)} by {len(loads)} grid")
    i, j = interval(slews, slew), interval(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * ((1 - v) * table[i, j] + v * table[i, j + 1])
                 + u * ((1 - v) * table[i + 1, j] + v * table[i + 1, j + 1]))


def around(plan, point: Between) -> list[tuple]:
    """The index points a point lies between: the two ends of its interval for a midpoint along one axis,
    else the four corners of the grid cell that holds it."""
    i, j = interval(plan.slews, point.slew), interval(plan.loads, point.load)
    if point.kind == ALONG_SLEW:
        return [(i, j), (i + 1, j)] if point.load == plan.loads[j] else [(i, j + 1), (i + 1, j + 1)]
    if point.kind == ALONG_LOAD:
        return [(i, j), (i, j + 1)] if point.slew == plan.slews[i] else [(i + 1, j), (i + 1, j + 1)]
    return [(i + di, j + dj) for di in (0, 1) for dj in (0, 1)]


# --- Pass --------------------------------------------------------------------

def between_pass(jobs: list[Job], wanted: dict, runner, progress=None) -> None:
    """Every swept state of every arc at its wanted points; wanted maps a job index to {arc index: points}.

    Each window is planned from the geometric mean of the far crossings and
    slews at the index points around the point, in the same state: the two
    ends of a midpoint's own interval, so that the other axis's larger slews
    do not coarsen its step, else the four corners of its grid cell.
    """
    items_by_job = {}
    for index, by_arc in wanted.items():
        job = jobs[index]
        items = []
        for arc_index, points in by_arc.items():
            plan = job.arcs[arc_index]
            for output_edge in EDGES:
                all_cases = arc_cases(arc_index, plan, output_edge)
                for case in job.swept[(arc_index, output_edge)]:
                    state_index = all_cases.index(case)
                    for point in points:
                        if (case, point.key) in job.edges:
                            continue
                        edges = [job.edges[(case, grid)] for grid in around(plan, point)]
                        far = float(np.exp(np.mean([np.log(edge.far) for edge in edges])))
                        edge_slew = float(np.exp(np.mean([np.log(edge.slew) for edge in edges])))
                        step, stop = planned_window(job.bench.ramp(point.slew), far, edge_slew)
                        label = (f"{LETTERS[point.kind]}{point.slew:.7g}", f"{point.load:.7g}")
                        probe = case_probe(case, state_index, label, point.slew, point.load, step, stop)
                        items.append((case, point.key, probe))
        if items:
            items_by_job[index] = items
    if items_by_job:
        run_probes(jobs, items_by_job, runner, "between", progress=progress)


def slowest_between(job: Job, arc_index: int, points: list[Between]) -> dict:
    """{table kind: values at the points}: the longest delay and the longest slew over the swept states,
    in the library's units, as the tables take them."""
    time_unit = job.bench.time_unit
    values = {}
    for output_edge in EDGES:
        delay_kind, slew_kind = TABLE_KINDS_BY_EDGE[output_edge]
        swept = job.swept[(arc_index, output_edge)]
        delays, slews = [], []
        for point in points:
            delays.append(pick_slowest({case: delay_of(job, case, point.key, point.slew) for case in swept})[1])
            slews.append(pick_slowest({case: job.edges[(case, point.key)].slew for case in swept})[1])
        values[delay_kind] = np.array(delays) / time_unit
        values[slew_kind] = np.array(slews) / job.bench.thresholds.derate / time_unit
    return values


def record_between(job: Job, arc_index: int, points: list[Between]) -> dict:
    """The record of one arc's points: where each lies and the value of every table there."""
    values = slowest_between(job, arc_index, points)
    return {"points": [[point.kind, point.slew, point.load] for point in points],
            "tables": {kind: column.tolist() for kind, column in values.items()}}


def read_between(entry: dict, where: str) -> tuple[list[Between], dict]:
    """Points and values of one arc's record; a missing or garbled record fails, naming where."""
    record = entry.get("between")
    if not isinstance(record, dict) or set(record) != {"points", "tables"}:
        raise BetweenError(f"{where}: no record of points between index points")
    if not isinstance(record["points"], list):
        raise BetweenError(f"{where}: {record['points']!r} is not a list of points between index points")
    points = []
    for item in record["points"]:
        if (not isinstance(item, list) or len(item) != 3 or item[0] not in KINDS
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                           for value in item[1:])):
            raise BetweenError(f"{where}: {item!r} is not a point between index points")
        points.append(Between(item[0], float(item[1]), float(item[2])))
    if not isinstance(record["tables"], dict) or set(record["tables"]) != set(TABLE_KINDS):
        raise BetweenError(f"{where}: the points need exactly the tables {', '.join(TABLE_KINDS)}")
    tables = {}
    for kind, column in record["tables"].items():
        try:
            column = np.asarray(column, dtype=float)
        except (TypeError, ValueError):
            raise BetweenError(f"{where} {kind}: {column!r} are not numbers") from None
        if column.shape != (len(points),) or not np.all(np.isfinite(column)):
            raise BetweenError(f"{where} {kind}: {column.size} values for {len(points)} points, or one no number")
        tables[kind] = column
    return points, tables
