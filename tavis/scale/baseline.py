# ---------------------------------------------------------------------------
# baseline.py  Liberty linear k-factors fitted on the anchors
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from ..liberty.views import TABLE_KINDS
from ..write import ArcTables, CellTables
from .corner import Anchors, places
from .heldout import Point, compare_held_out
from .library import read_record
from .model import ScaleError


@dataclass(frozen=True)
class KFactor:
    """Liberty's k_volt and k_temp of one table kind, per volt and per degree."""
    volt: float
    temp: float

    def derating(self, volt_step: float, temp_step: float) -> float:
        return (1.0 + self.volt * volt_step) * (1.0 + self.temp * temp_step)


def shared_table(arc: dict, other: dict, kind: str, where: str) -> np.ndarray:
    """The arc's table of one kind at the (slew, load) points the other arc also holds."""
    try:
        table = np.array(arc["tables"][kind], dtype=float)
        if table.shape != (len(arc["index_1"]), len(arc["index_2"])):
            raise ScaleError(f"{kind} is a {table.shape} table on a {len(arc['index_1'])} by "
                             f"{len(arc['index_2'])} grid")
        rows = [i for i, slew in enumerate(arc["index_1"]) if slew in other["index_1"]]
        columns = [j for j, load in enumerate(arc["index_2"]) if load in other["index_2"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ScaleError(f"{where}: {error}") from None
    return table[np.ix_(rows, columns)].ravel()


def described(entry: dict, where: str) -> list:
    try:
        return [(arc["related_pin"], arc["timing_sense"]) for arc in entry["arcs"]]
    except (KeyError, TypeError) as error:
        raise ScaleError(f"{where}: no arcs as recorded ({error})") from None


def pooled_mean(tables: list, kind: str, where: str) -> float:
    values = np.concatenate(tables) if tables else np.empty(0)
    mean = float(values.mean()) if values.size else float("nan")
    if not mean > 0:
        raise ScaleError(f"{kind}: the mean over {values.size} points {where} is {mean:g}, not positive, so no "
                         f"ratio can be taken")
    return mean


def kind_means(entries: dict, nominals: dict, place: tuple) -> dict:
    """Mean of each kind at an anchor and at the nominal, both over the points present at both."""
    found = {kind: ([], []) for kind in TABLE_KINDS}
    for cell, entry in entries.items():
        nominal = nominals[cell]
        where, nominal_where = f"{cell} at {place[0]:g} V, {place[1]:g} C", f"{cell} at the nominal anchor"
        if described(entry, where) != described(nominal, nominal_where):
            raise ScaleError(f"{where}: other arcs than at the nominal anchor")
        for arc, other in zip(entry["arcs"], nominal["arcs"]):
            for kind in TABLE_KINDS:
                found[kind][0].append(shared_table(arc, other, kind, where))
                found[kind][1].append(shared_table(other, arc, kind, nominal_where))

    where = f"{place[0]:g} V, {place[1]:g} C"
    return {kind: (pooled_mean(values, kind, f"at {where}"),
                   pooled_mean(nominal_values, kind, f"at the nominal anchor, on those shared with {where}"))
            for kind, (values, nominal_values) in found.items()}


def fit_pair(kind: str, volt_steps: np.ndarray, temp_steps: np.ndarray, ratios: np.ndarray) -> KFactor:
    """Least squares of the derating product's relative error; the linear fit of its first-order terms starts it.

    The error is taken relative to each ratio because the ratios run from
    about 0.5 to 70 over the anchors, and an absolute fit would serve the
    slowest anchor alone.
    """
    def residuals(factors):
        return ((1.0 + factors[0] * volt_steps) * (1.0 + factors[1] * temp_steps) - ratios) / ratios

    def jacobian(factors):
        return np.column_stack([volt_steps * (1.0 + factors[1] * temp_steps),
                                temp_steps * (1.0 + factors[0] * volt_steps)]) / ratios[:, None]

    start = np.linalg.lstsq(np.column_stack([volt_steps, temp_steps]) / ratios[:, None], (ratios - 1.0) / ratios,
                            rcond=None)[0]
    result = least_squares(residuals, start, jac=jacobian, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ScaleError(f"{kind}: the k-factor fit did not converge ({result.message})")
    return KFactor(float(result.x[0]), float(result.x[1]))


def fit_k_factors(anchors: Anchors, cells, nominal: tuple) -> dict:
    """k_volt and k_temp of each table kind from the ratio of means at every anchor to the nominal's."""
    nominal_vdd, nominal_temp = nominal
    if len(anchors.vdds) < 2 or len(anchors.temps) < 2:
        raise ScaleError(f"k-factors need anchors at two supplies and two temperatures or more, not "
                         f"{len(anchors.vdds)} and {len(anchors.temps)}")

    # The grid is walked in sorted order so the fit does not depend on the anchors' order.
    grid = places(sorted(anchors.vdds), sorted(anchors.temps))
    if (nominal_vdd, nominal_temp) not in grid or anchors.record(nominal_vdd, nominal_temp) is None:
        raise ScaleError(f"there is no nominal anchor at {nominal_vdd:g} V, {nominal_temp:g} C")
    records = {}
    for place in grid:
        record = anchors.record(*place)
        for cell in cells:
            if record is None or cell not in record:
                raise ScaleError(f"{cell} has no record at the anchor {place[0]:g} V, {place[1]:g} C")
        records[place] = {cell: record[cell] for cell in cells}

    nominal_entries = records[(nominal_vdd, nominal_temp)]
    ratios = {kind: [] for kind in TABLE_KINDS}
    for place in grid:
        for kind, (mean, nominal_mean) in kind_means(records[place], nominal_entries, place).items():
            ratios[kind].append(mean / nominal_mean)

    volt_steps = np.array([vdd - nominal_vdd for vdd, _ in grid])
    temp_steps = np.array([temp - nominal_temp for _, temp in grid])
    return {kind: fit_pair(kind, volt_steps, temp_steps, np.array(ratios[kind])) for kind in TABLE_KINDS}


def k_factor_tables(nominal_tables: CellTables, factors: dict, nominal: tuple, vdd: float,
                    temp: float) -> CellTables:
    """A cell's nominal tables derated to (vdd, temp); capacitances stay as at the nominal."""
    nominal_vdd, nominal_temp = nominal
    derating = {}
    for kind in TABLE_KINDS:
        derating[kind] = factors[kind].derating(vdd - nominal_vdd, temp - nominal_temp)
        if not derating[kind] > 0:
            raise ScaleError(f"{kind}: the k-factor derating to {vdd:g} V, {temp:g} C is {derating[kind]:g}, "
                             f"not positive")
    arcs = [ArcTables(arc.related_pin, arc.timing_sense, arc.slews.copy(), arc.loads.copy(),
                      {kind: np.asarray(arc.tables[kind], dtype=float) * derating[kind] for kind in TABLE_KINDS})
            for arc in nominal_tables.arcs]
    capacitance = {pin: dict(by_edge) for pin, by_edge in nominal_tables.capacitance.items()}
    return CellTables(nominal_tables.cell, nominal_tables.output, arcs, capacitance)


def nominal_anchor(config):
    """The anchor nearest the reference corner, whose library the k-factors derate.

    It lies at the reference's supply and the anchor temperature nearest the
    reference's, the cooler of two equally near.
    """
    reference = next((corner for corner in config.corners if corner.name == config.reference), None)
    if reference is None:
        raise ScaleError(f"{config.path}: the reference corner {config.reference} is not a configured corner, so "
                         f"there is no nominal library to derate")
    level = [anchor for anchor in config.anchors if anchor.vdd == reference.vdd]
    if not level:
        raise ScaleError(f"{config.path}: no anchor lies at the reference corner's supply, {reference.vdd:g} V, so "
                         f"there is no nominal library to derate")
    return min(level, key=lambda anchor: (abs(anchor.temp - reference.temp), anchor.temp))


def baseline_points(config, setting, factors: dict) -> list[Point]:
    """Nominal tables derated by the k-factors against direct at every held-out corner of a flow."""
    anchor = nominal_anchor(config)
    record = read_record(config, anchor)["cells"]

    def derated(cell, corner):
        if cell not in record:
            raise ScaleError(f"{cell} has no record at the nominal anchor {anchor.name}")
        return k_factor_tables(CellTables.from_record(cell, record[cell]), factors, (anchor.vdd, anchor.temp),
                               corner.vdd, corner.temp)

    return compare_held_out(config, setting, derated)


def k_factor_attributes(factors: dict) -> dict:
    """Liberty's names and values, k_volt then k_temp of each table kind."""
    attributes = {}
    for kind in TABLE_KINDS:
        attributes[f"k_volt_{kind}"] = factors[kind].volt
        attributes[f"k_temp_{kind}"] = factors[kind].temp
    return attributes
