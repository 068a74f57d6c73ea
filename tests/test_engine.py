# ---------------------------------------------------------------------------
# test_engine.py  Side-state choice and table assembly, without ngspice
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from tavis.characterise.engine import (POINTS_PER_DECK, SETTLED, CharacterisationError, Job, arc_cases, assemble,
                                      choose_states, corner_waves, cut, deck_limits, delay_of, input_charge,
                                      nearest_finished, opening_window, run_batch, share_states, slowest_state)
from tavis.characterise.plan import ArcPlan
from tavis.characterise.probe import Edge
from tavis.config import Corner
from tavis.logic.arcs import EDGES, Case, arcs_for_output
from tavis.spice.runner import DeckResult

SLEWS = np.array([0.01, 1.5])
LOADS = np.array([0.0005, 0.09])
POINTS = [(0, 0), (0, 1), (1, 0), (1, 1)]


class Ramp:
    """Stands in for the bench: input threshold at half a linear ramp."""
    time_unit = 1e-9
    load_unit = 1e-12

    class thresholds:
        derate = 1.0

    def input_threshold_time(self, slew, edge):
        return 0.5 * slew / 0.6 * 1e-9


def mux_job():
    arcs = arcs_for_output("(!A0&!S) | (!A1&S)", "Y", ["A0", "A1", "S"],
                           [{"related_pin": "A0", "timing_sense": "negative_unate"}])
    return Job(Ramp(), [ArcPlan(arcs[0], SLEWS, LOADS)])


def cases(job, output_edge):
    return arc_cases(0, job.arcs[0], output_edge)


def fill(job, output_edge, delays, slews=None):
    """delays[state_index][point_index] after the input threshold; slews alike, else 10 ps."""
    slews = slews or [[10e-12] * 4 for _ in delays]
    for case, delay_row, slew_row in zip(cases(job, output_edge), delays, slews):
        for point, delay, slew in zip(POINTS, delay_row, slew_row):
            start = Ramp().input_threshold_time(SLEWS[point[0]], case.input_edge)
            job.edges[(case, point)] = Edge(start + delay, start + delay - slew / 2, start + delay + slew / 2)


@pytest.mark.parametrize("order", [0, 1])
def test_one_state_slowest_everywhere_is_swept_alone(order):
    job = mux_job()
    fast, slow = [1e-11, 2e-11, 3e-11, 4e-11], [2e-11, 3e-11, 4e-11, 5e-11]
    states = [fast, slow] if order == 0 else [slow, fast]
    fill(job, "fall", states, [[delay / 2 for delay in row] for row in states])
    fill(job, "rise", [fast, fast])
    choose_states(job)
    assert job.swept[(0, "fall")] == [cases(job, "fall")[1 - order]]


def test_mixed_winners_sweep_every_state():
    job = mux_job()
    fill(job, "fall", [[1e-11, 5e-11, 3e-11, 4e-11], [2e-11, 3e-11, 4e-11, 5e-11]])
    fill(job, "rise", [[1e-11] * 4, [1e-11] * 4])
    choose_states(job)
    assert job.swept[(0, "fall")] == cases(job, "fall")


@pytest.mark.parametrize("order", [0, 1])
def test_larger_slew_elsewhere_sweeps_every_state(order):
    job = mux_job()
    delays = [[2e-11, 3e-11, 4e-11, 5e-11], [1e-11, 2e-11, 3e-11, 4e-11]]
    slews = [[10e-12] * 4, [10e-12, 10e-12, 30e-12, 10e-12]]
    if order:
        delays, slews = delays[::-1], slews[::-1]
    fill(job, "fall", delays, slews)
    fill(job, "rise", [[1e-11] * 4, [1e-11] * 4])
    choose_states(job)
    assert job.swept[(0, "fall")] == cases(job, "fall")


