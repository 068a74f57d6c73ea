# ---------------------------------------------------------------------------
# capacitance_step.py  Input capacitance at its step and a tenth of it
# ---------------------------------------------------------------------------
# Run as: python reports/capacitance_step.py CONFIG CELL VDD TEMP
import sys
from pathlib import Path

from tavis.characterise.engine import Job, arc_cases, capacitance_pass, capacitance_step, corner_pass
from tavis.characterise.plan import bench_for, prepare
from tavis.config import Corner, load_config
from tavis.logic.arcs import EDGES
from tavis.spice.runner import Runner


def main(config_path, short, vdd, temp):
    setting = prepare(load_config(config_path))
    corner = Corner(f"tt_{temp}_{vdd}", "tt", float(vdd), float(temp))
    cell = setting.reference.cell(setting.kit.cell(short))
    bench, plans = bench_for(setting.kit, setting.netlists, cell, setting.header, corner)
    runner = Runner(Path("build"), 4)
    job = Job(bench, plans)
    corner_pass([job], runner)
    capacitance_pass([job], runner)

    # each capacitance point again at its own step and at a tenth of it
    decks, points = [], {}
    for arc_index, plan in enumerate(plans):
        slew, load = float(plan.slews[0]), float(plan.loads[0])
        for output_edge in EDGES:
            for state_index, case in enumerate(arc_cases(arc_index, plan, output_edge)):
                edge = job.edges[(case, (0, 0))]
                ramp = bench.ramp(slew)
                stop = 3.0 * max(ramp, edge.far)
                for share in (1, 10):
                    name = f"step.{arc_index}{output_edge[0]}{state_index}.{share}"
                    text = bench.capacitance_point(name, plan.arc.related_pin, slew, load, case.input_edge,
                                                   case.state, capacitance_step(ramp, edge.slew) / share, stop)
                    decks.append(bench.deck("input capacitance", name, [text]))
                    points[name] = (plan.arc.related_pin, arc_index, case.input_edge, state_index, share)
    results = runner.run(decks)

    values = {}
    for name, (pin, arc_index, input_edge, state_index, share) in points.items():
        farads = abs(results[name].records[0]["charge"]) / bench.corner.vdd
        values.setdefault((pin, arc_index, input_edge, state_index), {})[share] = farads / bench.load_unit * 1e3
    print(f"| cell | corner | pin | arc | input edge | state | step (fF) | tenth (fF) | difference (%) |")
    print("|---|---|---|---:|---|---:|---:|---:|---:|")
    for (pin, arc_index, input_edge, state_index), by_share in sorted(values.items()):
        print(f"| {short} | {vdd} V, {temp} C | {pin} | {arc_index} | {input_edge} | {state_index} | "
              f"{by_share[1]:.4f} | {by_share[10]:.4f} | {100 * (by_share[1] / by_share[10] - 1):.3f} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
