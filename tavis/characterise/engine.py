# ---------------------------------------------------------------------------
# engine.py  Passes of probes over cells and corners
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from ..errors import TavisError
from ..logic.arcs import pick_slowest, state_key
from .decks import OPTIONS, Bench
from .probe import Edge, Probe, ProbeError, corner_estimate, first_window, planned_window, settle

POINTS_PER_DECK = 160
TABLE_KINDS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

# A capacitance point is kept when the output has settled within this share
# of the swing, so that the Miller charge is wholly counted.
SETTLED = 0.02


class CharacterisationError(TavisError, RuntimeError):
    pass


@dataclass
class ArcPlan:
    arc: object
    slews: np.ndarray
    loads: np.ndarray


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


def cases(plan: ArcPlan, output_edge: str) -> list:
    return [(input_edge, state_key(state)) for input_edge, state in plan.arc.states(output_edge)]


def arc_cases(arc_index: int, plan: ArcPlan, output_edge: str) -> list:
    """Case keys (arc, output edge, input edge, state) of one output edge, in state order."""
    return [(arc_index, output_edge, input_edge, state) for input_edge, state in cases(plan, output_edge)]


def table_corners(plan: ArcPlan) -> list:
    return sorted({(i, j) for i in (0, len(plan.slews) - 1) for j in (0, len(plan.loads) - 1)})


def probe_id(arc: int, output_edge: str, input_edge: str, state_index: int, i: int, j: int) -> str:
    return f"a{arc}{output_edge[0]}{input_edge[0]}{state_index}_{i}_{j}"


# --- Probe loop --------------------------------------------------------------

def run_probes(jobs: list[Job], wanted: dict, runner, stage: str, options: str = OPTIONS) -> None:
    """Run every wanted probe until each has a clean edge.

    wanted maps a job index to a list of (probe, related pin, grid point);
    results land in job.edges keyed by (case, grid point).
    """
    active = {index: list(items) for index, items in wanted.items() if items}
    iteration = 0
    while active:
        iteration += 1
        decks, members = [], {}
        for index, items in active.items():
            job = jobs[index]
            for start in range(0, len(items), POINTS_PER_DECK):
                chunk = items[start:start + POINTS_PER_DECK]
                name = f"{job.label}.{stage}{iteration}.{start // POINTS_PER_DECK}"
                points = [job.bench.arc_point(probe, pin) for probe, pin, _ in chunk]
                decks.append(job.bench.deck("transition arc", name, points, options))
                members[name] = (index, chunk)
                job.decks.append(name)
        results = runner.run(decks)
        next_active: dict = {}
        for name, (index, chunk) in members.items():
            job = jobs[index]
            records = {record["id"]: record for record in results[name].records}
            for probe, pin, point in chunk:
                if probe.id not in records:
                    raise CharacterisationError(f"deck {name}: no result for point {probe.id}")
                ramp = job.bench.ramp(probe.slew)
                try:
                    outcome = settle(probe, records[probe.id], job.bench.corner.vdd, ramp)
                except ProbeError as error:
                    raise CharacterisationError(f"{job.label} deck {name}: {error}") from error
                if isinstance(outcome, Edge):
                    job.edges[(probe.case, point)] = outcome
                    job.accepted[(probe.case, point)] = probe
                else:
                    next_active.setdefault(index, []).append((outcome, pin, point))
        active = next_active


def delay_of(job: Job, case: tuple, point: tuple, slew: float) -> float:
    edge = job.edges[(case, point)]
    input_edge = case[2]
    return edge.mid - job.bench.input_threshold_time(slew, input_edge)


# --- Passes ------------------------------------------------------------------

def corner_pass(jobs: list[Job], runner) -> None:
    wanted = {}
    for index, job in enumerate(jobs):
        items = []
        for arc_index, plan in enumerate(job.arcs):
            for output_edge in ("rise", "fall"):
                for state_index, (input_edge, state) in enumerate(cases(plan, output_edge)):
                    for i, j in table_corners(plan):
                        slew, load = plan.slews[i], plan.loads[j]
                        step, stop = first_window(job.bench.ramp(slew))
                        probe = Probe(probe_id(arc_index, output_edge, input_edge, state_index, i, j), arc_index,
                                      input_edge, output_edge, state, float(slew), float(load), step, stop)
                        items.append((probe, plan.arc.related_pin, (i, j)))
        wanted[index] = items
    run_probes(jobs, wanted, runner, "corners")


