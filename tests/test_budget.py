# ---------------------------------------------------------------------------
# test_budget.py  Worker memory limit and deck cost fit
# ---------------------------------------------------------------------------
import json

import pytest

from tavis.budget import MEMORY_LIMIT_KB, BudgetError, DeckCost, check_memory, read_costs, split_cost, summary


def cost(name, peak_kb, points=100, seconds=10.0, vdd=1.0, cached=False):
    return DeckCost("tt_025C_1v00", vdd, name, points, seconds, peak_kb, cached)


def test_memory_limit_just_past_fails():
    assert check_memory([cost("under", MEMORY_LIMIT_KB)]).name == "under"
    with pytest.raises(BudgetError, match="over"):
        check_memory([cost("over", MEMORY_LIMIT_KB + 1)])


def test_largest_found_in_either_order():
    small, large = cost("small", 100_000), cost("large", MEMORY_LIMIT_KB + 5)
    for costs in ([small, large], [large, small]):
        with pytest.raises(BudgetError, match="large"):
            check_memory(costs)


def test_cost_split_by_hand():
    # 7 s to load plus 0.25 s a transient
    costs = [cost("a", 1, points=10, seconds=9.5), cost("b", 1, points=50, seconds=19.5),
             cost("c", 1, points=150, seconds=44.5)]
    load, each = split_cost(costs)
    assert load == pytest.approx(7.0) and each == pytest.approx(0.25)


def test_cost_needs_two_sizes():
    with pytest.raises(BudgetError, match="two sizes"):
        split_cost([cost("a", 1), cost("b", 1)])


def test_summary_counts_cached_decks():
    rows = summary([cost("a", 1, points=10, seconds=9.5, cached=True), cost("b", 1, points=50, seconds=19.5)])
    assert rows[2].startswith("| 1.00 | 2 | 1 | 60 | 29 | 7.0 | 0.250 |")


def test_missing_or_empty_record_fails(tmp_path):
    with pytest.raises(BudgetError, match="missing"):
        read_costs([tmp_path / "none.json"])
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"corner": {"name": "x", "vdd": 1.0}, "cells": {}}))
    with pytest.raises(BudgetError, match="no deck"):
        read_costs([empty])