def test_delay_and_slew_take_their_own_worst_state():
    job = mux_job()
    delays = [[1e-11, 5e-11, 3e-11, 4e-11], [2e-11, 3e-11, 4e-11, 5e-11]]
    slews = [[40e-12, 10e-12, 10e-12, 10e-12], [20e-12, 60e-12, 10e-12, 10e-12]]
    fill(job, "fall", delays, slews)
    fill(job, "rise", [[1e-11] * 4, [2e-11] * 4])
    choose_states(job)
    assemble(job)
    delay_table, slew_table = job.tables[(0, "cell_fall")], job.tables[(0, "fall_transition")]
    # point (0, 0): state 1 is slower, state 0 has the longer slew
    assert delay_table[0, 0] == pytest.approx(0.02) and slew_table[0, 0] == pytest.approx(0.04)
    # point (0, 1): state 0 is slower, state 1 has the longer slew
    assert delay_table[0, 1] == pytest.approx(0.05) and slew_table[0, 1] == pytest.approx(0.06)
    delay_pick, slew_pick = job.picks[(0, "fall")]
    assert (delay_pick[0, 0], slew_pick[0, 0]) == (1, 0)
    assert (delay_pick[0, 1], slew_pick[0, 1]) == (0, 1)
    # each state's own tables, in Liberty's units, beside the picks
    states = job.state_tables[(0, "fall")]
    assert states["cell_fall"][:, 0, 0] == pytest.approx([0.01, 0.02])
    assert states["fall_transition"][:, 0, 1] == pytest.approx([0.01, 0.06])


def test_cases_take_the_place_of_their_plan():
    job = mux_job()
    sampled = arc_cases(2, job.arcs[0], "fall")
    assert sampled == [Case(2, "fall", "rise", {"A1": 0, "S": 0}), Case(2, "fall", "rise", {"A1": 1, "S": 0})]
    assert [case.arc for case in cases(job, "fall")] == [0, 0]
    assert len({(case, (0, 0)) for case in sampled + cases(job, "fall")}) == 4


def test_negative_delay_from_positive_crossing():
    job = mux_job()
    case = cases(job, "fall")[0]
    start = Ramp().input_threshold_time(1.5, "rise")
    job.edges[(case, (1, 0))] = Edge(start - 60e-12, start - 70e-12, start - 50e-12)
    assert start - 60e-12 > 0
    assert delay_of(job, case, (1, 0), 1.5) == pytest.approx(-60e-12)


def test_capacitance_needs_a_settled_output():
    inside = {"vend": 1.0 - SETTLED * 0.999, "charge": -4e-15}
    outside = {"vend": 1.0 - SETTLED * 1.001, "charge": -4e-15}
    assert input_charge(inside, 1.0, "rise") == 4e-15
    with pytest.raises(CharacterisationError, match="not settled"):
        input_charge(outside, 1.0, "rise")
    with pytest.raises(CharacterisationError):
        input_charge({"vend": SETTLED * 1.001, "charge": 4e-15}, 1.0, "fall")
    with pytest.raises(KeyError):
        input_charge({"vend": 0.0}, 1.0, "fall")


# --- Batches -----------------------------------------------------------------

class Listing:
    """Stands in for the bench: a deck is its name and point texts."""
    kit = SimpleNamespace(short=lambda cell: cell)
    cell = "inv"
    corner = Corner("tt", "tt", 1.8, 25.0)

    def deck(self, kind, name, points, options):
        return SimpleNamespace(name=name, points=points)


class Echo:
    """Stands in for the runner: each point text comes back as a record id, less the dropped ones."""

    def __init__(self, dropped=(), workers=1):
        self.dropped = dropped
        self.workers = workers
        self.batches = []

    def run(self, decks):
        self.batches.append([deck.name for deck in decks])
        return {deck.name: DeckResult(deck.name, "", [{"id": text} for text in deck.points if text not in self.dropped],
                                      0.0, 1, False) for deck in decks}


def stage(job, number):
    return f"{job.label}.stage.{number}"


