# ---------------------------------------------------------------------------
# histogram.py  Error histograms and percentiles per arc class
# ---------------------------------------------------------------------------
import csv
import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ..characterise.plan import prepare
from ..characterise.thresholds import time_unit
from ..csvfile import filled_rows, finite
from ..errors import TavisError
from ..liberty.errors import LibertyError
from ..liberty.views import TABLE_KINDS_BY_EDGE, load_library
from ..reference import read_entries
from .heldout import FIELDS, Point, held_out_points

SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGES = tuple(TABLE_KINDS_BY_EDGE)
QUANTITIES = ("delay", "slew")
KIND_CLASSES = {kind: (edge, quantity) for edge, kinds in TABLE_KINDS_BY_EDGE.items()
                for kind, quantity in zip(kinds, QUANTITIES)}

# error (%) bin edges of each kind of set, fixed so that runs compare
HELD_OUT_EDGES = np.linspace(-5.0, 5.0, 201)
KIT_EDGES = np.linspace(-40.0, 40.0, 161)

# own_ps carries six significant digits of the written table
OWN_TOLERANCE = 1e-5

SAMPLE_FIELDS = ("class", "cell", "related_pin", "table", "point", "error_pct", "share")
PERCENTILE_FIELDS = ("class", "count", "median_abs_pct", "p90_abs_pct", "p99_abs_pct", "largest_abs_pct",
                     "median_pct")


class HistogramError(TavisError, ValueError):
    pass


class ArcClass(NamedTuple):
    sense: str
    edge: str
    quantity: str

    @property
    def label(self) -> str:
        return f"{self.sense} {self.edge} {self.quantity}"

    @property
    def order(self) -> tuple:
        return SENSES.index(self.sense), EDGES.index(self.edge), QUANTITIES.index(self.quantity)


def arc_class(timing_sense: str, kind: str) -> ArcClass:
    if timing_sense not in SENSES:
        raise HistogramError(f"timing sense {timing_sense!r} is none of {', '.join(SENSES)}")
    if kind not in KIND_CLASSES:
        raise HistogramError(f"table {kind!r} is none of {', '.join(KIND_CLASSES)}")
    return ArcClass(timing_sense, *KIND_CLASSES[kind])


@dataclass(frozen=True)
class Sample:
    arc_class: ArcClass
    cell: str
    related_pin: str
    table: str
    point: str
    error: float
    share: float | None = None

    def row(self) -> dict:
        return {"class": self.arc_class.label, "cell": self.cell, "related_pin": self.related_pin,
                "table": self.table, "point": self.point, "error_pct": self.error,
                "share": "" if self.share is None else self.share}


# --- Held-out corners --------------------------------------------------------

def read_points(path: str | Path) -> list[Point]:
    """Points of a held-out CSV; an error column that is not scaled less direct fails."""
    points = []
    for where, row in filled_rows(path, FIELDS, HistogramError):
        numbers = {column: finite(where, column, row[column], HistogramError)
                   for column in ("slew", "load", "direct", "scaled", "error", "allowed")}
        difference = numbers["scaled"] - numbers["direct"]
        if abs(numbers["error"] - difference) > 1e-6 * max(abs(numbers["direct"]), abs(numbers["scaled"])):
            raise HistogramError(f"{where}: error {row['error']} is not scaled less direct, {difference:.7g}")
        if numbers["allowed"] <= 0:
            raise HistogramError(f"{where}: allowed {row['allowed']} is not above 0")
        points.append(Point(row["corner"], row["cell"], row["related_pin"], row["timing_sense"], row["table"],
                            numbers["slew"], numbers["load"], numbers["direct"], numbers["scaled"],
                            numbers["allowed"]))
    if not points:
        raise HistogramError(f"{path} holds no point")
    return points


def held_out_samples(points: list[Point]) -> list[Sample]:
    samples = []
    for point in points:
        where = f"{point.corner} {point.cell} {point.related_pin} {point.table} at {point.slew:g}, {point.load:g}"
        if point.direct == 0:
            raise HistogramError(f"{where}: direct value 0 gives no relative error")
        try:
            found = arc_class(point.timing_sense, point.table)
        except HistogramError as error:
            raise HistogramError(f"{where}: {error}") from None
        samples.append(Sample(found, point.cell, point.related_pin, point.table,
                              f"slew {point.slew:g} load {point.load:g}",
                              100 * point.error / abs(point.direct), point.share))
    return samples


# --- Against the kit ---------------------------------------------------------

