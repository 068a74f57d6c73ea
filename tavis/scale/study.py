# ---------------------------------------------------------------------------
# study.py  Anchor set against a dense grid of direct runs
# ---------------------------------------------------------------------------
from dataclasses import dataclass, replace

from ..characterise.plan import prepare
from ..characterise.thresholds import Thresholds, time_unit
from ..errors import TavisError
from ..write import CellTables
from .corner import Anchors, read_anchors, scale_cell
from .heldout import Point, compare_cell, worst
from .library import one_place
from .model import ScaleError

# An anchor set is frozen only when the dense grid stays within half the bound
FROZEN_SHARE = 0.5


@dataclass(frozen=True)
class Trial:
    """One anchor set, all anchors or all but one, against every dense point it does not hold, by place."""
    name: str
    places: dict
    anchors: Anchors | None = None

    @property
    def points(self) -> list[Point]:
        return [point for points in self.places.values() for point in points]

    def worst(self) -> Point:
        return worst(self.points)


def without(anchors: Anchors, vdd: float | None = None, temp: float | None = None) -> Anchors:
    vdds = tuple(v for v in anchors.vdds if v != vdd)
    temps = tuple(t for t in anchors.temps if t != temp)
    if len(vdds) == len(anchors.vdds) and len(temps) == len(anchors.temps):
        raise ScaleError(f"{vdd} V, {temp} C is no anchor to leave out")
    return replace(anchors, vdds=vdds, temps=temps)


def pooled(anchors: Anchors, dense: Anchors) -> Anchors:
    """Every place of both sets; a place in both keeps the cells of each."""
    records = {}
    for place, cells in list(anchors.records.items()) + list(dense.records.items()):
        records.setdefault(place, {}).update(cells)
    return Anchors(tuple(sorted({v for v, _ in records})), tuple(sorted({t for _, t in records})), records)


def chosen(pool: Anchors, vdds, temps) -> Anchors:
    """A candidate anchor set of every supply at every temperature, each place taken from the pool."""
    for vdd in vdds:
        for temp in temps:
            if pool.record(vdd, temp) is None:
                raise ScaleError(f"no direct run at {vdd:g} V, {temp:g} C for a candidate anchor")
    records = {(vdd, temp): pool.record(vdd, temp) for vdd in vdds for temp in temps}
    return Anchors(tuple(sorted(vdds)), tuple(sorted(temps)), records)


def dense_points(anchors: Anchors, dense: Anchors, cells: list, waveform, thresholds, unit: float) -> dict:
    """Every table point at every dense place that is not itself an anchor of the set, by place."""
    low, high = anchors.span()
    places = {}
    for (vdd, temp), record in sorted(dense.records.items()):
        if (vdd in anchors.vdds and temp in anchors.temps) or not low <= vdd <= high:
            continue
        name = f"{vdd:.2f} V {temp:g} C"
        for cell in cells:
            if cell not in record:
                raise ScaleError(f"{cell} has no dense run at {name}")
            direct = CellTables.from_record(cell, record[cell])
            scaled = scale_cell(anchors, cell, vdd, temp, waveform, thresholds)
            places.setdefault((vdd, temp), []).extend(compare_cell(name, direct, scaled, unit))
    if not places:
        raise ScaleError("no dense place lies off the anchors inside their supply span")
    return places


def trials(anchors: Anchors, dense: Anchors, cells: list, waveform, thresholds, unit: float) -> list[Trial]:
    """All anchors, then each inner supply and each inner temperature left out in turn."""
    found = [Trial("all anchors", dense_points(anchors, dense, cells, waveform, thresholds, unit), anchors)]
    for vdd in anchors.vdds[1:-1]:
        subset = without(anchors, vdd=vdd)
        found.append(Trial(f"without {vdd:.2f} V", dense_points(subset, dense, cells, waveform, thresholds, unit),
                           subset))
    for temp in anchors.temps[1:-1]:
        subset = without(anchors, temp=temp)
        found.append(Trial(f"without {temp:g} C", dense_points(subset, dense, cells, waveform, thresholds, unit),
                           subset))
    return found


