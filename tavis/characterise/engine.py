# ---------------------------------------------------------------------------
# engine.py  Passes of probes over cells and corners
# ---------------------------------------------------------------------------
import math
import numbers
from contextlib import contextmanager
from dataclasses import dataclass, field, replace

import numpy as np

from ..errors import TavisError
from ..liberty.views import TABLE_KINDS_BY_EDGE
from ..logic.arcs import EDGES, Case, pick_slowest
from ..spice.runner import Interrupted
from .decks import EDGE_SEGMENTS, HOLD_POINTS, OPTIONS, Bench
from .plan import ArcPlan
from .probe import Edge, Probe, ProbeError, corner_estimates, first_window, planned_window, settle

# Points in one deck at most, for the worker's memory
POINTS_PER_DECK = 160

# A capacitance point is kept when the output has settled within this share
# of the swing, so that the Miller charge is wholly counted.
SETTLED = 0.02

# The input charge holds the Miller charge of inner stages that switch faster
# than the output, so its step is finer than an arc point's. xor2_4 A rise at
# 1.00 V, -40 C came out 1.7 % low at a twentieth of the output slew and
# within 0.02 % of a tenth of a 200th. Where the ramp or the output edge is
# fast, a 40th of the shorter of the two is already within 0.13 % of a 2000th
# of the slew, and cheaper, so the coarser of the two rules is taken.
CAPACITANCE_STEPS_PER_SLEW = 200
CAPACITANCE_STEPS_PER_EDGE = 40


def capacitance_step(ramp: float, slew: float) -> float:
    return max(slew / CAPACITANCE_STEPS_PER_SLEW, min(ramp, slew) / CAPACITANCE_STEPS_PER_EDGE)


# Pass names as progress and interruption lines print them
PASS_NAMES = {"corners": "table corners", "table": "table sweep", "states": "shared side states",
              "between": "points between index points", "capacitance": "capacitance"}


class CharacterisationError(TavisError, RuntimeError):
    pass


def round_label(stage: str, number: int, where: str = "") -> str:
    return PASS_NAMES.get(stage, stage) + (f" of {where}" if where else "") + f", round {number}"


@contextmanager
def naming(label: str, progress=None):
    """Tell progress which round runs, and name it in an interruption raised inside."""
    if progress is not None:
        progress.begin(label)
    try:
        yield
    except Interrupted as interruption:
        interruption.during = interruption.during or label
        raise


@dataclass
class Job:
    bench: Bench
    arcs: list
    edges: dict = field(default_factory=dict)
    accepted: dict = field(default_factory=dict)
    swept: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    picks: dict = field(default_factory=dict)
    state_tables: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    capacitance_states: dict = field(default_factory=dict)
    decks: list = field(default_factory=list)
    rounds: dict = field(default_factory=dict)
    between: dict = field(default_factory=dict)
    tag: str = ""
    anchor: bool = False

    @property
    def label(self) -> str:
        label = f"{self.bench.kit.short(self.bench.cell)}.{self.bench.corner.name}"
        return f"{label}.{self.tag}" if self.tag else label


def arc_cases(arc_index: int, plan: ArcPlan, output_edge: str) -> list[Case]:
    """Cases of one output edge in state order.

    A sample of plans can repeat or skip arcs of the cell, so each case takes
    the place of its plan in the job as its arc index.
    """
    return [replace(case, arc=arc_index) for case in plan.arc.cases_for(output_edge)]


def table_corners(plan: ArcPlan) -> list:
    return sorted({(i, j) for i in (0, len(plan.slews) - 1) for j in (0, len(plan.loads) - 1)})


def case_probe(case: Case, state_index: int, point: tuple, slew: float, load: float, step: float,
               stop: float) -> Probe:
    i, j = point
    id = f"a{case.arc}{case.output_edge[0]}{case.input_edge[0]}{state_index}_{i}_{j}"
    return Probe(id, case.arc, case.input_edge, case.output_edge, case.side_state, slew, load, step, stop)


# --- Batches of decks --------------------------------------------------------