def test_batch_splits_points_into_decks_and_keeps_their_order():
    jobs = [Job(Listing(), []), Job(Listing(), [])]
    ids = [f"p{number}" for number in range(POINTS_PER_DECK + 1)]
    runner = Echo()
    found = run_batch(jobs, {1: [(id, id, number, 1.0) for number, id in enumerate(ids)]}, runner, "case", stage)
    assert runner.batches == [["inv.tt.stage.0", "inv.tt.stage.1"]]
    assert jobs[1].decks == ["inv.tt.stage.0", "inv.tt.stage.1"] and jobs[0].decks == []
    assert jobs[1].rounds == {"inv.tt.stage.0": ("batch", 1), "inv.tt.stage.1": ("batch", 1)}
    assert [item for _, _, item, _ in found] == list(range(len(ids)))
    assert [record["id"] for *_, record in found] == ids
    assert {index for index, *_ in found} == {1}
    assert found[POINTS_PER_DECK - 1][1] == "inv.tt.stage.0" and found[POINTS_PER_DECK][1] == "inv.tt.stage.1"


@pytest.mark.parametrize("count, sizes", [(3, [1, 1, 1]), (4, [1, 1, 1, 1]), (5, [1, 1, 1, 1, 1]),
                                          (8, [2, 2, 2, 2]), (9, [2, 2, 2, 2, 1])])
def test_every_worker_has_a_deck_once_points_reach_the_workers(count, sizes):
    # four workers: below, at and just above, and twice the worker count
    runner = Echo(workers=4)
    jobs = [Job(Listing(), [])]
    found = run_batch(jobs, {0: [(f"p{n}", f"p{n}", n, 1.0) for n in range(count)]}, runner, "case", stage)
    assert [len([item for _, name, item, _ in found if name == deck]) for deck in runner.batches[0]] == sizes
    assert deck_limits([1.0] * count, 4)[0] == sizes[0]


def test_deck_closes_at_a_quarter_of_the_steps_and_the_costliest_runs_first():
    # 12 steps over four workers is 3 a deck; the 5-step point stands alone
    runner = Echo(workers=4)
    jobs = [Job(Listing(), [])]
    costs = [1.0, 1.0, 1.0, 1.0, 5.0, 1.0, 1.0, 1.0]
    points = [(f"p{n}", f"p{n}", n, cost) for n, cost in enumerate(costs)]
    assert deck_limits(costs, 4) == (2, 3.0)
    found = run_batch(jobs, {0: points}, runner, "case", stage)
    members = {}
    for _, name, item, _ in found:
        members.setdefault(name, []).append(item)
    assert list(members.values()) == [[0, 1], [2, 3], [4], [5, 6], [7]]
    assert runner.batches[0][0] == "inv.tt.stage.2"
    assert cut(points, 8, 100.0) == [points]


def test_one_point_makes_one_deck_whatever_the_workers():
    assert deck_limits([7.0], 8) == (1, 7.0 / 8)
    assert cut([("p0", "p0", 0, 7.0)], 1, 7.0 / 8) == [[("p0", "p0", 0, 7.0)]]


def test_batch_point_without_a_record_fails():
    points = [(id, id, None, 1.0) for id in ("p0", "p1", "p2")]
    with pytest.raises(CharacterisationError, match="deck inv.tt.stage.0: no result for point p1"):
        run_batch([Job(Listing(), [])], {0: points}, Echo(dropped={"p1"}), "case", stage)


# --- Union of states over anchors -------------------------------------------

class Anchored(Ramp):
    """The ramp bench of one cell and netlist."""

    def __init__(self, cell="mux", netlist="mux.spice"):
        self.cell = cell
        self.netlist = netlist


def anchor_job(cell="mux", anchor=True):
    return Job(Anchored(cell), mux_job().arcs, anchor=anchor)


def fill_slower(job, output_edge, delays):
    """Delays as given, and slews half of them, so one state gives both at each point."""
    fill(job, output_edge, delays, [[delay / 2 for delay in row] for row in delays])


def swept_and_shared(jobs):
    """Each job's own states, its tables over them, then the states the anchors share."""
    for job in jobs:
        choose_states(job)
        assemble(job)
    share_states(jobs)


LOW, HIGH = [1e-11] * 4, [2e-11] * 4
ONE_CORNER = [3e-11, 1e-11, 1e-11, 1e-11]


