# ---------------------------------------------------------------------------
# digests.py  Digests of every deck text of one cell at one corner
# ---------------------------------------------------------------------------
import hashlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
CELL, VDD, TEMP = "mux2i_1", 1.0, 25.0


def rendered() -> dict[str, str]:
    """Arc and capacitance point text at every table point, case and state, and one whole deck, by group."""
    from tavis.characterise.engine import arc_cases, case_probe
    from tavis.characterise.plan import bench_for
    from tavis.config import Corner
    from tavis.kit import open_kit
    from tavis.liberty.header import read_header
    from tavis.liberty.views import load_library
    from tavis.logic.arcs import EDGES
    from tavis.spice.netlist import Netlists

    kit = open_kit("sky130A", "sky130_fd_sc_hd")
    reference = load_library(kit.liberty("tt_025C_1v80"))
    corner = Corner("case", "tt", VDD, TEMP)
    bench, plans = bench_for(kit, Netlists("extracted", kit.netlist, EXTRACTED), reference.cell(kit.cell(CELL)),
                             read_header(reference), corner, "reduced")
    groups = {}
    for arc_index, plan in enumerate(plans):
        pin = plan.arc.related_pin
        for output_edge in EDGES:
            for state_index, case in enumerate(arc_cases(arc_index, plan, output_edge)):
                texts = []
                for i, slew in enumerate(plan.slews):
                    for j, load in enumerate(plan.loads):
                        step, stop = 1.25e-12 * (i + 1), 3.5e-10 * (j + 1)
                        probe = case_probe(case, state_index, (i, j), float(slew), float(load), step, stop)
                        texts.append(bench.arc_point(probe, pin))
                    texts.append(bench.capacitance_point(f"c{i}", pin, float(slew), float(plan.loads[0]),
                                                         case.input_edge, case.state, 1e-12, 2e-9))
                name = f"{pin}.{output_edge}.{state_index}"
                groups[name] = "".join(texts)
                groups[f"{name}.deck"] = bench.deck("transition arc", name, texts[:3]).text
    return groups


def digests() -> dict[str, str]:
    """SHA-256 of each group's text, with the checkout's own path written as ROOT."""
    return {name: hashlib.sha256(text.replace(str(ROOT), "ROOT").encode()).hexdigest()
            for name, text in rendered().items()}


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    for name, digest in digests().items():
        print(name, digest)
