# ---------------------------------------------------------------------------
# state_union.py  Side states the anchors share, arc by arc
# ---------------------------------------------------------------------------
# Run as: python reports/state_union.py CONFIG
# prints one markdown table: for every anchor cell, arc and output edge, the states swept at every anchor
# and how many table points of all anchors each state gives for the delay and for the slew.
import json
import sys
from pathlib import Path

from tavis.characterise.states import arc_states
from tavis.config import load_config
from tavis.logic.arcs import EDGES
from tavis.scale.corner import state_label


def main(path):
    config = load_config(path)
    records = {anchor.name: json.loads((Path(config.output) / "char" / f"{anchor.name}.json").read_text())
               for anchor in config.anchors}
    print("| cell | pin | sense | output edge | states at every anchor | delay points | slew points |")
    print("|---|---|---|---|---|---|---|")
    first = next(iter(records.values()))
    for cell, entry in first["cells"].items():
        for index, arc in enumerate(entry["arcs"]):
            for edge in EDGES:
                delays, slews, states = {}, {}, None
                for name, record in records.items():
                    found = arc_states(record["cells"][cell]["arcs"][index], f"{name} {cell}")[edge]
                    if states is not None and found.states != states:
                        sys.exit(f"{cell} {arc['related_pin']} {edge}: {name} swept other states")
                    states = found.states
                    for number in range(len(states)):
                        delays[number] = delays.get(number, 0) + int((found.delay == number).sum())
                        slews[number] = slews.get(number, 0) + int((found.slew == number).sum())
                short = cell.split("__")[-1]
                listed = ", ".join(state_label(state) for state in states)
                print(f"| {short} | {arc['related_pin']} | {arc['timing_sense']} | {edge} | {listed} | "
                      f"{' / '.join(str(delays[n]) for n in range(len(states)))} | "
                      f"{' / '.join(str(slews[n]) for n in range(len(states)))} |")


if __name__ == "__main__":
    main(sys.argv[1])
