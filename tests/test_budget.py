# ---------------------------------------------------------------------------
# test_budget.py  Deck records, worker memory and deck cost fit
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from tavis.budget import MEMORY_LIMIT_KB, BudgetError, DeckCost, check_memory, passes, read_costs, summary
from tavis.spice.deck import Deck, render
from tavis.spice.runner import DeckError, Runner, read_times

CASES = Path(__file__).parent / "cases" / "spice"

# Smallest good deck fields
GOOD_DECK = {"pass": "corners", "round": 1, "points": 0, "seconds": 1e-9, "peak_kb": 1, "cached": False, "load_seconds": 0,
             "transient_seconds": 0}

# 64 MiB of doubles
VECTOR = 2 ** 23


def cost(name, peak_kb, points=100, seconds=10.0, vdd=1.0, cached=False, load=0.3, transients=9.0,
         stage="table", round=1, corner="tt_025C_1v00"):
    return DeckCost(corner, vdd, name, stage, round, points, seconds, peak_kb, cached, load, transients)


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


def test_summary_by_hand():
    # 0.3 + 0.2 s of model load and 4 + 6 s over 10 + 50 transients
    rows = summary([cost("a", 2048, points=10, seconds=4.5, cached=True, load=0.3, transients=4.0),
                    cost("b", 1024, points=50, seconds=6.5, load=0.2, transients=6.0),
                    cost("c", 1024, points=5, seconds=1.0, vdd=1.8, load=0.1, transients=0.5)])
    assert rows[2] == "| 1.80 | 1 | 0 | 5 | 1.0 | 0.1 | 0.5 | 0.1000 | 1 |"
    assert rows[3] == "| 1.00 | 2 | 1 | 60 | 11.0 | 0.5 | 10.0 | 0.1667 | 2 |"


def test_passes_by_corner_with_later_rounds_as_retries():
    rows = passes([cost("a", 1, points=40, seconds=2.0, transients=1.5, stage="corners"),
                   cost("b", 1, points=8, seconds=1.0, transients=0.5, stage="corners", round=2),
                   cost("c", 1, points=300, seconds=20.0, transients=18.0),
                   cost("d", 1, points=2, seconds=3.0, transients=2.5, stage="table", round=3),
                   cost("e", 1, points=6, seconds=4.0, transients=3.5, stage="capacitance"),
                   cost("f", 1, points=10, seconds=0.5, transients=0.25, corner="tt_025C_1v80")])
    assert rows[2:] == ["| tt_025C_1v00 | table corners | 1 | 40 | 2.0 | 1.5 |",
                        "| tt_025C_1v00 | table sweep | 1 | 300 | 20.0 | 18.0 |",
                        "| tt_025C_1v00 | retries | 2 | 10 | 4.0 | 3.0 |",
                        "| tt_025C_1v00 | capacitance | 1 | 6 | 4.0 | 3.5 |",
                        "| tt_025C_1v80 | table sweep | 1 | 10 | 0.5 | 0.2 |"]


def test_unknown_pass_or_round_fails(tmp_path):
    for field, value in (("pass", "sweep"), ("round", 0), ("round", 1.0)):
        path = write_record(tmp_path / f"{field}.json", GOOD_DECK | {field: value})
        raises_naming(path, field, repr(value))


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
    ("load_seconds", -1e-9), ("load_seconds", None), ("transient_seconds", float("nan")),
    ("transient_seconds", "1"),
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


# --- Model load and transient time inside a deck ------------------------------

def elapsed(*seconds) -> str:
    return "".join(f"Total elapsed time (seconds) = {value} \nline\n" for value in seconds)


def test_times_read_from_two_rusage_lines(tmp_path):
    deck = "rusage\ntran 1p 1n\nrusage\n"
    assert read_times(tmp_path, deck, elapsed("0.250", "0.75")) == (0.25, 0.5)
    assert read_times(tmp_path, "tran 1p 1n\n", "") == (None, None)


@pytest.mark.parametrize("deck, output, words", [
    ("rusage\nrusage\n", "", "0 elapsed times printed for 2"),
    ("rusage\nrusage\n", elapsed("0.25"), "1 elapsed times printed for 2"),
    ("rusage\n", elapsed("0.25"), "1 elapsed times printed for 1"),
    ("rusage\nrusage\n", elapsed("0.8", "0.7"), "out of order"),
    ("rusage\nrusage\n", elapsed("0.8", "x"), "not a number"),
])
def test_times_missing_or_garbled_fail(tmp_path, deck, output, words):
    with pytest.raises(DeckError, match=words):
        read_times(tmp_path, deck, output)


@pytest.mark.ngspice
def test_load_and_transient_times_against_the_whole_run(make_bench, tmp_path):
    runner = Runner(tmp_path / "build", workers=1)
    results = {}
    for models in ("full", "reduced"):
        bench, _ = make_bench("inv_1", 1.80, models=models)
        point = bench.capacitance_point("c0", "A", 0.01, 0.0005, "rise", {}, 1e-12, 2e-9)
        results[models] = runner.run([bench.deck("timing test", f"times.{models}", [point])])[f"times.{models}"]
    full, reduced = results["full"], results["reduced"]

    # the process's own wall time, less start and exit, is load plus transients
    for result in (full, reduced):
        inside = result.load_seconds + result.transient_seconds
        assert 0.5 * result.seconds < inside <= result.seconds, result
    assert full.load_seconds > 10 * full.transient_seconds
    assert reduced.load_seconds < full.load_seconds / 5
