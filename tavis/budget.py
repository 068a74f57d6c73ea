# ---------------------------------------------------------------------------
# budget.py  Deck cost and worker memory of a characterisation run
# ---------------------------------------------------------------------------
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from .errors import TavisError

# Resident memory of one ngspice worker
MEMORY_LIMIT_KB = 1024 * 1024


class BudgetError(TavisError, RuntimeError):
    pass


@dataclass(frozen=True)
class DeckCost:
    corner: str
    vdd: float
    name: str
    points: int
    seconds: float
    peak_kb: int
    cached: bool


def read_costs(paths: list[Path]) -> list[DeckCost]:
    costs = []
    for path in paths:
        if not Path(path).is_file():
            raise BudgetError(f"{path} is missing")
        record = json.loads(Path(path).read_text())
        corner = record["corner"]
        for cell in record["cells"].values():
            for name, deck in cell["decks"].items():
                costs.append(DeckCost(corner["name"], corner["vdd"], name, deck["points"], deck["seconds"],
                                      deck["peak_kb"], deck["cached"]))
    if not costs:
        raise BudgetError("no deck was recorded")
    return costs


def check_memory(costs: list[DeckCost], limit_kb: int = MEMORY_LIMIT_KB) -> DeckCost:
    largest = max(costs, key=lambda cost: cost.peak_kb)
    if largest.peak_kb > limit_kb:
        raise BudgetError(f"deck {largest.name} peaked at {largest.peak_kb / 1024:.0f} MB, over the "
                          f"{limit_kb / 1024:.0f} MB a worker may use")
    return largest


def split_cost(costs: list[DeckCost]) -> tuple[float, float]:
    """Model load and cost per transient, fitted as seconds = load + points * each."""
    points = np.array([cost.points for cost in costs], dtype=float)
    seconds = np.array([cost.seconds for cost in costs])
    if len(set(points)) < 2:
        raise BudgetError("the fit needs decks of at least two sizes")
    each, load = np.polyfit(points, seconds, 1)
    return float(load), float(each)


def summary(costs: list[DeckCost]) -> list[str]:
    """One row per supply. A cached deck carries the cost measured when it ran."""
    lines = ["| supply (V) | decks | from cache | transients | deck seconds | load (s) | per transient (s) |"
             " peak memory (MB) |",
             "|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for vdd in sorted({cost.vdd for cost in costs}, reverse=True):
        group = [cost for cost in costs if cost.vdd == vdd]
        load, each = split_cost(group)
        lines.append(f"| {vdd:.2f} | {len(group)} | {sum(c.cached for c in group)} | "
                     f"{sum(c.points for c in group)} | {sum(c.seconds for c in group):.0f} | {load:.1f} | "
                     f"{each:.3f} | {max(c.peak_kb for c in group) / 1024:.0f} |")
    return lines