def library_arcs(library) -> dict:
    """Timing groups by (cell, related pin, output pin, timing type), in library order."""
    arcs = {}
    for name, cell in library.cells.items():
        for output in cell.outputs:
            for timing in output.timings:
                for pin in timing.related_pin.split():
                    key = (name, pin, output.name, timing.timing_type or "combinational")
                    arcs.setdefault(key, []).append(timing)
    return arcs


def kit_samples(path: str | Path, library_path: str | Path) -> list[Sample]:
    """Own against kit from signoff's reference CSV, each row's sense taken from the library it was made from.

    An arc with two timing groups, such as a select input, has two rows at
    each index, told apart by their own values. A row whose own value no
    group holds, as from a CSV of another library, fails.
    """
    library_path = Path(library_path)
    if not library_path.is_file():
        raise HistogramError(f"{library_path} is missing")
    library = load_library(library_path)
    picoseconds = time_unit(str(library.group.get("time_unit"))) / 1e-12
    arcs = library_arcs(library)
    cells = set(library.cells)
    seen = {}
    samples = []
    for number, entry in enumerate(read_entries(path), start=1):
        where = f"{path}: row {number}, {entry.cell} {entry.arc} {entry.table} {entry.index}"
        related, dash, output = entry.arc.partition("-")
        if not dash or not related or not output or "-" in output:
            raise HistogramError(f"{where}: arc {entry.arc!r} is not RELATED-OUTPUT")
        if entry.cell not in cells:
            raise HistogramError(f"{where}: {library_path} has no cell {entry.cell}")
        timings = arcs.get((entry.cell, related, output, entry.timing_type), [])
        key = (entry.cell, entry.arc, entry.timing_type, entry.table, entry.index)
        if not timings:
            raise HistogramError(f"{where}: {library_path} has no {entry.timing_type} arc {entry.arc} in "
                                 f"{entry.cell}")
        try:
            i, j = (int(part) for part in entry.index.split())
            if i < 0 or j < 0:
                raise ValueError
        except ValueError:
            raise HistogramError(f"{where}: index {entry.index!r} is no point of the library's table") from None

        # Groups of one arc may have other grids once refined, so a row
        # belongs to the groups holding its index and its own value; where
        # several hold both, the n-th such row takes the n-th group.
        holding, nearest = [], None
        for timing in timings:
            try:
                values = timing.table(entry.table).values
                written = float(values[i][j]) * picoseconds
            except LibertyError as error:
                raise HistogramError(f"{where}: {error}") from None
            except IndexError:
                continue
            nearest = written if nearest is None else nearest
            if math.isclose(entry.own, written, rel_tol=OWN_TOLERANCE, abs_tol=1e-6):
                holding.append(timing)
        if nearest is None:
            raise HistogramError(f"{where}: index {entry.index!r} is no point of the library's table")
        if not holding:
            raise HistogramError(f"{where}: own {entry.own:g} ps is not the library's {nearest:.7g} ps")
        occurrence = seen.get((key, entry.own), 0)
        seen[(key, entry.own)] = occurrence + 1
        if occurrence >= len(holding):
            raise HistogramError(f"{where}: {library_path} has {len(holding)} {entry.timing_type} timing groups "
                                 f"of this arc holding this value, and this is row {occurrence + 1} of the index")
        timing = holding[occurrence]
        try:
            found = arc_class(timing.timing_sense, entry.table)
        except HistogramError as error:
            raise HistogramError(f"{where}: {error}") from None

        samples.append(Sample(found, entry.cell, related, entry.table, f"index {entry.index}",
                              100 * (entry.own - entry.kit) / abs(entry.kit)))
    return samples


def reference_files(signoff: str | Path) -> dict[str, Path]:
    """Signoff's models/reference.CORNER.csv by corner; a folder without one fails."""
    found = {path.name.removeprefix("reference.").removesuffix(".csv"): path
             for path in sorted((Path(signoff) / "models").glob("reference.*.csv"))}
    if not found:
        raise HistogramError(f"{signoff}: no models/reference.CORNER.csv")
    return found


# --- Percentiles -------------------------------------------------------------

@dataclass(frozen=True)
class Percentiles:
    arc_class: ArcClass
    count: int
    median: float
    p90: float
    p99: float
    largest: float
    signed_median: float

    def row(self) -> dict:
        return dict(zip(PERCENTILE_FIELDS, (self.arc_class.label, self.count, self.median, self.p90, self.p99,
                                            self.largest, self.signed_median)))


def by_class(samples: list[Sample]) -> dict[ArcClass, np.ndarray]:
    groups = {}
    for sample in samples:
        groups.setdefault(sample.arc_class, []).append(sample.error)
    return {found: np.array(groups[found]) for found in sorted(groups, key=lambda found: found.order)}


