# ---------------------------------------------------------------------------
# decks.py  Arc and capacitance decks for one cell at one corner
# ---------------------------------------------------------------------------
import functools
from dataclasses import dataclass, field

import numpy as np

from ..config import Corner
from ..spice.deck import Deck, load_template, number, render
from ..spice.netlist import subckt_ports
from .probe import Probe, output_levels

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# ngspice's own default tolerance, written out so that every deck states it
OPTIONS = "reltol=1e-3"

# The input edge is written as 20 segments and then held with a breakpoint
# every tenth of a ramp for two more ramps. ngspice stops at every breakpoint,
# so the edge and an inner stage switching on its time scale are resolved
# whatever the step: with the output slew alone setting the step, buf_8 A at
# 1.00 V, -40 C, 79 ps and 10.8 fF missed its fine-step delay by 1.2 %.
EDGE_SEGMENTS = 20
HOLD_POINTS = 20
HOLD_SPACING = 0.1


# placeholders of an arc point that change from point to point
POINT_FIELDS = ("id", "load", "alters", "step", "stop")


def pwl_values(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{number(time)} {number(volts)}" for time, volts in points)


def input_edge(waveform, time_unit: float, vdd: float, slew: float, edge: str) -> list[tuple[float, float]]:
    """(time, volts) of the driver waveform's edge at a slew, then held for two more ramps."""
    table = waveform.points(slew)
    times = np.array([time for time, _ in table])
    fractions = np.array([fraction for _, fraction in table])
    ramp = times[-1]
    grid = np.union1d(times, np.linspace(times[0], ramp, EDGE_SEGMENTS + 1))
    # table times and even divisions can differ in the last bits
    grid = grid[np.concatenate(([True], np.diff(grid) > 1e-6 * ramp))]
    shape = list(zip(grid, np.interp(grid, times, fractions)))
    shape += [(ramp * (1 + HOLD_SPACING * k), fractions[-1]) for k in range(1, HOLD_POINTS + 1)]

    points = []
    for time, fraction in shape:
        level = fraction if edge == "rise" else 1.0 - fraction
        points.append((float(time) * time_unit, float(level) * vdd))
    return points


# every cell at a corner shares its input edges
@functools.lru_cache(maxsize=4096)
def input_edge_values(waveform, time_unit: float, vdd: float, slew: float, edge: str) -> str:
    return pwl_values(input_edge(waveform, time_unit, vdd, slew, edge))


@dataclass(frozen=True)
class Bench:
    """What every deck of one cell at one corner shares."""
    kit: object
    netlist: object
    models: object
    cell: str
    inputs: tuple
    output: str
    corner: Corner
    waveform: object
    thresholds: object
    time_unit: float
    load_unit: float

    # ramps, threshold times, held levels, side-input alters and point formats, each worked out once
    memo: dict = field(default_factory=dict, init=False, compare=False, repr=False)

    def ports(self) -> str:
        nodes = []
        for port in subckt_ports(self.netlist, self.cell):
            if port not in POWER and port not in self.inputs and port != self.output:
                raise ValueError(f"{self.cell} port {port} is neither supply, input nor {self.output}")
            nodes.append(port.lower())
        return " ".join(nodes)

    # --- Input waveforms -------------------------------------------------------

    def ramp(self, slew: float) -> float:
        key = ("ramp", slew)
        if key not in self.memo:
            self.memo[key] = self.waveform.points(slew)[-1][0] * self.time_unit
        return self.memo[key]

    def edge_points(self, slew: float, edge: str) -> list[tuple[float, float]]:
        return input_edge(self.waveform, self.time_unit, self.corner.vdd, slew, edge)

    def input_threshold_time(self, slew: float, edge: str) -> float:
        key = ("threshold", slew, edge)
        if key not in self.memo:
            self.memo[key] = self.waveform.time(slew, self.thresholds.input_fraction(edge)) * self.time_unit
        return self.memo[key]

    def edge_values(self, slew: float, edge: str) -> str:
        return input_edge_values(self.waveform, self.time_unit, self.corner.vdd, slew, edge)

    def held_values(self, high: bool) -> str:
        key = ("held", high)
        if key not in self.memo:
            level = self.corner.vdd if high else 0.0
            self.memo[key] = pwl_values([(0.0, level), (1.0, level)])
        return self.memo[key]

    def alters(self, pin: str, slew: float, edge: str, state: dict) -> str:
        lines = []
        for name in self.inputs:
            if name == pin:
                values = self.edge_values(slew, edge)
            else:
                values = self.held_values(bool(state[name]))
            lines.append(f"alter @v{name.lower()}[pwl] = [ {values} ]")
        return "\n".join(lines)

    # --- Deck --------------------------------------------------------------

    def deck(self, kind: str, name: str, points: list[str], options: str = OPTIONS) -> Deck:
        sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in self.inputs)
        text = render(load_template("cell.sp"), {
            "kind": kind,
            "name": name,
            "options": options,
            "cell": self.cell,
            "vdd": number(self.corner.vdd),
            "temp": number(self.corner.temp),
            "models": self.models.text,
            "netlist": self.netlist,
            "sources": sources,
            "ports": self.ports(),
            "output": self.output.lower(),
            "points": "\n".join(points),
        }, "cell.sp")
        return Deck(name, text, (*self.models.files, self.netlist), len(points))

    def point_format(self, output_edge: str) -> str:
        """The arc point template with its output-edge values filled in, as a format string for the rest."""
        key = ("point", output_edge)
        if key not in self.memo:
            levels = output_levels(self.thresholds, output_edge)
            vdd = self.corner.vdd
            far = levels.far * vdd
            marks = {name: f"\0{name}\0" for name in POINT_FIELDS}
            text = render(load_template("arc_point.sp"), {
                **marks,
                "output": self.output.lower(),
                "short_test": f"< {number(far)}" if output_edge == "rise" else f"> {number(far)}",
                "level_mid": number(levels.mid * vdd),
                "level_near": number(levels.near * vdd),
                "level_far": number(far),
                "edge": output_edge,
            }, "arc_point.sp")
            text = text.replace("{", "{{").replace("}", "}}")
            for name, mark in marks.items():
                text = text.replace(mark, f"{{{name}}}")
            self.memo[key] = text
        return self.memo[key]

    def arc_point(self, probe: Probe, pin: str) -> str:
        key = ("alters", pin, probe.slew, probe.input_edge, probe.state)
        if key not in self.memo:
            self.memo[key] = self.alters(pin, probe.slew, probe.input_edge, dict(probe.state))
        return self.point_format(probe.output_edge).format(
            id=probe.id, load=number(probe.load * self.load_unit), alters=self.memo[key], step=number(probe.step),
            stop=number(probe.stop))

    def capacitance_point(self, id: str, pin: str, slew: float, load: float, edge: str, state: dict,
                          step: float, stop: float) -> str:
        return render(load_template("capacitance_point.sp"), {
            "id": id,
            "load": number(load * self.load_unit),
            "alters": self.alters(pin, slew, edge, state),
            "output": self.output.lower(),
            "source": f"v{pin.lower()}",
            "step": number(step),
            "stop": number(stop),
        }, "capacitance_point.sp")
