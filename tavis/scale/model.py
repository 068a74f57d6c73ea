# ---------------------------------------------------------------------------
# model.py  Interpolation through the anchors in supply and temperature
# ---------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import Akima1DInterpolator, PchipInterpolator

from ..errors import TavisError

KELVIN = 273.15

# Forms of the step along 1/T; a flow names its own, chosen by the anchor study
STEPS = ("polynomial", "pchip", "akima", "makima")
TEMPERATURE_STEP = "polynomial"


class ScaleError(TavisError, ValueError):
    pass


def lagrange_weights(nodes: np.ndarray, at: float) -> np.ndarray:
    """Weights of the polynomial through every node, evaluated at one place."""
    weights = np.ones(nodes.size)
    for j in range(nodes.size):
        for m in range(nodes.size):
            if m != j:
                weights[j] *= (at - nodes[m]) / (nodes[j] - nodes[m])
    return weights


def along_temperature(temps: np.ndarray, values: np.ndarray, temp: float, step: str) -> np.ndarray:
    """Value at temp from values[temperature, ...] at every anchor temperature, along 1/T.

    polynomial: through every anchor temperature (a cubic for four).
    pchip, akima, makima: a local cubic through the neighbours of each
    interval, which does not swing in a wide gap; beyond the first or last
    anchor temperature, the straight line in 1/T through the two end
    anchors. Every form passes through every anchor exactly.
    """
    if step not in STEPS:
        raise ScaleError(f"temperature step {step!r} is none of {', '.join(STEPS)}")
    inverse, at = 1.0 / (temps + KELVIN), 1.0 / (temp + KELVIN)
    if step == "polynomial":
        return np.tensordot(lagrange_weights(inverse, at), values, axes=(0, 0))
    if temp in temps:
        return values[int(np.flatnonzero(temps == temp)[0])]
    if temps.size == 1:
        return values[0]

    # beyond the ends, by temperature: 1/T of a request just inside can round onto an end anchor's
    if temps.size == 2 or not temps[0] < temp < temps[-1]:
        low, high = (-2, -1) if temp > temps[-1] else (0, 1)
        slope = (values[high] - values[low]) / (inverse[high] - inverse[low])
        return values[low] + slope * (at - inverse[low])

    # 1/T rises as T falls
    x, y = inverse[::-1], values[::-1]
    if step == "pchip":
        return PchipInterpolator(x, y, axis=0, extrapolate=False)(at)
    return Akima1DInterpolator(x, y, axis=0, method=step)(at)


def interpolate(vdds, temps, values: np.ndarray, vdd: float, temp: float,
                step: str = TEMPERATURE_STEP) -> np.ndarray:
    """Value at (vdd, temp) from values[supply, temperature, ...] at every anchor.

    A monotone cubic in supply at each anchor temperature, then the step
    along 1/T through all of them. Both pass through every anchor exactly.
    """
    vdds = np.asarray(vdds, dtype=float)
    temps = np.asarray(temps, dtype=float)
    if values.shape[:2] != (vdds.size, temps.size):
        raise ScaleError(f"values of shape {values.shape} for {vdds.size} supplies and {temps.size} temperatures")
    if vdds.size < 2 or np.any(np.diff(vdds) <= 0) or np.any(np.diff(temps) <= 0):
        raise ScaleError("anchor supplies must rise through two or more, and temperatures must rise")

    # supply
    if vdd in vdds:
        at_supply = values[int(np.flatnonzero(vdds == vdd)[0])]
    else:
        at_supply = PchipInterpolator(vdds, values, axis=0, extrapolate=False)(vdd)

    return along_temperature(temps, at_supply, temp, step)


def scale_logarithm(vdds, temps, values: np.ndarray, vdd: float, temp: float, what: str,
                    step: str = TEMPERATURE_STEP) -> np.ndarray:
    """Interpolate the logarithm of a positive quantity, refusing any value at or below zero."""
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        index = np.argwhere(~(values > 0) | ~np.isfinite(values))[0]
        raise ScaleError(f"{what}: {values[tuple(index)]:g} at {vdds[index[0]]:g} V, {temps[index[1]]:g} C is "
                         f"not positive, so its logarithm cannot be interpolated")
    return np.exp(interpolate(vdds, temps, np.log(values), vdd, temp, step))


def checked_slews(slews, values, what: str) -> tuple[np.ndarray, np.ndarray]:
    """Input slews and output slews[input slew, load], refused unless every output slew is positive."""
    slews, values = np.asarray(slews, dtype=float), np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[0] != slews.size or slews.size < 2:
        raise ScaleError(f"{what}: {values.shape} values on {slews.size} input slews")
    bad = ~(values > 0) | ~np.isfinite(values)
    if bad.any():
        raise ScaleError(f"{what}: {values[bad][0]:g} is not a positive slew")
    return slews, values