def percentiles(samples: list[Sample]) -> list[Percentiles]:
    """Spread of |error| per class, linear between ranks, with the signed median."""
    if not samples:
        raise HistogramError("no samples to take percentiles of")
    rows = []
    for found, errors in by_class(samples).items():
        size = np.abs(errors)
        median, p90, p99 = np.percentile(size, (50, 90, 99))
        rows.append(Percentiles(found, errors.size, float(median), float(p90), float(p99), float(size.max()),
                                float(np.median(errors))))
    return rows


def markdown_table(rows: list[Percentiles]) -> list[str]:
    lines = ["| class | points | median abs (%) | 90th abs (%) | 99th abs (%) | largest abs (%) | signed median (%) |",
             "|---|---:|---:|---:|---:|---:|---:|"]
    for row in rows:
        lines.append(f"| {row.arc_class.label} | {row.count} | {row.median:.2f} | {row.p90:.2f} | {row.p99:.2f} | "
                     f"{row.largest:.2f} | {row.signed_median:+.2f} |")
    return lines


# --- Files -------------------------------------------------------------------

def bin_counts(errors: np.ndarray, edges: np.ndarray) -> tuple[np.ndarray, int]:
    """Counts on fixed edges and how many fall outside them.

    A point outside the edges is counted in the end bin on its side, so
    every panel holds all its points.
    """
    low, high = edges[0], edges[-1]
    outside = int(np.count_nonzero((errors < low) | (errors > high)))
    counts, _ = np.histogram(np.clip(errors, low, high), bins=edges)
    return counts, outside


def draw(path: Path, name: str, samples: list[Sample], edges: np.ndarray) -> None:
    groups = by_class(samples)
    columns = min(4, len(groups))
    lines = math.ceil(len(groups) / columns)
    figure = Figure(figsize=(3.4 * columns, 2.6 * lines + 0.4), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(lines, columns, squeeze=False)
    for axis, (found, errors) in zip(axes.flat, groups.items()):
        counts, outside = bin_counts(errors, edges)
        axis.stairs(counts, edges, fill=True, color="tab:blue")
        beyond = f", {outside} beyond ±{edges[-1]:g} %" if outside else ""
        points = "1 point" if errors.size == 1 else f"{errors.size} points"
        axis.set_title(f"{found.label}\n{points}{beyond}", fontsize=8)
        axis.axvline(0.0, color="black", linewidth=0.5)
        axis.set_xlabel("error (%)", fontsize=8)
        axis.tick_params(labelsize=7)
    for axis in list(axes.flat)[len(groups):]:
        axis.set_visible(False)
    figure.suptitle(name, fontsize=10)
    figure.savefig(path, dpi=100)


def write_set(folder: str | Path, name: str, samples: list[Sample], edges: np.ndarray) -> list[Percentiles]:
    """NAME.samples.csv, NAME.percentiles.csv and NAME.png in the folder; the percentile rows returned."""
    if not name or Path(name).name != name:
        raise HistogramError(f"set name {name!r} is not a plain file name")
    rows = percentiles(samples)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # samples
    with open(folder / f"{name}.samples.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=SAMPLE_FIELDS)
        writer.writeheader()
        for sample in sorted(samples, key=lambda sample: sample.arc_class.order):
            writer.writerow(sample.row())

    # percentiles
    with open(folder / f"{name}.percentiles.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=PERCENTILE_FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow(row.row())

    draw(folder / f"{name}.png", name, samples, edges)
    return rows


# --- Sets of a flow ----------------------------------------------------------

def flow_sets(config, signoff: str | Path):
    """Every held-out corner's set and every kit set of signoff's reference files, written to OUTPUT/histograms.

    The report is yielded as it becomes known: a note first where the flow
    has no held-out corner, then one text holding a block for each set once
    every set is written.
    """
    references = reference_files(signoff)
    sets = {}
    if config.held_out:
        points = held_out_points(config, prepare(config))
        for corner in sorted(config.held_out):
            samples = held_out_samples([point for point in points if point.corner == corner])
            sets[f"heldout.{corner}"] = (samples, HELD_OUT_EDGES)
    else:
        yield f"{config.path}: no held-out corner"
    for corner, path in references.items():
        sets[f"kit.{corner}"] = (kit_samples(path, Path(config.output) / "lib" / f"{corner}.lib"), KIT_EDGES)

    folder = Path(config.output) / "histograms"
    blocks = []
    for name, (samples, edges) in sets.items():
        rows = write_set(folder, name, samples, edges)
        blocks.append("\n".join([f"{name}: {folder / name}.png", "", *markdown_table(rows)]))
    yield "\n\n".join(blocks)