def choose_states(job: Job) -> None:
    """Keep one state where it has the longest delay and the longest slew at all four table corners, else all."""
    for arc_index, plan in enumerate(job.arcs):
        for output_edge in ("rise", "fall"):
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
            for output_edge in ("rise", "fall"):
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
                            probe = Probe(probe_id(arc_index, output_edge, case[2], state_index, i, j), arc_index,
                                          case[2], output_edge, case[3], slew, load, step, stop)
                            items.append((probe, plan.arc.related_pin, (i, j)))
        wanted[index] = items
    run_probes(jobs, wanted, runner, "table")


def assemble(job: Job) -> None:
    """Delay of the slowest state and the longest slew over states, so both bound every state."""
    time_unit = job.bench.time_unit
    for arc_index, plan in enumerate(job.arcs):
        n, m = len(plan.slews), len(plan.loads)
        for output_edge in ("rise", "fall"):
            delay_kind, slew_kind = TABLE_KINDS[output_edge]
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
                    row.append((dict(delay_case[3]), dict(slew_case[3])))
                picks.append(row)
            job.tables[(arc_index, delay_kind)] = delays
            job.tables[(arc_index, slew_kind)] = slews
            job.picks[(arc_index, output_edge)] = picks


# --- Capacitance -------------------------------------------------------------

def capacitance_pass(jobs: list[Job], runner) -> None:
    decks, members = [], {}
    for index, job in enumerate(jobs):
        points, chunk = [], []
        for arc_index, plan in enumerate(job.arcs):
            pin = plan.arc.related_pin
            slew, load = float(plan.slews[0]), float(plan.loads[0])
            for output_edge in ("rise", "fall"):
                for state_index, (input_edge, state) in enumerate(cases(plan, output_edge)):
                    case = (arc_index, output_edge, input_edge, state)
                    edge = job.edges[(case, (0, 0))]
                    ramp = job.bench.ramp(slew)
                    stop = 3.0 * max(ramp, edge.far)
                    step = min(ramp, edge.slew) / 40
                    id = f"c{arc_index}{output_edge[0]}{input_edge[0]}{state_index}"
                    points.append(job.bench.capacitance_point(id, pin, slew, load, input_edge, dict(state), step, stop))
                    chunk.append((id, pin, input_edge, output_edge, state))
        name = f"{job.label}.capacitance"
        decks.append(job.bench.deck("input capacitance", name, points))
        members[name] = (index, chunk)
        job.decks.append(name)
    results = runner.run(decks)
    for name, (index, chunk) in members.items():
        job = jobs[index]
        vdd = job.bench.corner.vdd
        records = {record["id"]: record for record in results[name].records}
        charges: dict = {}
        for id, pin, input_edge, output_edge, state in chunk:
            if id not in records:
                raise CharacterisationError(f"deck {name}: no result for point {id}")
            try:
                farads = input_charge(records[id], vdd, output_edge) / vdd
            except CharacterisationError as error:
                raise CharacterisationError(f"deck {name}: point {id}: {error}") from None
            charges.setdefault((pin, input_edge), {})[state] = farads / job.bench.load_unit
        for (pin, input_edge), values in charges.items():
            job.capacitance_states[(pin, input_edge)] = values
            job.capacitance.setdefault(pin, {})[input_edge] = greatest(values)


def input_charge(record: dict, vdd: float, output_edge: str) -> float:
    final = vdd if output_edge == "rise" else 0.0
    if abs(record["vend"] - final) > SETTLED * vdd:
        raise CharacterisationError(f"output at {record['vend']:.4g} V has not settled to {final:g} V")
    return abs(record["charge"])


def greatest(values: dict) -> float:
    """The largest input capacitance over side states; a missing value fails."""
    return pick_slowest(values)[1]


def characterise(jobs: list[Job], runner) -> None:
    corner_pass(jobs, runner)
    for job in jobs:
        choose_states(job)
    full_pass(jobs, runner)
    for job in jobs:
        assemble(job)
    capacitance_pass(jobs, runner)