def deck_limits(costs: list[float], workers: int) -> tuple[int, float]:
    """Most points and most estimated steps in one deck of a batch.

    Both shares are floored, so a batch of at least as many points as
    workers makes at least one deck per worker.
    """
    points = max(1, min(POINTS_PER_DECK, len(costs) // workers))

    # Added in order, as cut() adds them. Python 3.12 and later sum floats
    # with compensation, and a total that differs in its last bit from the
    # running one can push the last point of a batch into a deck of its own.
    total = 0.0
    for cost in costs:
        total += cost
    return points, total / workers


def cut(points: list, most_points: int, most_steps: float) -> list[list]:
    """Consecutive points in decks within both limits; a point over the step limit stands alone."""
    chunks, chunk, steps = [], [], 0.0
    for point in points:
        cost = point[3]
        if chunk and (len(chunk) == most_points or steps + cost > most_steps):
            chunks.append(chunk)
            chunk, steps = [], 0.0
        chunk.append(point)
        steps += cost
    if chunk:
        chunks.append(chunk)
    return chunks


def run_batch(jobs: list[Job], wanted: dict, runner, kind: str, name, options: str = OPTIONS,
              round: tuple = ("batch", 1)) -> list:
    """Run wanted points as one batch of decks, the costliest first.

    wanted maps a job index to (point id, point text, item, estimated steps)
    tuples, name(job, number) names the decks of a job, and round (pass name
    and number) is kept for each deck in job.rounds. The result holds
    (job index, deck name, item, record) in deck and point order. A point
    without a record fails. Decks are cut by limits set from the points of
    their own corner, so a corner's decks do not change with the corners
    beside it.
    """
    costs: dict = {}
    for index, points in wanted.items():
        costs.setdefault(jobs[index].bench.corner, []).extend(point[3] for point in points)
    limits = {corner: deck_limits(corner_costs, runner.workers) for corner, corner_costs in costs.items()}
    decks, members, steps = [], {}, {}
    for index, points in wanted.items():
        job = jobs[index]
        for number, chunk in enumerate(cut(points, *limits[job.bench.corner])):
            deck_name = name(job, number)
            decks.append(job.bench.deck(kind, deck_name, [text for _, text, _, _ in chunk], options))
            members[deck_name] = (index, chunk)
            steps[deck_name] = sum(cost for *_, cost in chunk)
            job.decks.append(deck_name)
            job.rounds[deck_name] = round
    results = runner.run(sorted(decks, key=lambda deck: -steps[deck.name]))

    found = []
    for deck_name, (index, chunk) in members.items():
        records = {record["id"]: record for record in results[deck_name].records}
        for id, _, item, _ in chunk:
            if id not in records:
                raise CharacterisationError(f"deck {deck_name}: no result for point {id}")
            found.append((index, deck_name, item, records[id]))
    return found


def estimated_steps(step: float, stop: float) -> float:
    """Time points of one transient: its window over its step, and the input source's breakpoints."""
    return stop / step + EDGE_SEGMENTS + HOLD_POINTS


# --- Probe loop --------------------------------------------------------------

def run_probes(jobs: list[Job], wanted: dict, runner, stage: str, options: str = OPTIONS, progress=None,
               where: str = "") -> None:
    """Run every wanted probe until each has a clean edge.

    wanted maps a job index to a list of (case, grid point, probe). Results
    land in job.edges keyed by (case, grid point).
    """
    active = {index: list(items) for index, items in wanted.items() if items}
    iteration = 0
    while active:
        iteration += 1
        with naming(round_label(stage, iteration, where), progress):
            points = {}
            for index, items in active.items():
                job = jobs[index]
                points[index] = [(probe.id, job.bench.arc_point(probe, job.arcs[case.arc].arc.related_pin),
                                  (case, point, probe), estimated_steps(probe.step, probe.stop))
                                 for case, point, probe in items]
            prefix = f"{stage}{iteration}"
            found = run_batch(jobs, points, runner, "transition arc",
                              lambda job, number: f"{job.label}.{prefix}.{number}", options, (stage, iteration))

        next_active: dict = {}
        for index, deck_name, (case, point, probe), record in found:
            job = jobs[index]
            try:
                outcome = settle(probe, record, job.bench.corner.vdd, job.bench.ramp(probe.slew))
            except ProbeError as error:
                raise CharacterisationError(f"{job.label} deck {deck_name}: {error}") from error
            if isinstance(outcome, Edge):
                job.edges[(case, point)] = outcome
                job.accepted[(case, point)] = probe
            else:
                next_active.setdefault(index, []).append((case, point, outcome))
        active = next_active
        if progress is not None:
            progress.round(stage, iteration, len(found), sum(len(items) for items in active.values()), where)


def delay_of(job: Job, case: Case, point: tuple, slew: float) -> float:
    edge = job.edges[(case, point)]
    return edge.mid - job.bench.input_threshold_time(slew, case.input_edge)


# --- Corner order ------------------------------------------------------------

def corner_waves(jobs: list[Job]) -> list[list[int]]:
    """Job indices grouped by corner, lowest supply first, then lowest temperature.

    A corner whose source is slower than itself sees every edge in its first
    window, and at worst reruns it once at the planned step; one started from
    a faster source can need several longer windows. The order depends on the
    configured corners alone, so the windows a corner starts from, and with
    them its tables, do not depend on what the cache holds.
    """
    corners = sorted({job.bench.corner for job in jobs}, key=lambda corner: (corner.vdd, corner.temp, corner.name))
    return [[index for index, job in enumerate(jobs) if job.bench.corner == corner] for corner in corners]


def nearest_finished(job: Job, finished: list[Job]) -> Job | None:
    """The finished job of the same cell, netlist and supply at the nearest temperature; the first listed on a tie.

    A source at another supply is not taken: 1.80 V table corners started
    from 1.00 V windows ran 141 transients where the generic window ran 113.
    An anchor takes its windows from anchors alone, so that its decks, and
    with them its cache keys, are the same whatever corners are configured
    beside it.
    """
    same = [other for other in finished if other.bench.cell == job.bench.cell
            and other.bench.netlist == job.bench.netlist and other.bench.corner.vdd == job.bench.corner.vdd
            and (other.anchor or not job.anchor)]
    if not same:
        return None
    return min(same, key=lambda other: abs(other.bench.corner.temp - job.bench.corner.temp))


def opening_window(job: Job, source: Job | None, case: Case, point: tuple, slew: float) -> tuple[float, float]:
    """Planned from the source corner's edge at the same case and point, else the generic first window."""
    ramp = job.bench.ramp(slew)
    if source is not None and (case, point) in source.edges:
        edge = source.edges[(case, point)]
        return planned_window(ramp, edge.far, edge.slew)
    return first_window(ramp)


# --- Passes ------------------------------------------------------------------

def corner_pass(jobs: list[Job], runner, progress=None, sources: dict | None = None) -> None:
    """Table corners of the jobs in sources (every job when None), each from its source job's edges."""
    sources = {index: None for index in range(len(jobs))} if sources is None else sources
    wanted = {}
    for index, source in sources.items():
        job = jobs[index]
        items = []
        for arc_index, plan in enumerate(job.arcs):
            for output_edge in EDGES:
                for state_index, case in enumerate(arc_cases(arc_index, plan, output_edge)):
                    for i, j in table_corners(plan):
                        slew, load = float(plan.slews[i]), float(plan.loads[j])
                        step, stop = opening_window(job, source, case, (i, j), slew)
                        probe = case_probe(case, state_index, (i, j), slew, load, step, stop)
                        items.append((case, (i, j), probe))
        wanted[index] = items
    where = ", ".join(sorted({jobs[index].bench.corner.name for index in sources}))
    run_probes(jobs, wanted, runner, "corners", progress=progress, where=where)


def choose_states(job: Job) -> None:
    """Keep one state where it has the longest delay and the longest slew at all four table corners, else all."""
    for arc_index, plan in enumerate(job.arcs):
        for output_edge in EDGES:
            all_cases = arc_cases(arc_index, plan, output_edge)
            winners = set()
            for i, j in table_corners(plan):
                delays = {case: delay_of(job, case, (i, j), plan.slews[i]) for case in all_cases}
                slews = {case: job.edges[(case, (i, j))].slew for case in all_cases}
                winners.add(pick_slowest(delays)[0])
                winners.add(pick_slowest(slews)[0])
            job.swept[(arc_index, output_edge)] = list(winners) if len(winners) == 1 else all_cases


def share_states(jobs: list[Job]) -> None:
    """Every anchor of a cell sweeps the union of the states that give some point of some anchor's tables.

    The union is taken per arc and output edge from the picks of the
    assembled tables, in state order, so the scaler finds the same states
    at every anchor and can scale each apart. A state that gives no point
    of any anchor is dropped from the anchors' sweeps and stays at the
    table corners. A corner run directly keeps its own states and adds the
    union, so that it is compared with the scaled tables on every state
    they were scaled from.
    """
    unions: dict = {}
    for job in jobs:
        if not job.anchor:
            continue
        for arc_index in range(len(job.arcs)):
            for output_edge in EDGES:
                swept = job.swept[(arc_index, output_edge)]
                picked = {swept[int(number)] for pick in job.picks[(arc_index, output_edge)] for number in pick.flat}
                unions.setdefault((job.bench.cell, job.bench.netlist, arc_index, output_edge), set()).update(picked)
    for job in jobs:
        for arc_index, plan in enumerate(job.arcs):
            for output_edge in EDGES:
                union = unions.get((job.bench.cell, job.bench.netlist, arc_index, output_edge), set())
                if not job.anchor:
                    union = union | set(job.swept[(arc_index, output_edge)])
                job.swept[(arc_index, output_edge)] = [case for case in arc_cases(arc_index, plan, output_edge)
                                                       if case in union]


def full_pass(jobs: list[Job], runner, progress=None, stage: str = "table") -> None:
    wanted = {}
    for index, job in enumerate(jobs):
        items = []
        for arc_index, plan in enumerate(job.arcs):
            n, m = len(plan.slews), len(plan.loads)
            for output_edge in EDGES:
                all_cases = arc_cases(arc_index, plan, output_edge)
                for case in job.swept[(arc_index, output_edge)]:
                    state_index = all_cases.index(case)
                    corner_edges = {(plan.slews[i], plan.loads[j]): job.edges[(case, (i, j))]
                                    for i, j in table_corners(plan)}
                    fars, edge_slews = corner_estimates(plan.slews, plan.loads, corner_edges)
                    for i in range(n):
                        for j in range(m):
                            if (case, (i, j)) in job.edges:
                                continue
                            slew, load = float(plan.slews[i]), float(plan.loads[j])
                            far, edge_slew = float(fars[i, j]), float(edge_slews[i, j])
                            step, stop = planned_window(job.bench.ramp(slew), far, edge_slew)
                            probe = case_probe(case, state_index, (i, j), slew, load, step, stop)
                            items.append((case, (i, j), probe))
        wanted[index] = items
    run_probes(jobs, wanted, runner, stage, progress=progress)


def slowest_state(values: np.ndarray, cases: list) -> tuple[np.ndarray, np.ndarray]:
    """The greatest value at each point over the states of the first axis, and the state's index there.

    The first state listed wins a tie. A value that is no finite number fails
    and names its state.
    """
    for case, table in zip(cases, values):
        if not np.all(np.isfinite(table)):
            raise CharacterisationError(f"side state {case.state}: {table[~np.isfinite(table)][0]!r} "
                                        f"is not a finite number")
    pick = np.argmax(values, axis=0)
    return np.take_along_axis(values, pick[np.newaxis], axis=0)[0], pick


def assemble(job: Job) -> None:
    """Delay of the slowest state and the longest slew over states, so both bound every state; each
    state's own tables and the state that gave each point are kept."""
    time_unit = job.bench.time_unit
    for arc_index, plan in enumerate(job.arcs):
        n, m = len(plan.slews), len(plan.loads)
        for output_edge in EDGES:
            delay_kind, slew_kind = TABLE_KINDS_BY_EDGE[output_edge]
            swept = job.swept[(arc_index, output_edge)]
            delays = np.array([[[delay_of(job, case, (i, j), plan.slews[i]) for j in range(m)] for i in range(n)]
                               for case in swept]) / time_unit
            slews = np.array([[[job.edges[(case, (i, j))].slew for j in range(m)] for i in range(n)]
                              for case in swept]) / job.bench.thresholds.derate / time_unit
            delay, delay_pick = slowest_state(delays, swept)
            slew, slew_pick = slowest_state(slews, swept)
            job.tables[(arc_index, delay_kind)] = delay
            job.tables[(arc_index, slew_kind)] = slew
            job.picks[(arc_index, output_edge)] = (delay_pick, slew_pick)
            job.state_tables[(arc_index, output_edge)] = {delay_kind: delays, slew_kind: slews}


# --- Capacitance -------------------------------------------------------------

def capacitance_deck(job: Job, number: int) -> str:
    return f"{job.label}.capacitance" if number == 0 else f"{job.label}.capacitance.{number}"


def capacitance_pass(jobs: list[Job], runner, progress=None) -> None:
    with naming(round_label("capacitance", 1), progress):
        wanted = {}
        for index, job in enumerate(jobs):
            points = []
            for arc_index, plan in enumerate(job.arcs):
                pin = plan.arc.related_pin
                slew, load = float(plan.slews[0]), float(plan.loads[0])
                for output_edge in EDGES:
                    for state_index, case in enumerate(arc_cases(arc_index, plan, output_edge)):
                        edge = job.edges[(case, (0, 0))]
                        ramp = job.bench.ramp(slew)
                        stop = 3.0 * max(ramp, edge.far)
                        step = capacitance_step(ramp, edge.slew)
                        id = f"c{arc_index}{output_edge[0]}{case.input_edge[0]}{state_index}"
                        text = job.bench.capacitance_point(id, pin, slew, load, case.input_edge, case.state, step, stop)
                        points.append((id, text, case, estimated_steps(step, stop)))
            wanted[index] = points

        found = run_batch(jobs, wanted, runner, "input capacitance", capacitance_deck, round=("capacitance", 1))
    if progress is not None:
        progress.round("capacitance", 1, len(found), 0)

    charges: dict = {}
    for index, deck_name, case, record in found:
        job = jobs[index]
        vdd = job.bench.corner.vdd
        try:
            farads = input_charge(record, vdd, case.output_edge) / vdd
        except CharacterisationError as error:
            raise CharacterisationError(f"deck {deck_name}: point {record['id']}: {error}") from None
        pin = job.arcs[case.arc].arc.related_pin
        by_state = charges.setdefault(index, {}).setdefault((pin, case.input_edge), {})
        by_state[case.side_state] = farads / job.bench.load_unit

    for index, by_pin in charges.items():
        job = jobs[index]
        for (pin, input_edge), values in by_pin.items():
            job.capacitance_states[(pin, input_edge)] = values
            try:
                job.capacitance.setdefault(pin, {})[input_edge] = largest(values)
            except CharacterisationError as error:
                raise CharacterisationError(f"{job.label} pin {pin} input {input_edge}: {error}") from None


def input_charge(record: dict, vdd: float, output_edge: str) -> float:
    final = vdd if output_edge == "rise" else 0.0
    if abs(record["vend"] - final) > SETTLED * vdd:
        raise CharacterisationError(f"output at {record['vend']:.4g} V has not settled to {final:g} V")
    return abs(record["charge"])


def largest(values: dict) -> float:
    """The greatest value of a dict; an empty dict or a value that is no finite number fails."""
    if not values:
        raise CharacterisationError("no values to compare")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise CharacterisationError(f"{key}: {value!r} is not a finite number")
    return max(values.values())


def sweep(jobs: list[Job], runner, progress=None) -> None:
    """Tables on the planned grid: table corners corner by corner, each corner's own states, then the
    states the anchors share."""
    finished: list[Job] = []
    for wave in corner_waves(jobs):
        sources = {index: nearest_finished(jobs[index], finished) for index in wave}
        corner_pass(jobs, runner, progress, sources)
        finished += [jobs[index] for index in wave]
    for job in jobs:
        choose_states(job)
    full_pass(jobs, runner, progress)
    for job in jobs:
        assemble(job)
    share_states(jobs)
    full_pass(jobs, runner, progress, "states")
    for job in jobs:
        assemble(job)


def characterise(jobs: list[Job], runner, progress=None) -> None:
    sweep(jobs, runner, progress)
    capacitance_pass(jobs, runner, progress)
