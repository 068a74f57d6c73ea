# ---------------------------------------------------------------------------
# probe.py  One transient per output edge, with step and window
# ---------------------------------------------------------------------------
from dataclasses import dataclass, replace

import numpy as np
from ..errors import TavisError

# Step is a twentieth of the expected output slew. A result is kept when its
# step is within a tenth of the slew it measured. The input edge is resolved
# by the breakpoints of its own source (see decks.py), whatever the step.
STEPS_PER_SLEW = 20
ACCEPT_STEPS_PER_SLEW = 10
STEPS_PER_WINDOW = 400
MAX_ATTEMPTS = 8

# A window that ends before the far crossing grows by the inverse of the share
# of the swing the output covered in it, which is the whole edge at the rate
# seen so far, within these bounds. An output that has barely moved gives no
# rate, so it grows by the largest factor.
WINDOW_GROWTH = 4
MAX_WINDOW_GROWTH = 16

# The output must start within a tenth of the swing of its first rail.
START_TOLERANCE = 0.1


class ProbeError(TavisError, RuntimeError):
    pass


@dataclass(frozen=True)
class Levels:
    """Output levels of one edge as fractions of the supply."""
    mid: float
    near: float
    far: float


@dataclass(frozen=True)
class Probe:
    id: str
    arc: int
    input_edge: str
    output_edge: str
    state: tuple
    slew: float
    load: float
    step: float
    stop: float
    attempt: int = 1


@dataclass(frozen=True)
class Edge:
    """Output crossing times (s) from the start of the input edge."""
    mid: float
    near: float
    far: float

    @property
    def slew(self) -> float:
        return self.far - self.near


def output_levels(thresholds, output_edge: str) -> Levels:
    if output_edge == "rise":
        return Levels(thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise)
    if output_edge == "fall":
        return Levels(thresholds.output_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall)
    raise ValueError(f"edge {output_edge!r} is neither rise nor fall")


def first_window(ramp: float) -> tuple[float, float]:
    stop = ramp + 0.5e-9
    return stop / STEPS_PER_WINDOW, stop


def planned_window(ramp: float, far: float, slew: float) -> tuple[float, float]:
    step = slew / STEPS_PER_SLEW
    stop = max(1.3 * far + 3.0 * slew, 1.05 * ramp)
    return step, stop


def window_growth(moved: float) -> float:
    if moved * MAX_WINDOW_GROWTH <= 1:
        return MAX_WINDOW_GROWTH
    return max(WINDOW_GROWTH, 1 / moved)


def check_start(probe: Probe, v0: float, vdd: float) -> None:
    start = 0.0 if probe.output_edge == "rise" else vdd
    if abs(v0 - start) > START_TOLERANCE * vdd:
        raise ProbeError(f"point {probe.id}: output starts at {v0:.4g} V, not at {start:g} V, "
                         f"so state {dict(probe.state)} does not set up a {probe.output_edge} edge")


def settle(probe: Probe, record: dict, vdd: float, ramp: float) -> Edge | Probe:
    """The measured edge, or the probe to run next for this point."""
    check_start(probe, record["v0"], vdd)
    if record["status"] == "short":
        growth = window_growth(abs(record["vend"] - record["v0"]) / vdd)
        retry = replace(probe, step=probe.step * growth, stop=probe.stop * growth, attempt=probe.attempt + 1)
    elif record["status"] == "done":
        edge = Edge(record["tmid"], record["tnear"], record["tfar"])
        if not (edge.slew > 0 and edge.mid > 0):
            raise ProbeError(f"point {probe.id}: crossings out of order {edge}")
        if probe.step <= edge.slew / ACCEPT_STEPS_PER_SLEW:
            return edge
        # planned afresh from the edge just seen; a window kept from a slower
        # source or a grown retry would run the fine step over its whole length
        step, stop = planned_window(ramp, edge.far, edge.slew)
        retry = replace(probe, step=step, stop=stop, attempt=probe.attempt + 1)
    else:
        raise ProbeError(f"point {probe.id}: unknown status {record['status']!r}")
    if retry.attempt > MAX_ATTEMPTS:
        raise ProbeError(f"point {probe.id}: no clean edge after {MAX_ATTEMPTS} attempts "
                         f"(last window {probe.stop:.3g} s, step {probe.step:.3g} s)")
    return retry


def corner_estimates(slews, loads, corners: dict, at_slews=None, at_loads=None) -> tuple[np.ndarray, np.ndarray]:
    """Far-crossing times and slews over a grid of (slew, load), the table's own unless given, from its corners.

    Each is linear in load along both slew edges of the table, then
    geometric between them in input slew. An output edge grows about linearly
    with its load, so logarithms across load would put the middle of a 0.5 to
    92 fF axis up to seven times too slow. Rows follow the slews and columns
    the loads.
    """
    s0, s1 = slews[0], slews[-1]
    l0, l1 = loads[0], loads[-1]
    at_slews = np.asarray(slews if at_slews is None else at_slews, dtype=float)
    at_loads = np.asarray(loads if at_loads is None else at_loads, dtype=float)
    u = np.zeros(at_slews.size) if s1 == s0 else (np.log(at_slews) - np.log(s0)) / (np.log(s1) - np.log(s0))
    v = np.zeros(at_loads.size) if l1 == l0 else (at_loads - l0) / (l1 - l0)
    u = u[:, np.newaxis]

    def estimate(at_s0_l0, at_s0_l1, at_s1_l0, at_s1_l1) -> np.ndarray:
        low = (1 - v) * at_s0_l0 + v * at_s0_l1
        high = (1 - v) * at_s1_l0 + v * at_s1_l1
        return np.exp((1 - u) * np.log(low) + u * np.log(high))

    a, b, c, d = corners[(s0, l0)], corners[(s0, l1)], corners[(s1, l0)], corners[(s1, l1)]
    return estimate(a.far, b.far, c.far, d.far), estimate(a.slew, b.slew, c.slew, d.slew)


def corner_estimate(slews, loads, corners: dict, slew: float, load: float) -> tuple[float, float]:
    """Far-crossing time and slew at one (slew, load), as corner_estimates gives them."""
    fars, edge_slews = corner_estimates(slews, loads, corners, [slew], [load])
    return float(fars[0, 0]), float(edge_slews[0, 0])
