# ---------------------------------------------------------------------------
# point.py  One table point from a deck of its own
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from tavis.spice.deck import Deck, render
from tavis.spice.runner import Runner

DECK = Path(__file__).parent / "cases" / "scale" / "direct_point.sp"


def falling_output(folder: Path, header, bench, node: str, slew: float, load: float, sides: dict,
                   name: str = "point") -> dict:
    """Input node rising by the shipped driver waveform, other inputs held at sides, output falling.

    The deck is written from the template, not by the characteriser's deck
    code, and the delay and slew are taken by ngspice's own measures at the
    header's thresholds: cell_fall and fall_transition, in ns.
    """
    return one_point(folder, header, bench, node, slew, load, sides, name, "fall")


def rising_output(folder: Path, header, bench, node: str, slew: float, load: float, sides: dict,
                  name: str = "point") -> dict:
    """Input node falling by the shipped driver waveform, other inputs held at sides, output rising:
    cell_rise and rise_transition, in ns."""
    return one_point(folder, header, bench, node, slew, load, sides, name, "rise")


def one_point(folder: Path, header, bench, node: str, slew: float, load: float, sides: dict, name: str,
              output_edge: str) -> dict:
    assert header.time_unit == "1ns" and header.capacitive_load_unit == (1.0, "pf")
    assert header.slew_derate_from_library == 1.0
    vdd, temp = bench.corner.vdd, bench.corner.temp
    waveform = header.normalized_driver_waveform
    row = int(np.flatnonzero(np.isclose(waveform.index_1, slew))[0])

    # 100 ps at the first level, then the shipped shape; a rising output takes a falling input
    fall = output_edge == "rise"
    shape = [1.0 - v for v in waveform.index_2] if fall else list(waveform.index_2)
    times = [0.0] + [0.1 + t for t in waveform.values[row]]
    levels = [vdd * shape[0]] + [vdd * v for v in shape]
    pwl = " ".join(f"{t:.6g}n {v:.6g}" for t, v in zip(times, levels))
    held = "\n".join(f"v{pin.lower()} {pin.lower()} 0 {vdd * level}" for pin, level in sides.items())
    input_pct = header.input_threshold_pct_fall if fall else header.input_threshold_pct_rise
    output_pct = header.output_threshold_pct_rise if fall else header.output_threshold_pct_fall
    lower_pct = header.slew_lower_threshold_pct_rise if fall else header.slew_lower_threshold_pct_fall
    upper_pct = header.slew_upper_threshold_pct_rise if fall else header.slew_upper_threshold_pct_fall
    text = render(DECK.read_text(), {
        "cell": bench.cell, "edge": "fall" if fall else "rise", "models": bench.kit.models,
        "netlist": bench.netlist, "temp": temp, "vdd": vdd, "sides": held, "node": node, "pwl": pwl,
        "ports": bench.ports(), "output": bench.output.lower(), "load": f"{load}p", "stop": "6n",
        "input_level": vdd * input_pct / 100, "output_level": vdd * output_pct / 100,
        "lower_level": vdd * lower_pct / 100, "upper_level": vdd * upper_pct / 100}, str(DECK))

    result = Runner(folder / "points", 1).run([Deck(name, text, (bench.kit.models, bench.netlist))])
    record = result[name].records[0]
    delay = (record["middle"] - record["input"]) / 1e-9
    if fall:
        return {"cell_rise": delay, "rise_transition": (record["upper"] - record["lower"]) / 1e-9}
    return {"cell_fall": delay, "fall_transition": (record["lower"] - record["upper"]) / 1e-9}
