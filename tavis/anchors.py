# ---------------------------------------------------------------------------
# anchors.py  Middle table point of every arc at every anchor
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

from .errors import TavisError
from .liberty.views import TABLE_KINDS

# Tables hold nanoseconds; the report prints picoseconds
PICOSECONDS = 1000.0


class AnchorError(TavisError, ValueError):
    pass


def middle(table: list, path: Path, where: str) -> float:
    """Value at the middle index of both axes; an even count takes the lower middle."""
    if not table or not all(isinstance(row, list) and len(row) == len(table[0]) and row for row in table):
        raise AnchorError(f"{path}: {where}: not a table")
    value = table[(len(table) - 1) // 2][(len(table[0]) - 1) // 2]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AnchorError(f"{path}: {where}: middle value {value!r} is not a number")
    return float(value)


def read_middles(paths: list[Path]) -> tuple[list[str], dict, dict]:
    """Corner names in order, {(cell, arc label, table): {corner: ps}}, and
    {(cell, arc label, output edge): {corner: states swept}} where more than one state was swept."""
    corners, found, swept = [], {}, {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AnchorError(f"{path} is missing")
        try:
            record = json.loads(path.read_bytes())
            name, cells = record["corner"]["name"], record["cells"]
        except (ValueError, KeyError, TypeError) as error:
            raise AnchorError(f"{path}: not a corner record ({error})") from None
        corners.append(name)
        for cell, data in cells.items():
            seen: dict = {}
            for arc in data.get("arcs", []):
                label = f"{arc['related_pin']} {arc['timing_sense'].replace('_unate', '')}"
                # a pin with two groups of one sense keeps them apart by their order
                seen[label] = seen.get(label, 0) + 1
                if seen[label] > 1:
                    label += f" [{seen[label]}]"
                for kind in TABLE_KINDS:
                    where = f"{cell} {label} {kind}"
                    found.setdefault((cell, label, kind), {})[name] = PICOSECONDS * middle(
                        arc["tables"].get(kind), path, where)
                for edge, states in arc.get("swept", {}).items():
                    if not isinstance(states, list) or not states:
                        raise AnchorError(f"{path}: {cell} {label} {edge}: no swept state")
                    if len(states) > 1:
                        swept.setdefault((cell, label, edge), {})[name] = len(states)
    if not found:
        raise AnchorError("no arc in the records")
    return corners, found, swept


def middle_table(corners: list[str], found: dict, short) -> list[str]:
    lines = ["| cell | arc | table | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---:|" * len(corners)]
    for (cell, label, kind), values in found.items():
        cells = [f"{values[corner]:.2f}" if corner in values else "" for corner in corners]
        lines.append(f"| {short(cell)} | {label} | {kind} | " + " | ".join(cells) + " |")
    return lines


def sweep_table(corners: list[str], swept: dict, short) -> list[str]:
    """Arcs that swept every state rather than one, with the corners where they did."""
    lines = ["| cell | arc | output edge | states | corners |", "|---|---|---|---:|---|"]
    for (cell, label, edge), by_corner in swept.items():
        listed = [corner for corner in corners if corner in by_corner]
        states = sorted(set(by_corner.values()))
        lines.append(f"| {short(cell)} | {label} | {edge} | {', '.join(map(str, states))} | "
                     f"{len(listed)} of {len(corners)}: {', '.join(listed)} |")
    return lines


def anchor_tables(config) -> tuple[list[str], list[str]]:
    """The middle-point table and the swept-state table of every corner a flow runs directly."""
    corners, found, swept = read_middles(config.records())
    prefix = config.library + "__"

    def short(cell: str) -> str:
        return cell.removeprefix(prefix)

    return middle_table(corners, found, short), sweep_table(corners, swept, short)
