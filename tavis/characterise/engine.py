# ---------------------------------------------------------------------------
# engine.py  Passes of probes over cells and corners
# ---------------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass, field, replace

import numpy as np

from ..errors import TavisError
from ..liberty.views import TABLE_KINDS_BY_EDGE
from ..logic.arcs import EDGES, Case, pick_slowest
from .decks import OPTIONS, Bench
from .plan import ArcPlan
from .probe import Edge, Probe, ProbeError, corner_estimate, first_window, planned_window, settle

POINTS_PER_DECK = 160

# A capacitance point is kept when the output has settled within this share
# of the swing, so that the Miller charge is wholly counted.
SETTLED = 0.02


class CharacterisationError(TavisError, RuntimeError):
    pass


@dataclass
class Job:
    bench: Bench
    arcs: list
    edges: dict = field(default_factory=dict)
    accepted: dict = field(default_factory=dict)
    swept: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    picks: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    capacitance_states: dict = field(default_factory=dict)
    decks: list = field(default_factory=list)

    @property
    def label(self) -> str:
        return f"{self.bench.kit.short(self.bench.cell)}.{self.bench.corner.name}"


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

def run_batch(jobs: list[Job], wanted: dict, runner, kind: str, name, options: str = OPTIONS) -> list:
    """Run wanted points in decks of at most POINTS_PER_DECK, as one batch.

    wanted maps a job index to (point id, point text, item) triples, and
    name(job, number) names the decks of a job. The result holds (job index,
    deck name, item, record) in deck and point order. A point without a
    record fails.
    """
    decks, members = [], {}
    for index, points in wanted.items():
        job = jobs[index]
        for start in range(0, len(points), POINTS_PER_DECK):
            chunk = points[start:start + POINTS_PER_DECK]
            deck_name = name(job, start // POINTS_PER_DECK)
            decks.append(job.bench.deck(kind, deck_name, [text for _, text, _ in chunk], options))
            members[deck_name] = (index, chunk)
            job.decks.append(deck_name)
    results = runner.run(decks)

    found = []
    for deck_name, (index, chunk) in members.items():
        records = {record["id"]: record for record in results[deck_name].records}
        for id, _, item in chunk:
            if id not in records:
                raise CharacterisationError(f"deck {deck_name}: no result for point {id}")
            found.append((index, deck_name, item, records[id]))
    return found


# --- Probe loop --------------------------------------------------------------

def run_probes(jobs: list[Job], wanted: dict, runner, stage: str, options: str = OPTIONS) -> None:
    """Run every wanted probe until each has a clean edge.

    wanted maps a job index to a list of (case, grid point, probe). Results
    land in job.edges keyed by (case, grid point).
    """
    active = {index: list(items) for index, items in wanted.items() if items}
    iteration = 0
    while active:
        iteration += 1
        points = {}
        for index, items in active.items():
            job = jobs[index]
            points[index] = [(probe.id, job.bench.arc_point(probe, job.arcs[case.arc].arc.related_pin),
                              (case, point, probe)) for case, point, probe in items]
        prefix = f"{stage}{iteration}"
        found = run_batch(jobs, points, runner, "transition arc",
                          lambda job, number: f"{job.label}.{prefix}.{number}", options)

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


def delay_of(job: Job, case: Case, point: tuple, slew: float) -> float:
    edge = job.edges[(case, point)]
    return edge.mid - job.bench.input_threshold_time(slew, case.input_edge)


# --- Passes ------------------------------------------------------------------

def corner_pass(jobs: list[Job], runner) -> None:
    wanted = {}
    for index, job in enumerate(jobs):
        items = []
        for arc_index, plan in enumerate(job.arcs):
            for output_edge in EDGES:
                for state_index, case in enumerate(arc_cases(arc_index, plan, output_edge)):
                    for i, j in table_corners(plan):
                        slew, load = plan.slews[i], plan.loads[j]
                        step, stop = first_window(job.bench.ramp(slew))
                        probe = case_probe(case, state_index, (i, j), float(slew), float(load), step, stop)
                        items.append((case, (i, j), probe))
        wanted[index] = items
    run_probes(jobs, wanted, runner, "corners")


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


def full_pass(jobs: list[Job], runner) -> None:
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
                    for i in range(n):
                        for j in range(m):
                            if (case, (i, j)) in job.edges:
                                continue
                            slew, load = float(plan.slews[i]), float(plan.loads[j])
                            far, edge_slew = corner_estimate(plan.slews, plan.loads, corner_edges, slew, load)
                            step, stop = planned_window(job.bench.ramp(slew), far, edge_slew)
                            probe = case_probe(case, state_index, (i, j), slew, load, step, stop)
                            items.append((case, (i, j), probe))
        wanted[index] = items
    run_probes(jobs, wanted, runner, "table")


def assemble(job: Job) -> None:
    """Delay of the slowest state and the longest slew over states, so both bound every state."""
    time_unit = job.bench.time_unit
    for arc_index, plan in enumerate(job.arcs):
        n, m = len(plan.slews), len(plan.loads)
        for output_edge in EDGES:
            delay_kind, slew_kind = TABLE_KINDS_BY_EDGE[output_edge]
            swept = job.swept[(arc_index, output_edge)]
            delays, slews = np.empty((n, m)), np.empty((n, m))
            picks = []
            for i in range(n):
                row = []
                for j in range(m):
                    by_delay = {case: delay_of(job, case, (i, j), plan.slews[i]) for case in swept}
                    by_slew = {case: job.edges[(case, (i, j))].slew for case in swept}
                    delay_case, delay = pick_slowest(by_delay)
                    slew_case, slew = pick_slowest(by_slew)
                    delays[i, j] = delay / time_unit
                    slews[i, j] = slew / job.bench.thresholds.derate / time_unit
                    row.append((delay_case.state, slew_case.state))
                picks.append(row)
            job.tables[(arc_index, delay_kind)] = delays
            job.tables[(arc_index, slew_kind)] = slews
            job.picks[(arc_index, output_edge)] = picks


# --- Capacitance -------------------------------------------------------------

def capacitance_deck(job: Job, number: int) -> str:
    return f"{job.label}.capacitance" if number == 0 else f"{job.label}.capacitance.{number}"


def capacitance_pass(jobs: list[Job], runner) -> None:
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
                    step = min(ramp, edge.slew) / 40
                    id = f"c{arc_index}{output_edge[0]}{case.input_edge[0]}{state_index}"
                    text = job.bench.capacitance_point(id, pin, slew, load, case.input_edge, case.state, step, stop)
                    points.append((id, text, case))
        wanted[index] = points

    charges: dict = {}
    for index, deck_name, case, record in run_batch(jobs, wanted, runner, "input capacitance", capacitance_deck):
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


def characterise(jobs: list[Job], runner) -> None:
    corner_pass(jobs, runner)
    for job in jobs:
        choose_states(job)
    full_pass(jobs, runner)
    for job in jobs:
        assemble(job)
    capacitance_pass(jobs, runner)
