# ---------------------------------------------------------------------------
# test_budget.py  Deck records, worker memory and deck cost fit
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from tavis.budget import MEMORY_LIMIT_KB, BudgetError, DeckCost, check_memory, read_costs, split_cost, summary
from tavis.spice.deck import Deck, render
from tavis.spice.runner import Runner

CASES = Path(__file__).parent / "cases" / "spice"

# Smallest good deck fields
GOOD_DECK = {"points": 0, "seconds": 1e-9, "peak_kb": 1, "cached": False}

# 64 MiB of doubles
VECTOR = 2 ** 23


def cost(name, peak_kb, points=100, seconds=10.0, vdd=1.0, cached=False):
    return DeckCost("tt_025C_1v00", vdd, name, points, seconds, peak_kb, cached)


def write_record(path, deck=None, corner=None):
    record = {"corner": {"name": "tt_025C_1v00", "vdd": 1.0} if corner is None else corner,
              "cells": {"sky130_fd_sc_hd__inv_1": {"decks": {"inv_rise": GOOD_DECK if deck is None else deck}}}}
    path.write_text(json.dumps(record))
    return path


def raises_naming(path, *words):
    with pytest.raises(BudgetError) as caught:
        read_costs([path])
    message = str(caught.value)
    assert "\n" not in message and str(path) in message
    for word in words:
        assert word in message
    return caught.value


def memory_deck(name, count):
    text = render((CASES / "memory.sp").read_text(), {"count": count, "last": count - 1})
    return Deck(name, text)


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


# --- Record checks -----------------------------------------------------------

def test_smallest_good_deck_passes(tmp_path):
    (read,) = read_costs([write_record(tmp_path / "corner.json")])
    assert (read.corner, read.vdd, read.name) == ("tt_025C_1v00", 1.0, "inv_rise")
    assert (read.seconds, read.peak_kb, read.points, read.cached) == (1e-9, 1, 0, False)


@pytest.mark.parametrize("key, value", [
    ("seconds", 0), ("seconds", -0.0), ("seconds", float("nan")), ("seconds", float("inf")),
    ("peak_kb", 0), ("peak_kb", 1.5), ("peak_kb", True), ("peak_kb", -1),
    ("points", -1), ("points", 2.5),
    ("cached", 0),
])
def test_deck_value_past_limit_fails(tmp_path, key, value):
    path = write_record(tmp_path / "corner.json", GOOD_DECK | {key: value})
    raises_naming(path, "inv_rise", key)


@pytest.mark.parametrize("key", sorted(GOOD_DECK))
def test_missing_deck_key_fails(tmp_path, key):
    deck = {name: value for name, value in GOOD_DECK.items() if name != key}
    raises_naming(write_record(tmp_path / "corner.json", deck), "inv_rise", f"no {key}")


@pytest.mark.parametrize("corner, words", [
    ({"vdd": 1.0}, ["name"]),
    ({"name": "tt_025C_1v00"}, ["vdd"]),
    ({"name": "tt_025C_1v00", "vdd": float("nan")}, ["vdd", "tt_025C_1v00"]),
    ({"name": "tt_025C_1v00", "vdd": 0}, ["vdd", "tt_025C_1v00"]),
])
def test_bad_corner_fails(tmp_path, corner, words):
    raises_naming(write_record(tmp_path / "corner.json", corner=corner), *words)


@pytest.mark.parametrize("content", [b'{"corner": {"name": ', b"", b"\xff\xfe\x00garbage"])
def test_non_json_file_fails_naming_path(tmp_path, content):
    path = tmp_path / "corner.json"
    path.write_bytes(content)
    error = raises_naming(path, "not JSON")
    assert error.__suppress_context__


@pytest.mark.parametrize("record", [[], {"corner": {"name": "x", "vdd": 1.0}},
                                    {"corner": {"name": "x", "vdd": 1.0}, "cells": {"inv": {}}},
                                    {"corner": {"name": "x", "vdd": 1.0}, "cells": {"inv": {"decks": {"d": 3}}}}])
def test_garbled_record_fails(tmp_path, record):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(record))
    raises_naming(path)


# --- Peak memory against a known allocation ----------------------------------

@pytest.mark.ngspice
def test_runner_peak_matches_known_allocation(tmp_path, capsys):
    runner = Runner(tmp_path / "build", workers=1)
    results = runner.run([memory_deck("small", 1), memory_deck("large", VECTOR)])
    small, large = results["small"], results["large"]
    assert not small.cached and not large.cached

    # The decks differ by the vector alone, and the small deck's own peak
    # moves by a few hundred kB between runs, under 1 % of 64 MiB. A peak
    # recorded in bytes gives a ratio near 1024, a doubled or halved one near
    # 2 or 0.5, and all of them fall outside 0.9 to 1.1.
    measured_kb = large.peak_kb - small.peak_kb
    expected_kb = 8 * (VECTOR - 1) / 1024
    ratio = measured_kb / expected_kb
    with capsys.disabled():
        print(f"\nngspice peak {small.peak_kb / 1024:.1f} MB without and {large.peak_kb / 1024:.1f} MB with "
              f"the vector, difference {measured_kb / 1024:.1f} MB against {expected_kb / 1024:.1f} MB "
              f"allocated, ratio {ratio:.3f}")
    assert 0.9 < ratio < 1.1