@pytest.mark.parametrize("order", [0, 1])
def test_state_slowest_at_one_point_of_one_anchor_is_swept_at_every_anchor(order):
    agreeing, disagreeing, other_cell = anchor_job(), anchor_job(), anchor_job("nand")
    direct, lone = anchor_job(anchor=False), anchor_job("nor", anchor=False)
    fill_slower(agreeing, "fall", [LOW, HIGH])
    fill_slower(disagreeing, "fall", [ONE_CORNER, HIGH])
    fill_slower(other_cell, "fall", [ONE_CORNER, HIGH])
    for job in (direct, lone):
        fill_slower(job, "fall", [LOW, HIGH])
    for job in (agreeing, disagreeing, direct, other_cell, lone):
        fill_slower(job, "rise", [HIGH, LOW])
    jobs = [agreeing, disagreeing, direct, lone] if order == 0 else [lone, disagreeing, direct, agreeing]
    swept_and_shared(jobs)
    swept_and_shared([other_cell])

    # state 0 gives one point of one anchor, and joins both in state order
    assert agreeing.swept[(0, "fall")] == disagreeing.swept[(0, "fall")] == cases(agreeing, "fall")
    # rise: both anchors pick state 0 everywhere, so it is swept alone
    assert agreeing.swept[(0, "rise")] == disagreeing.swept[(0, "rise")] == [cases(agreeing, "rise")[0]]
    # a direct run adds the union to its own choice; one without anchors keeps its own
    assert direct.swept[(0, "fall")] == cases(direct, "fall")
    assert direct.swept[(0, "rise")] == [cases(direct, "rise")[0]]
    assert lone.swept[(0, "fall")] == [cases(lone, "fall")[1]]
    # another cell's anchors take their own union
    assert other_cell.swept[(0, "fall")] == cases(other_cell, "fall")


def test_anchors_agreeing_on_one_state_sweep_it_alone():
    first, second = anchor_job(), anchor_job()
    for job in (first, second):
        fill_slower(job, "fall", [LOW, HIGH])
        fill_slower(job, "rise", [LOW, HIGH])
    swept_and_shared([first, second])
    assert first.swept == second.swept == {(0, "fall"): [cases(first, "fall")[1]],
                                           (0, "rise"): [cases(first, "rise")[1]]}


# a222oi A1 on a 3 by 3 grid: nine side states
A222OI = arcs_for_output("!((A1&A2) | (B1&B2) | (C1&C2))", "Y", ["A1", "A2", "B1", "B2", "C1", "C2"],
                         [{"related_pin": "A1", "timing_sense": "negative_unate"}])[0]
GRID = [(i, j) for i in range(3) for j in range(3)]


def a222oi_job(fall: dict):
    """fall maps a state index to its delays on the grid (row by row); every other state is 100 ps."""
    plan = ArcPlan(A222OI, np.array([0.01, 0.1, 1.5]), np.array([0.0005, 0.01, 0.09]))
    job = Job(Anchored("a222oi"), [plan], anchor=True)
    for output_edge in EDGES:
        for number, case in enumerate(arc_cases(0, plan, output_edge)):
            delays = fall.get(number, [1e-10] * 9) if output_edge == "fall" else [1e-10 + 1e-12 * (number == 0)] * 9
            for (i, j), delay in zip(GRID, delays):
                start = Ramp().input_threshold_time(plan.slews[i], case.input_edge)
                job.edges[(case, (i, j))] = Edge(start + delay, start + delay * 0.75, start + delay * 1.25)
    return job


def test_state_slowest_only_inside_the_table_joins_the_union():
    # at the first anchor state 0 wins three corners and state 1 the fourth, so every state is run there
    # and state 2 gives the centre alone; at the second state 0 wins every corner
    mixed = a222oi_job({0: [1.5e-10, 1e-10, 1.5e-10, 1e-10, 1e-10, 1e-10, 1.5e-10, 1e-10, 1e-10],
                        1: [1e-10] * 8 + [1.5e-10],
                        2: [1e-10] * 4 + [1.1e-10] + [1e-10] * 4})
    alone = a222oi_job({0: [1.5e-10] * 9})
    swept_and_shared([mixed, alone])
    states = arc_cases(0, mixed.arcs[0], "fall")
    assert mixed.swept[(0, "fall")] == alone.swept[(0, "fall")] == states[:3]
    assert len(states) == 9 and mixed.swept[(0, "rise")] == [arc_cases(0, mixed.arcs[0], "rise")[0]]


