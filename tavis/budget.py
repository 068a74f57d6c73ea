# ---------------------------------------------------------------------------
# budget.py  Deck cost and worker memory of a characterisation run
# ---------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass
from pathlib import Path

from .errors import TavisError

# Resident memory of one ngspice worker
MEMORY_LIMIT_KB = 1024 * 1024


class BudgetError(TavisError, RuntimeError):
    pass


# Passes of the engine as recorded, and as the budget names them
STAGES = {"corners": "table corners", "table": "table sweep", "states": "shared side states",
          "between": "between points", "capacitance": "capacitance"}
PASSES = ("table corners", "table sweep", "shared side states", "between points", "retries", "capacitance")


@dataclass(frozen=True)
class DeckCost:
    corner: str
    vdd: float
    name: str
    stage: str
    round: int
    points: int
    seconds: float
    peak_kb: int
    cached: bool
    load_seconds: float
    transient_seconds: float


# --- Records ---------------------------------------------------------------

def is_integer(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def is_finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# Deck fields and their tests
DECK_FIELDS = {
    "pass":    (lambda value: value in STAGES,                  f"one of {', '.join(STAGES)}"),
    "round":   (lambda value: is_integer(value) and value > 0,  "a positive integer"),
    "seconds": (lambda value: is_finite(value) and value > 0,   "a positive finite number"),
    "peak_kb": (lambda value: is_integer(value) and value > 0,  "a positive integer"),
    "points":  (lambda value: is_integer(value) and value >= 0, "a non-negative integer"),
    "cached":  (lambda value: isinstance(value, bool),          "true or false"),
    "load_seconds":      (lambda value: is_finite(value) and value >= 0, "a non-negative finite number"),
    "transient_seconds": (lambda value: is_finite(value) and value >= 0, "a non-negative finite number"),
}


def load_record(path: Path) -> dict:
    # Hand json the bytes, so a bad encoding is reported as a ValueError too
    try:
        record = json.loads(Path(path).read_bytes())
    except OSError as error:
        raise BudgetError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    except ValueError:
        raise BudgetError(f"{path}: not JSON (not UTF-8 text)") from None
    if not isinstance(record, dict):
        raise BudgetError(f"{path}: not a corner record")
    return record


def check_corner(path: Path, record: dict) -> tuple[str, float]:
    corner = record.get("corner")
    if not isinstance(corner, dict):
        raise BudgetError(f"{path}: no corner")
    for key in ("name", "vdd"):
        if key not in corner:
            raise BudgetError(f"{path}: corner has no {key}")
    name, vdd = corner["name"], corner["vdd"]
    if not isinstance(name, str) or not name:
        raise BudgetError(f"{path}: corner name {name!r} is not a name")
    if not is_finite(vdd) or vdd <= 0:
        raise BudgetError(f"{path}: corner {name}: vdd {vdd!r} is not a positive finite number")
    return name, vdd


def check_deck(path: Path, name: str, deck) -> dict:
    if not isinstance(deck, dict):
        raise BudgetError(f"{path}: deck {name}: not a deck record")
    for key, (test, wanted) in DECK_FIELDS.items():
        if key not in deck:
            raise BudgetError(f"{path}: deck {name}: no {key}")
        if not test(deck[key]):
            raise BudgetError(f"{path}: deck {name}: {key} {deck[key]!r} is not {wanted}")
    return deck


def read_costs(paths: list[Path]) -> list[DeckCost]:
    costs = []
    for path in paths:
        if not Path(path).is_file():
            raise BudgetError(f"{path} is missing")
        record = load_record(path)
        corner, vdd = check_corner(path, record)
        cells = record.get("cells")
        if not isinstance(cells, dict):
            raise BudgetError(f"{path}: no cells")
        for cell_name, cell in cells.items():
            decks = cell.get("decks") if isinstance(cell, dict) else None
            if not isinstance(decks, dict):
                raise BudgetError(f"{path}: cell {cell_name} has no decks")
            for name, deck in decks.items():
                deck = check_deck(path, name, deck)
                costs.append(DeckCost(corner, vdd, name, deck["pass"], deck["round"], deck["points"],
                                      deck["seconds"], deck["peak_kb"], deck["cached"], deck["load_seconds"],
                                      deck["transient_seconds"]))
    if not costs:
        raise BudgetError("no deck was recorded")
    return costs


# --- Cost and memory ---------------------------------------------------------

def check_memory(costs: list[DeckCost], limit_kb: int = MEMORY_LIMIT_KB) -> DeckCost:
    largest = max(costs, key=lambda cost: cost.peak_kb)
    if largest.peak_kb > limit_kb:
        raise BudgetError(f"deck {largest.name} peaked at {largest.peak_kb / 1024:.0f} MB, over the "
                          f"{limit_kb / 1024:.0f} MB a worker may use")
    return largest


def summary(costs: list[DeckCost]) -> list[str]:
    """One row per supply, with model load and transient time as each deck measured them.

    A cached deck carries the cost measured when it ran.
    """
    lines = ["| supply (V) | decks | from cache | transients | deck seconds | model load (s) | transients (s) |"
             " per transient (s) | peak memory (MB) |",
             "|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for vdd in sorted({cost.vdd for cost in costs}, reverse=True):
        group = [cost for cost in costs if cost.vdd == vdd]
        points = sum(cost.points for cost in group)
        transients = sum(cost.transient_seconds for cost in group)
        each = f"{transients / points:.4f}" if points else "-"
        lines.append(f"| {vdd:.2f} | {len(group)} | {sum(c.cached for c in group)} | {points} | "
                     f"{sum(c.seconds for c in group):.1f} | {sum(c.load_seconds for c in group):.1f} | "
                     f"{transients:.1f} | {each} | {max(c.peak_kb for c in group) / 1024:.0f} |")
    return lines


def pass_of(cost: DeckCost) -> str:
    """Later rounds of the corner and sweep passes are retries of points whose window or step missed."""
    if cost.stage != "capacitance" and cost.round > 1:
        return "retries"
    return STAGES[cost.stage]


def passes(costs: list[DeckCost]) -> list[str]:
    """One row per corner and pass, in the order the engine runs them."""
    lines = ["| corner | pass | decks | transients | deck seconds | transients (s) |",
             "|---|---|---:|---:|---:|---:|"]
    corners = list(dict.fromkeys(cost.corner for cost in costs))
    for corner in corners:
        for name in PASSES:
            group = [cost for cost in costs if cost.corner == corner and pass_of(cost) == name]
            if not group:
                continue
            lines.append(f"| {corner} | {name} | {len(group)} | {sum(c.points for c in group)} | "
                         f"{sum(c.seconds for c in group):.1f} | {sum(c.transient_seconds for c in group):.1f} |")
    return lines
