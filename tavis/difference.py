# ---------------------------------------------------------------------------
# difference.py  Largest change between two written libraries
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from .errors import TavisError
from .liberty.views import TABLE_KINDS, load_library

# A delay can pass through zero, so it is compared with the larger of its
# size and 10 ps, as the characteriser's accuracy is.
FLOOR_NS = 0.01
FLOOR_PF = 1e-9

CAPACITANCES = ("rise_capacitance", "fall_capacitance")


class DifferenceError(TavisError, ValueError):
    pass


@dataclass(frozen=True)
class Change:
    quantity: str
    values: int
    error: float
    where: str
    old: float
    new: float


def relative(old: float, new: float, floor: float) -> float:
    if not (math.isfinite(old) and math.isfinite(new)):
        raise DifferenceError(f"{old!r} against {new!r} cannot be compared")
    return abs(new - old) / max(abs(old), floor)


def worst(changes: list[tuple[float, str, float, float]]) -> tuple[float, str, float, float]:
    """The largest error; the first listed on a tie."""
    if not changes:
        raise DifferenceError("no value to compare")
    errors = [change[0] for change in changes]
    return changes[errors.index(max(errors))]


def compare_libraries(old_path, new_path) -> list[Change]:
    """Per table kind and per capacitance, the largest change from old to new.

    Both libraries must hold the same cells, pins, arcs and index points.
    """
    old, new = load_library(old_path), load_library(new_path)
    old_cells, new_cells = list(old.cells), list(new.cells)
    if old_cells != new_cells:
        raise DifferenceError(f"{new_path}: cells {new_cells} differ from {old_cells} of {old_path}")

    found: dict[str, list] = {kind: [] for kind in TABLE_KINDS + CAPACITANCES}
    for name in old_cells:
        new_pins = new.cell(name).pins
        for pin_name, pin in old.cell(name).pins.items():
            if pin_name not in new_pins:
                raise DifferenceError(f"{new_path}: {name} has no pin {pin_name}")
            other = new_pins[pin_name]
            for quantity in CAPACITANCES:
                present = [view.group.attribute(quantity) is not None for view in (pin, other)]
                if not any(present):
                    continue
                if not all(present):
                    raise DifferenceError(f"{name} pin {pin_name}: {quantity} is in one library only")
                before, after = getattr(pin, quantity), getattr(other, quantity)
                found[quantity].append((relative(before, after, FLOOR_PF), f"{name} {pin_name}",
                                        before, after))
            timings, others = pin.timings, other.timings
            if len(timings) != len(others):
                raise DifferenceError(f"{name} pin {pin_name}: {len(others)} timing groups, not {len(timings)}")
            for number, (timing, twin) in enumerate(zip(timings, others)):
                for kind in TABLE_KINDS:
                    table, counterpart = timing.table(kind), twin.table(kind)
                    where = f"{name} {pin_name} timing [{number + 1}] {timing.related_pin} {kind}"
                    if not (np.array_equal(table.index_1, counterpart.index_1)
                            and np.array_equal(table.index_2, counterpart.index_2)):
                        raise DifferenceError(f"{where}: index points differ")
                    for (i, j), before in np.ndenumerate(table.values):
                        after = counterpart.values[i, j]
                        found[kind].append((relative(before, after, FLOOR_NS), f"{where} ({i + 1}, {j + 1})",
                                            float(before), float(after)))

    changes = []
    for quantity, listed in found.items():
        if listed:
            error, where, before, after = worst(listed)
            changes.append(Change(quantity, len(listed), error, where, before, after))
    if not changes:
        raise DifferenceError(f"{old_path}: no table or capacitance to compare")
    return changes


def change_table(changes: list[Change]) -> list[str]:
    lines = ["| quantity | values | largest change (%) | where | old | new |", "|---|---:|---:|---|---:|---:|"]
    for change in changes:
        lines.append(f"| {change.quantity} | {change.values} | {100 * change.error:.3f} | {change.where} | "
                     f"{change.old:.7g} | {change.new:.7g} |")
    return lines
