# ---------------------------------------------------------------------------
# test_capacitance.py  Input capacitance against a second simulation
# ---------------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from tavis.characterise.engine import (CharacterisationError, Job, capacitance_pass, capacitance_step, corner_pass,
                                      largest)
from tavis.characterise.plan import ArcPlan
from tavis.spice.deck import Deck, render
from tavis.spice.runner import Runner

CASE = Path(__file__).parent / "cases" / "capacitance" / "integrator.sp"
LIMIT = 0.05


def within(ours: float, theirs: float, limit: float = LIMIT) -> bool:
    if not (np.isfinite(ours) and np.isfinite(theirs) and theirs > 0):
        raise ValueError(f"capacitance {ours} against {theirs} cannot be compared")
    return abs(ours - theirs) / theirs <= limit


def integrator_deck(bench, pin, edge, state):
    vdd = bench.corner.vdd
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    sides = "\n".join(f"v{name.lower()} {name.lower()} 0 {vdd if level else 0}" for name, level in state)
    text = render(CASE.read_text(), {
        "cell": bench.cell, "pin": pin, "edge": edge, "models": bench.kit.models, "netlist": bench.netlist,
        "vdd": vdd, "sides": sides, "node": pin.lower(), "start": start, "end": end,
        "ports": bench.ports(), "output": bench.output.lower()}, str(CASE))
    name = f"integrator.{pin}.{edge}.{'.'.join(f'{n}{level}' for n, level in state)}"
    return Deck(name, text, (bench.kit.models, bench.netlist))


@pytest.fixture(scope="module")
def measured(make_bench, workers, tmp_path_factory):
    bench, plans = make_bench("mux2i_1", 1.80)
    small = [ArcPlan(plan.arc, plan.slews[[0, -1]], plan.loads[[0, -1]]) for plan in plans]
    job = Job(bench, small)
    runner = Runner(tmp_path_factory.mktemp("capacitance"), workers)
    corner_pass([job], runner)
    capacitance_pass([job], runner)

    decks = {}
    for (pin, edge), by_state in job.capacitance_states.items():
        for state in by_state:
            deck = integrator_deck(bench, pin, edge, state)
            decks[deck.name] = (pin, edge, state, deck)
    results = runner.run([deck for *_, deck in decks.values()])
    second = {}
    for name, (pin, edge, state, _) in decks.items():
        record = results[name].records[0]
        settled = record["settled"]
        assert min(settled, bench.corner.vdd - settled) < 0.02 * bench.corner.vdd, f"{name} has not settled"
        second[(pin, edge, state)] = abs(record["charge"]) * 1e-15 / bench.corner.vdd / bench.load_unit
    return job, second


@pytest.mark.ngspice
def test_every_state_agrees(measured):
    job, second = measured
    assert {pin for pin, _ in job.capacitance_states} == {"A0", "A1", "S"}
    for (pin, edge), by_state in job.capacitance_states.items():
        for state, ours in by_state.items():
            assert within(ours, second[(pin, edge, state)]), (pin, edge, state, ours, second[(pin, edge, state)])


@pytest.mark.ngspice
def test_factor_of_two_and_swapped_pin_fail(measured):
    job, second = measured
    for (pin, edge), by_state in job.capacitance_states.items():
        state, ours = next(iter(by_state.items()))
        assert not within(2 * ours, second[(pin, edge, state)])
        assert not within(0.5 * ours, second[(pin, edge, state)])
    swapped = job.capacitance["S"]["rise"]
    state = next(iter(job.capacitance_states[("A0", "rise")]))
    assert not within(swapped, second[("A0", "rise", state)])


@pytest.mark.ngspice
@pytest.mark.parametrize("vdd", [1.80, 1.00])
def test_step_from_the_output_edge_against_a_tenth_of_it(make_bench, workers, tmp_path, vdd):
    # nand2_1 A at the smallest slew and load; the rise input edge at -40 C had the longest deck
    bench, plans = make_bench("nand2_1", vdd, temp=-40.0)
    plan = plans[0]
    job = Job(bench, [ArcPlan(plan.arc, plan.slews[[0, -1]], plan.loads[[0, -1]])])
    runner = Runner(tmp_path, workers)
    corner_pass([job], runner)
    capacitance_pass([job], runner)

    slew, load = float(plan.slews[0]), float(plan.loads[0])
    decks, expected = [], {}
    for case in plan.arc.cases_for("fall") + plan.arc.cases_for("rise"):
        edge = job.edges[(replace(case, arc=0), (0, 0))]
        stop = 3.0 * max(bench.ramp(slew), edge.far)
        step = capacitance_step(bench.ramp(slew), edge.slew) / 10
        name = f"fine.{case.output_edge}"
        text = bench.capacitance_point(name, plan.arc.related_pin, slew, load, case.input_edge, case.state, step, stop)
        decks.append(bench.deck("input capacitance", name, [text]))
        expected[name] = job.capacitance_states[(plan.arc.related_pin, case.input_edge)][case.side_state]
    results = runner.run(decks)
    for name, ours in expected.items():
        fine = abs(results[name].records[0]["charge"]) / vdd / bench.load_unit
        assert within(ours, fine, 0.005), (name, ours, fine)


def test_capacitance_step_is_the_coarser_rule():
    # fast ramp and slow output: a 200th of the 1 ns slew; both fast: a 40th of the 16 ps ramp
    assert capacitance_step(16e-12, 1e-9) == pytest.approx(5e-12)
    assert capacitance_step(16e-12, 40e-12) == pytest.approx(0.4e-12)
    assert capacitance_step(200e-12, 80e-12) == pytest.approx(2e-12)


def test_largest_state_in_both_orders():
    assert largest({"low": 2.0e-3, "high": 2.2e-3}) == 2.2e-3
    assert largest({"high": 2.2e-3, "low": 2.0e-3}) == 2.2e-3


@pytest.mark.parametrize("failed", [float("nan"), float("inf"), None, "2.2e-3", True])
@pytest.mark.parametrize("position", [0, 1])
def test_largest_with_a_failed_value_fails(failed, position):
    values = [2.0e-3, 2.2e-3]
    values.insert(position, failed)
    with pytest.raises(CharacterisationError, match="not a finite number"):
        largest({index: value for index, value in enumerate(values)})


def test_largest_of_nothing_fails():
    with pytest.raises(CharacterisationError, match="no values"):
        largest({})


def test_comparison_limit_and_bad_input():
    assert within(1.0499, 1.0) and not within(1.0501, 1.0)
    assert within(0.9501, 1.0) and not within(0.9499, 1.0)
    with pytest.raises(ValueError):
        within(float("nan"), 1.0)
    with pytest.raises(ValueError):
        within(1.0, 0.0)
