# ---------------------------------------------------------------------------
# heldout.py  Scaled tables against direct runs at held-out corners
# ---------------------------------------------------------------------------
import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..characterise.between import LISTED, Between, BetweenError, between_points, bilinear, read_between
from ..characterise.plan import ArcPlan
from ..characterise.thresholds import time_unit
from ..config import qualified
from ..liberty.views import TABLE_KINDS
from ..write import CellTables
from .corner import read_anchors
from .library import corner_tables, read_record, scaled_tables
from .model import ScaleError

# bound of the specification: 5 % of the direct value or 2 ps, whichever is larger
BOUND_SHARE = 0.05
BOUND_SECONDS = 2e-12

FIELDS = ("corner", "cell", "related_pin", "timing_sense", "table", "slew", "load", "direct", "scaled", "error",
          "allowed")

# between index points, the kind of point comes last
BETWEEN_FIELDS = FIELDS + ("point",)


@dataclass(frozen=True)
class Point:
    corner: str
    cell: str
    related_pin: str
    timing_sense: str
    table: str
    slew: float
    load: float
    direct: float
    scaled: float
    allowed: float
    point: str = "index"

    @property
    def error(self) -> float:
        return self.scaled - self.direct

    @property
    def share(self) -> float:
        """Error as a share of what the bound allows at this point; above 1 is a miss."""
        return abs(self.error) / self.allowed

    @property
    def between(self) -> bool:
        return self.point != "index"

    def row(self) -> dict:
        return {name: getattr(self, name) for name in (BETWEEN_FIELDS if self.between else FIELDS)}


def allowed(direct: float, unit: float) -> float:
    return max(BOUND_SHARE * abs(direct), BOUND_SECONDS / unit)


def compare_cell(corner: str, direct: CellTables, scaled: CellTables, unit: float) -> list[Point]:
    """Every point of every table; the two must share arcs and grid."""
    if len(direct.arcs) != len(scaled.arcs):
        raise ScaleError(f"{corner} {direct.cell}: {len(direct.arcs)} arcs run directly, {len(scaled.arcs)} scaled")
    points = []
    for own, other in zip(direct.arcs, scaled.arcs):
        name = f"{corner} {direct.cell} {own.related_pin} {own.timing_sense}"
        if (own.related_pin, own.timing_sense) != (other.related_pin, other.timing_sense):
            raise ScaleError(f"{name}: the scaled arc is {other.related_pin} {other.timing_sense}")
        if not (np.array_equal(own.slews, other.slews) and np.array_equal(own.loads, other.loads)):
            raise ScaleError(f"{name}: the scaled grid differs from the direct one")
        for kind in TABLE_KINDS:
            table, found = np.asarray(own.tables[kind]), np.asarray(other.tables[kind])
            if table.shape != (own.slews.size, own.loads.size) or found.shape != table.shape:
                raise ScaleError(f"{name} {kind}: tables of {table.shape} and {found.shape} on a "
                                 f"{own.slews.size} by {own.loads.size} grid")
            for i, slew in enumerate(own.slews):
                for j, load in enumerate(own.loads):
                    value = float(table[i, j])
                    if not np.isfinite(value) or not np.isfinite(found[i, j]):
                        raise ScaleError(f"{name} {kind} at {slew:g}, {load:g}: no number")
                    points.append(Point(corner, direct.cell, own.related_pin, own.timing_sense, kind, float(slew),
                                        float(load), value, float(found[i, j]), allowed(value, unit)))
    return points


def compare_held_out(config, setting, estimate) -> list[Point]:
    """Tables from estimate(cell, corner) against direct runs at every held-out corner of a flow."""
    if not config.held_out:
        raise ScaleError(f"{config.path} has no held-out corner")
    unit = time_unit(setting.header.time_unit)
    points = []
    for corner in config.corners:
        if corner.name not in config.held_out:
            continue
        own = read_record(config, corner)["cells"]
        for short in config.corner_cells(corner):
            cell = setting.kit.cell(short)
            if cell not in own:
                raise ScaleError(f"held-out corner {corner.name}: {cell} has no direct run in its record")
            direct = CellTables.from_record(cell, own[cell])
            points += compare_cell(corner.name, direct, estimate(cell, corner), unit)
    return points


def expected_between(arc: dict, listed) -> list[Between]:
    """The points a build runs on a recorded arc: those between its index points, then its listed ones."""
    plan = ArcPlan(None, np.asarray(arc["index_1"], dtype=float), np.asarray(arc["index_2"], dtype=float))
    return between_points(plan) + [Between(LISTED, point.slew, point.load) for point in listed
                                   if point.related_pin == arc["related_pin"]]