# --- Corner order and opening windows ----------------------------------------

class Placed:
    """Stands in for the bench of one cell at one corner, with a 100 ps ramp."""

    def __init__(self, vdd, temp, cell="inv", netlist="inv.spice"):
        self.corner = Corner(f"c{vdd:g}_{temp:g}", "tt", vdd, temp)
        self.cell = cell
        self.netlist = netlist

    def ramp(self, slew):
        return 100e-12


def placed(vdd, temp, **named):
    return Job(Placed(vdd, temp, **named), mux_job().arcs)


def test_corner_waves_run_lowest_supply_then_coldest_first():
    jobs = [placed(1.0, 125), placed(1.8, 25), placed(1.0, -40), placed(1.8, 25, cell="nand"), placed(1.25, 25)]
    assert corner_waves(jobs) == [[2], [0], [4], [1, 3]]


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_finished_corner_in_either_order(order):
    job = placed(1.0, -40)
    near, far = placed(1.0, 25), placed(1.0, 125)
    other_cell, other_netlist = placed(1.0, -40, cell="nand"), placed(1.0, -40, netlist="plain.spice")
    other_supply = placed(1.1, -40)
    finished = [near, far] if order == 0 else [far, near]
    assert nearest_finished(job, finished + [other_cell, other_netlist, other_supply]) is near
    assert nearest_finished(job, [other_cell, other_netlist, other_supply]) is None
    # 1.1 V at -40 C is nearer in both spans than 1.0 V at 25 C, but at another supply
    assert nearest_finished(job, [other_supply, far]) is far


def test_opening_window_from_a_finished_neighbour_and_without_one():
    job, neighbour = placed(1.0, -40), placed(1.0, 25)
    case = cases(job, "fall")[0]
    neighbour.edges[(case, (1, 1))] = Edge(2e-9, 1.5e-9, 2.5e-9)
    # planned from the neighbour: a twentieth of its 1 ns slew, 1.3 x 2.5 ns + 3 x 1 ns
    assert opening_window(job, neighbour, case, (1, 1), 1.5) == pytest.approx((50e-12, 6.25e-9))
    # generic: ramp plus 0.5 ns over 400 steps, where the neighbour lacks the point or there is none
    assert opening_window(job, neighbour, case, (0, 1), 0.01) == pytest.approx((1.5e-12, 0.6e-9))
    assert opening_window(job, None, case, (1, 1), 1.5) == pytest.approx((1.5e-12, 0.6e-9))


def test_one_worker_takes_a_batch_in_one_deck_whatever_the_rounding_of_its_total():
    # 0.1 + 0.2 + 0.3 added in order is one bit above the compensated total 0.6
    costs = [0.1, 0.2, 0.3]
    most_points, most_steps = deck_limits(costs, 1)
    assert len(cut([(f"p{index}", "", None, cost) for index, cost in enumerate(costs)], most_points, most_steps)) == 1


# --- Slowest state over a table ----------------------------------------------

STATES = [Case(0, "rise", "fall", {"B": 0}), Case(0, "rise", "fall", {"B": 1})]


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_at_each_point_in_either_order(order):
    first = np.array([[1.0, 5.0], [3.0, 2.0]])
    second = np.array([[2.0, 4.0], [3.5, 1.0]])
    values, pick = slowest_state(np.array([first, second][::order]), STATES[::order])
    assert values.tolist() == [[2.0, 5.0], [3.5, 2.0]]
    picked = [[STATES[::order][index].state for index in row] for row in pick]
    assert picked == [[{"B": 1}, {"B": 0}], [{"B": 1}, {"B": 0}]]


def test_slowest_state_tie_goes_to_the_first_listed():
    _, pick = slowest_state(np.array([[[2.0]], [[2.0]]]), STATES)
    assert pick.tolist() == [[0]]


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_slowest_state_refuses_a_value_that_is_no_finite_number(bad):
    with pytest.raises(CharacterisationError, match=r"side state \{'B': 1\}: .* is not a finite number"):
        slowest_state(np.array([[[1.0, 2.0]], [[3.0, bad]]]), STATES)