def anchor_study(config, dense_config, vdds=None, temps=None, step=None) -> list[Trial]:
    """The anchors of a flow, or a candidate set of supplies and temperatures taken from both flows' runs,
    with the flow's step along 1/T or another, against the dense flow's direct runs at every place that is
    no anchor of the set."""
    setting = prepare(config)
    header = setting.header
    cells = [setting.kit.cell(short) for short in config.anchor_cells if short in dense_config.anchor_cells]
    if not cells:
        raise TavisError(f"{config.path} and {dense_config.path} share no anchor cell")
    anchors, dense = read_anchors(config), read_anchors(dense_config)
    one_place(vdds, temps)
    if vdds is not None:
        dense = pooled(anchors, dense)
        anchors = chosen(dense, vdds, temps)
    anchors = replace(anchors, step=step or config.step)
    return trials(anchors, dense, cells, header.normalized_driver_waveform, Thresholds.from_header(header),
                  time_unit(header.time_unit))


def verdict(found: list[Trial]) -> tuple[str, bool]:
    """The closing line of a study, and whether its anchor set may be frozen."""
    share = found[0].worst().share
    frozen = share <= FROZEN_SHARE
    return (f"all anchors: worst {100 * share:.0f} % of the bound, {'within' if frozen else 'beyond'} the "
            f"{100 * FROZEN_SHARE:.0f} % needed to freeze the anchor set"), frozen


def trial_table(found: list[Trial]) -> list[str]:
    lines = ["| anchor set | points | worst point | direct (ns) | scaled (ns) | error | share of the bound |",
             "|---|---:|---|---:|---:|---:|---:|"]
    for trial in found:
        top = trial.worst()
        where = f"{top.corner}, {top.cell.split('__')[-1]} {top.related_pin} {top.table} ({top.slew:g}, {top.load:g})"
        lines.append(f"| {trial.name} | {len(trial.points)} | {where} | {top.direct:.5g} | {top.scaled:.5g} | "
                     f"{100 * top.error / abs(top.direct):+.2f} % | {100 * top.share:.0f} % |")
    return lines


def breakdown(points: list[Point]) -> list[str]:
    """Worst share of the bound by cell and table kind."""
    lines = ["| cell | table | worst error | share of the bound | at |", "|---|---|---:|---:|---|"]
    groups = {}
    for point in points:
        groups.setdefault((point.cell.split("__")[-1], point.table), []).append(point)
    for (cell, table), own in sorted(groups.items()):
        top = worst(own)
        lines.append(f"| {cell} | {table} | {100 * top.error / abs(top.direct):+.2f} % | {100 * top.share:.0f} % | "
                     f"{top.corner}, {top.related_pin} ({top.slew:g}, {top.load:g}) |")
    return lines


def by_axis(trial: Trial) -> list[str]:
    """Worst share of the bound at each dense temperature: at the anchor supplies, where only the step in
    temperature is judged, and between them, where the step in supply is too (alone at an anchor
    temperature)."""
    lines = ["| temperature (C) | anchor temperature | worst at anchor supplies | worst between anchor supplies |",
             "|---:|---|---|---|"]
    temps = sorted({temp for _, temp in trial.places})
    for temp in temps:
        cells = []
        for on_anchor in (True, False):
            own = [point for (vdd, at), points in trial.places.items() if at == temp
                   and (vdd in trial.anchors.vdds) == on_anchor for point in points]
            if not own:
                cells.append("anchors" if on_anchor and temp in trial.anchors.temps else "none run")
                continue
            top = worst(own)
            cells.append(f"{100 * top.share:.0f} %, {top.corner.split(' V')[0]} V {top.cell.split('__')[-1]} "
                         f"{top.related_pin} {top.table} ({top.slew:g}, {top.load:g})")
        lines.append(f"| {temp:g} | {'yes' if temp in trial.anchors.temps else 'no'} | {cells[0]} | {cells[1]} |")
    return lines
