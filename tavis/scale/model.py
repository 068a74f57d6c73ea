# ---------------------------------------------------------------------------
# model.py  Interpolation through the anchors in supply and temperature
# ---------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import PchipInterpolator

from ..errors import TavisError

KELVIN = 273.15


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


def interpolate(vdds, temps, values: np.ndarray, vdd: float, temp: float) -> np.ndarray:
    """Value at (vdd, temp) from values[supply, temperature, ...] at every anchor.

    A monotone cubic in supply at each anchor temperature, then the
    polynomial in 1/T through all of them (a cubic for four). Both pass
    through every anchor exactly.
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

    # temperature
    weights = lagrange_weights(1.0 / (temps + KELVIN), 1.0 / (temp + KELVIN))
    return np.tensordot(weights, at_supply, axes=(0, 0))


def scale_logarithm(vdds, temps, values: np.ndarray, vdd: float, temp: float, what: str) -> np.ndarray:
    """Interpolate the logarithm of a positive quantity, refusing any value at or below zero."""
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        index = np.argwhere(~(values > 0) | ~np.isfinite(values))[0]
        raise ScaleError(f"{what}: {values[tuple(index)]:g} at {vdds[index[0]]:g} V, {temps[index[1]]:g} C is "
                         f"not positive, so its logarithm cannot be interpolated")
    return np.exp(interpolate(vdds, temps, np.log(values), vdd, temp))