def between_cell(corner: str, cell: str, entry: dict, written: CellTables, unit: float, listed=()) -> list[Point]:
    """Every table of a written cell, read by linear interpolation between its index points, against the
    direct runs recorded at the points between them; a record without every point of its grid and of the
    listed points fails."""
    if len(entry["arcs"]) != len(written.arcs):
        raise ScaleError(f"{corner} {cell}: {len(entry['arcs'])} arcs run directly, {len(written.arcs)} written")
    points = []
    for arc, table in zip(entry["arcs"], written.arcs):
        name = f"{corner} {cell} {table.related_pin} {table.timing_sense}"
        if (arc["related_pin"], arc["timing_sense"]) != (table.related_pin, table.timing_sense):
            raise ScaleError(f"{name}: the direct arc is {arc['related_pin']} {arc['timing_sense']}")
        try:
            between, direct = read_between(arc, name)
            if between != expected_between(arc, listed):
                raise BetweenError(f"{name}: the points run between index points are not those of its grid and "
                                   f"listed points")
            for kind in TABLE_KINDS:
                for where, value in zip(between, direct[kind]):
                    found = bilinear(table.slews, table.loads, table.tables[kind], where.slew, where.load)
                    points.append(Point(corner, cell, table.related_pin, table.timing_sense, kind, where.slew,
                                        where.load, float(value), found, allowed(float(value), unit), where.kind))
        except BetweenError as error:
            raise ScaleError(f"{error}; the record is of another build, so build again") from None
    return points


def compare_between(config, setting, anchors) -> list[Point]:
    """Written tables against direct runs between index points at every configured corner that can be run
    directly, for every cell the corner can hold, left out or not."""
    unit = time_unit(setting.header.time_unit)
    points = []
    for corner in config.corners:
        if not qualified(corner):
            continue
        own = read_record(config, corner)["cells"]
        shorts = config.corner_cells(corner)
        for short, written in zip(shorts, corner_tables(config, setting, anchors, corner, shorts)):
            if written.cell not in own:
                raise ScaleError(f"{corner.name}: {written.cell} has no direct run in its record")
            listed = [point for point in config.points if (point.corner, point.cell) == (corner.name, short)]
            points += between_cell(corner.name, written.cell, own[written.cell], written, unit, listed)
    return points


def held_out_points(config, setting, anchors=None) -> list[Point]:
    """Scaled against direct at every held-out corner of a flow."""
    anchors = anchors or read_anchors(config)
    return compare_held_out(config, setting, lambda cell, corner: scaled_tables(anchors, cell, corner, setting))


def write_points(path: Path, points: list[Point], fields: tuple = FIELDS) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=fields)
        writer.writeheader()
        for point in points:
            writer.writerow(point.row())


def worst(points: list[Point]) -> Point:
    """The point nearest its bound, or furthest past it."""
    if not points:
        raise ScaleError("no points to judge")
    return max(points, key=lambda point: point.share)


def misses(points: list[Point]) -> list[Point]:
    """Points beyond the bound, furthest first."""
    return sorted((point for point in points if point.share > 1.0), key=lambda point: -point.share)


# where a point between index points lies, as the summary names it
PLACES = {"slew": "midway along slew", "load": "midway along load", "centre": "a grid-cell centre",
          "listed": "a listed point"}


def summary(points: list[Point]) -> list[str]:
    """One line a corner and kind of comparison: its points and its worst."""
    lines = []
    for corner, between in sorted({(point.corner, point.between) for point in points}):
        own = [point for point in points if point.corner == corner and point.between == between]
        top = worst(own)
        percent = 100 * top.error / abs(top.direct) if top.direct else float("inf")
        if between:
            lines.append(f"{corner} between index points: {len(own)} points, worst {top.cell} {top.related_pin} "
                         f"{top.table} at ({top.slew:g}, {top.load:g}), {PLACES[top.point]}: written "
                         f"{top.scaled:.6g}, direct {top.direct:.6g} ({percent:+.2f} %), {100 * top.share:.0f} % "
                         f"of the bound")
            continue
        lines.append(f"{corner}: {len(own)} points, worst {top.cell} {top.related_pin} {top.table} at "
                     f"({top.slew:g}, {top.load:g}): scaled {top.scaled:.6g}, direct {top.direct:.6g} "
                     f"({percent:+.2f} %), {100 * top.share:.0f} % of the bound")
    return lines


def left_out(config, points: list[Point]) -> tuple[list[Point], list[str], list[str]]:
    """Points the gate judges, one line for each cell left out at a held-out corner, and the left-out
    cells that now pass, which must be taken off the list."""
    judged, lines, passing = [], [], []
    cell_of = {}
    for point in points:
        short = point.cell.split("__")[-1]
        if short in config.left_out.get(point.corner, ()):
            cell_of.setdefault((point.corner, short), []).append(point)
        else:
            judged.append(point)
    for (corner, short), own in sorted(cell_of.items()):
        top = worst(own)
        state = "beyond" if top.share > 1.0 else "within"
        place = f", {PLACES[top.point]}" if top.between else ""
        lines.append(f"left out: {short} at {corner}, worst {top.related_pin} {top.table} at ({top.slew:g}, "
                     f"{top.load:g}){place} {100 * top.error / abs(top.direct):+.2f} %, {100 * top.share:.0f} % of "
                     f"the bound ({state} it)")
        if top.share <= 1.0:
            passing.append(f"{short} at {corner}")
    return judged, lines, passing
