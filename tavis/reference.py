# ---------------------------------------------------------------------------
# reference.py  Kit median error by cell and table
# ---------------------------------------------------------------------------
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .csvfile import filled_rows, finite
from .errors import TavisError

COLUMNS = ("cell", "arc", "table", "own_ps", "kit_ps", "timing_type", "index")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ReferenceError(TavisError, ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    table: str
    own: float
    kit: float
    timing_type: str
    index: str

    @property
    def error(self) -> float:
        return abs(self.own - self.kit) / abs(self.kit)


def read_entries(path: str | Path) -> list[Entry]:
    """Entries of signoff's models/reference.CORNER.csv, each against the kit's table."""
    entries = []
    for where, row in filled_rows(path, COLUMNS, ReferenceError):
        if row["table"] not in TABLES:
            raise ReferenceError(f"{where}: table {row['table']!r} is none of {', '.join(TABLES)}")
        own = finite(where, "own_ps", row["own_ps"], ReferenceError)
        kit = finite(where, "kit_ps", row["kit_ps"], ReferenceError)
        if kit == 0:
            raise ReferenceError(f"{where}: kit value 0 ps gives no relative error")
        entries.append(Entry(row["cell"], row["arc"], row["table"], own, kit, row["timing_type"], row["index"]))
    if not entries:
        raise ReferenceError(f"{path} holds no entry")
    return entries


def named_entries(items: list[str]) -> dict[str, list[Entry]]:
    """Entries of each NAME=PATH set, by name in the order given."""
    named = {}
    for item in items:
        name, equals, path = item.partition("=")
        if not equals or not name or not path:
            raise ReferenceError(f"{item!r} is not NAME=PATH")
        if name in named:
            raise ReferenceError(f"set {name} is given twice")
        named[name] = read_entries(path)
    return named


def median(values: list[float]) -> float:
    if not values:
        raise ReferenceError("no entry to take a median of")
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def medians(entries: list[Entry]) -> dict[tuple[str, str], tuple[float, int]]:
    """Median relative error and entry count by (cell, table); '*' gathers all of a cell or of the library."""
    groups: dict[tuple[str, str], list[float]] = {}
    for entry in entries:
        for key in ((entry.cell, entry.table), (entry.cell, "*"), ("*", entry.table), ("*", "*")):
            groups.setdefault(key, []).append(entry.error)
    return {key: (median(values), len(values)) for key, values in groups.items()}


def _order(key: tuple[str, str]) -> tuple:
    cell, table = key
    return cell == "*", cell, table == "*", 0 if table == "*" else TABLES.index(table)


def comparison_table(named: dict[str, list[Entry]]) -> list[str]:
    """Markdown rows: one per cell and table, a column of median error (%) per named set."""
    figures = {name: medians(entries) for name, entries in named.items()}
    keys = sorted(set().union(*figures.values()), key=_order)
    lines = ["| cell | table | " + " | ".join(f"{name} (%)" for name in named) + " | entries |",
             "|---|---|" + "---:|" * (len(named) + 1)]
    for cell, table in keys:
        counts = {figures[name][(cell, table)][1] for name in named if (cell, table) in figures[name]}
        if len(counts) != 1 or any((cell, table) not in figures[name] for name in named):
            raise ReferenceError(f"{cell} {table}: the sets do not hold the same entries")
        values = " | ".join(f"{100 * figures[name][(cell, table)][0]:.2f}" for name in named)
        label = "all" if cell == "*" else cell.split("__")[-1]
        lines.append(f"| {label} | {'all' if table == '*' else table} | {values} | {counts.pop()} |")
    return lines


# --- Figures of a signoff run ------------------------------------------------

KIT_MEDIAN = re.compile(r"^kit_median_error_(\w+?)_(extracted|plain)_pct$")


def kit_medians(path: str | Path) -> tuple[str, list[tuple[str, str, float]]]:
    """Verdict and every kit median figure (corner, netlist kind, percent) of a signoff report.json."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"{path} is missing")
    try:
        report = json.loads(path.read_bytes())
    except ValueError as error:
        raise ReferenceError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) or "verdict" not in report:
        raise ReferenceError(f"{path}: no verdict and figures")
    medians = []
    for name, value in report["figures"].items():
        match = KIT_MEDIAN.match(name)
        if not match:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReferenceError(f"{path}: figure {name} is {value!r}, not a number")
        medians.append((match.group(1), match.group(2), float(value)))
    if not medians:
        raise ReferenceError(f"{path}: no kit median figure")
    return str(report["verdict"]), sorted(medians)