class SlewTable:
    """Output slews of one anchor, values[input slew, load], with its monotone cubic in ln-ln."""

    def __init__(self, slews, values, what: str, coefficients: np.ndarray | None = None):
        self.slews, self.values = checked_slews(slews, values, what)
        self.log_slews = np.log(self.slews)
        self.log_values = np.log(self.values)
        if coefficients is None:
            coefficients = PchipInterpolator(self.log_slews, self.log_values, axis=0).c
        self.coefficients = coefficients

    def log_at(self, at: np.ndarray) -> np.ndarray:
        """ln output slew at ln input slews at[n, load], each inside the table."""
        interval = np.clip(np.searchsorted(self.log_slews, at, side="right") - 1, 0, self.slews.size - 2)
        dx = at - self.log_slews[interval]
        loads = np.arange(at.shape[1])[None, :]
        c = self.coefficients[:, interval, loads]
        return ((c[0] * dx + c[1]) * dx + c[2]) * dx + c[3]


def slew_tables(tables: dict, what: str) -> dict:
    """SlewTable of each key from (input slews, values); tables on equal input slews share one cubic."""
    found, groups = {}, {}
    for key, (slews, values) in tables.items():
        groups.setdefault(tuple(float(slew) for slew in slews), []).append(key)
    for slews, keys in groups.items():
        named = {key: f"{what} at {key[0]:g} V, {key[1]:g} C" for key in keys}
        shaped = [checked_slews(slews, tables[key][1], named[key])[1] for key in keys]
        whole = PchipInterpolator(np.log(slews), np.log(np.concatenate(shaped, axis=1)), axis=0).c
        start = 0
        for key, values in zip(keys, shaped):
            own = whole[:, :, start:start + values.shape[1]]
            start += values.shape[1]
            found[key] = SlewTable(slews, values, named[key], own)
    return found


def log_ratio(line: list, k: int, ratio: np.ndarray, way: int = 0) -> np.ndarray:
    """ln(output slew / own slew) of the k-th anchor of a line along supply, at input slews ratio x own slew.

    Inside its input slews the anchor's own table is read, by a monotone
    cubic in ln-ln. Past either end the curve continues as that of the
    neighbour whose own slew reaches further that way (the next supply down
    below the first row, the next supply up beyond the last), and as the
    end interval's ln-ln line at the first and last supplies. A neighbour
    continues only the way it was entered (way -1 down, +1 up).
    """
    table = line[k]
    own = table.values[0]
    at = np.log(ratio * own)
    low, high = table.log_slews[0], table.log_slews[-1]
    found = table.log_at(np.clip(at, low, high))
    for beyond, end, step in ((at < low, 0, -1), (at > high, -1, 1)):
        if not beyond.any():
            continue
        if 0 <= k + step < len(line) and way in (0, step):
            # the neighbour's shape, joined at this anchor's end
            edge = table.slews[end] / own
            shape = log_ratio(line, k + step, np.vstack([ratio, edge]), step)
            joined = table.log_values[end] + shape[:-1] - shape[-1]
        else:
            inner = 1 if end == 0 else -2
            slope = (table.log_values[end] - table.log_values[inner]) / (table.log_slews[end] - table.log_slews[inner])
            joined = table.log_values[end] + slope * (at - table.log_slews[end])
        found = np.where(beyond, joined, found)
    return found - np.log(own)


def scale_slews(vdds, temps, tables: list, vdd: float, temp: float, slews, what: str,
                step: str = TEMPERATURE_STEP) -> np.ndarray:
    """Output slews[input slew, load] at (vdd, temp) for the input slews asked, from tables[supply][temperature].

    The own slew (the first row, a fast input) is interpolated as any
    positive quantity. Each anchor is then read at the same input slew
    measured in own slews, so that the bend where the output turns from its
    own drive to following the input stays in place across the anchors.
    """
    firsts = {float(table.slews[0]) for line in tables for table in line}
    if len(firsts) != 1:
        raise ScaleError(f"{what}: the anchors start at input slews {', '.join(f'{s:g}' for s in sorted(firsts))}")
    own = np.array([[line[b].values[0] for b in range(len(temps))] for line in tables])
    here = scale_logarithm(vdds, temps, own, vdd, temp, f"{what} own slew", step)
    ratio = np.asarray(slews, dtype=float)[:, None] / here[None, :]
    lines = [[tables[a][b] for a in range(len(vdds))] for b in range(len(temps))]
    ratios = np.array([[log_ratio(lines[b], a, ratio) for b in range(len(temps))] for a in range(len(vdds))])
    return here * np.exp(interpolate(vdds, temps, ratios, vdd, temp, step))
