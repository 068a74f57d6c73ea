# ---------------------------------------------------------------------------
# side_states.py  The side state of every point of one table, by corner
# ---------------------------------------------------------------------------
# Run as: python reports/side_states.py RECORD_FOLDER CELL PIN KIND CORNER [CORNER ...]
# prints one markdown table a corner: the value of each point and the side state that gave it.
import json
import sys
from pathlib import Path

from tavis.characterise.states import arc_states

EDGE_OF = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}


def label(state: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in state.items() if pin != "input_edge")


def main(folder, short, pin, kind, corners):
    cell = f"sky130_fd_sc_hd__{short}"
    for corner in corners:
        path = Path(folder) / f"{corner}.json"
        arc = next(arc for arc in json.loads(path.read_text())["cells"][cell]["arcs"] if arc["related_pin"] == pin)
        found = arc_states(arc, f"{path} {short} {pin}")[EDGE_OF[kind]]
        loads = arc["index_2"]
        print(f"\n{corner}, {short} {pin} {kind}, swept: {', '.join(label(state) for state in found.states)}\n")
        print("| slew (ns) | " + " | ".join(f"{1000 * load:.3g} fF" for load in loads) + " |")
        print("|---:|" + "---|" * len(loads))
        for i, slew in enumerate(arc["index_1"]):
            cells = [f"{1000 * arc['tables'][kind][i][j]:.1f} ({label(found.state(kind, i, j))})"
                     for j in range(len(loads))]
            print(f"| {slew:g} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5:])
