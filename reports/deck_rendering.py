# ---------------------------------------------------------------------------
# deck_rendering.py  Time to render every arc point of a flow
# ---------------------------------------------------------------------------
# Run as: python reports/deck_rendering.py CONFIG
# Every table point of every arc, edge and side state at every characterised
# corner is rendered once, as the engine renders a point, with a fixed step
# and window. A build sweeps fewer states than this, so it is an upper bound.
import hashlib
import sys
import time

from tavis.characterise.engine import arc_cases, case_probe
from tavis.characterise.plan import prepare
from tavis.characterise.refine import plan_jobs, read_refinement
from tavis.config import load_config
from tavis.logic.arcs import EDGES


def main(path):
    config = load_config(path)
    setting = prepare(config)
    refinement = read_refinement(config.refinement) if config.refinement else {}
    jobs = plan_jobs(setting, config.characterised(), refinement, config.refinement)

    started = time.monotonic()
    digest = hashlib.sha256()
    count = 0
    for job in jobs:
        for arc_index, plan in enumerate(job.arcs):
            pin = plan.arc.related_pin
            for output_edge in EDGES:
                for state_index, case in enumerate(arc_cases(arc_index, plan, output_edge)):
                    for i, slew in enumerate(plan.slews):
                        for j, load in enumerate(plan.loads):
                            probe = case_probe(case, state_index, (i, j), float(slew), float(load), 1e-12, 1e-9)
                            digest.update(job.bench.arc_point(probe, pin).encode())
                            count += 1
    seconds = time.monotonic() - started
    print(f"{len(jobs)} jobs, {count} points rendered in {seconds:.1f} s, digest {digest.hexdigest()[:16]}")


if __name__ == "__main__":
    main(sys.argv[1])
