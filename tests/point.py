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
    assert header.time_unit == "1ns" and header.capacitive_load_unit == (1.0, "pf")
    assert header.slew_derate_from_library == 1.0
    vdd, temp = bench.corner.vdd, bench.corner.temp
    waveform = header.normalized_driver_waveform
    row = int(np.flatnonzero(np.isclose(waveform.index_1, slew))[0])

    # 100 ps at the low level first, then the shipped shape
    times = [0.0] + [0.1 + t for t in waveform.values[row]]
    levels = [0.0] + [vdd * v for v in waveform.index_2]
    pwl = " ".join(f"{t:.6g}n {v:.6g}" for t, v in zip(times, levels))
    held = "\n".join(f"v{pin.lower()} {pin.lower()} 0 {vdd * level}" for pin, level in sides.items())
    text = render(DECK.read_text(), {
        "cell": bench.cell, "edge": "rise", "models": bench.kit.models, "netlist": bench.netlist, "temp": temp,
        "vdd": vdd, "sides": held, "node": node, "pwl": pwl, "ports": bench.ports(), "output": bench.output.lower(),
        "load": f"{load}p", "stop": "6n", "input_level": vdd * header.input_threshold_pct_rise / 100,
        "output_level": vdd * header.output_threshold_pct_fall / 100,
        "lower_level": vdd * header.slew_lower_threshold_pct_fall / 100,
        "upper_level": vdd * header.slew_upper_threshold_pct_fall / 100}, str(DECK))

    result = Runner(folder / "points", 1).run([Deck(name, text, (bench.kit.models, bench.netlist))])
    record = result[name].records[0]
    return {"cell_fall": (record["middle"] - record["input"]) / 1e-9,
            "fall_transition": (record["lower"] - record["upper"]) / 1e-9}
