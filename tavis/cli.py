# ---------------------------------------------------------------------------
# cli.py  The tavis command
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from .errors import TavisError
from .spice.runner import Interrupted, stop_on_signals


def workers_default() -> int:
    return len(os.sched_getaffinity(0))


def positive(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not at least 1")
    return value


def command_build(arguments) -> int:
    from .config import load_config
    from .flow import Progress, build

    config = load_config(arguments.config)
    progress = None if arguments.quiet else Progress(sys.stderr)
    result = build(config, arguments.workers, progress=progress, models=arguments.models)
    for corner, path in result["libraries"].items():
        print(f"{corner}: {path}")
    print(f"characterisation: {result['seconds']:.1f} s on {arguments.workers} workers")
    return 0


def command_scale(arguments) -> int:
    from .scale.library import write_scaled

    scaling = write_scaled(arguments.config, arguments.vdd, arguments.temp, arguments.name, arguments.out)
    for name, flag in scaling.flags.items():
        print(f"tavis scale: warning: {name} is model extrapolation: {flag}", file=sys.stderr)
    for name, path in scaling.written.items():
        print(f"{name}: {path}")
    print(f"scaling: {scaling.cells} anchor cells in {scaling.seconds:.1f} s, reference corner read included")
    if scaling.over(arguments.budget):
        print(f"tavis scale: {scaling.seconds:.1f} s is over the budget of {arguments.budget:g} s", file=sys.stderr)
        return 1
    return 0


def command_heldout(arguments) -> int:
    from .config import load_config
    from .scale.gate import held_out_gate
    from .scale.heldout import PLACES

    gate = held_out_gate(load_config(arguments.config))
    print("\n".join(gate.report()))
    for point in gate.misses[:arguments.show]:
        place = f" between index points, {PLACES[point.point]}," if point.between else ""
        print(f"tavis heldout: miss at {point.corner} {point.cell} {point.related_pin} {point.table} "
              f"({point.slew:g}, {point.load:g}){place} {'written' if point.between else 'scaled'} "
              f"{point.scaled:.6g}, direct {point.direct:.6g}, allowed {point.allowed:.3g}", file=sys.stderr)
    if gate.misses:
        print(f"tavis heldout: {len(gate.misses)} of {len(gate.points)} points beyond 5 % or 2 ps", file=sys.stderr)
    if gate.passing:
        print(f"tavis heldout: left out but within the bound, so to be written again: {', '.join(gate.passing)}",
              file=sys.stderr)
    return 1 if gate.failed else 0


def command_study(arguments) -> int:
    from .config import load_config
    from .scale.study import anchor_study, breakdown, by_axis, trial_table, verdict

    found = anchor_study(load_config(arguments.config), load_config(arguments.dense), arguments.vdd, arguments.temp,
                         arguments.step)
    line, frozen = verdict(found)
    print("\n".join(trial_table(found)))
    print()
    print("\n".join(breakdown(found[0].points)))
    print()
    print("\n".join(by_axis(found[0])))
    print(f"\n{line}")
    return 0 if frozen else 1


def command_pending(arguments) -> int:
    from .pending import check_pending

    rows = check_pending(arguments.file)
    print(f"{len(rows)} open rows in {arguments.file}:")
    for row in rows:
        print(f"  {row.key:48s} {row.reason}")
    return 0


def command_budget(arguments) -> int:
    from .budget import check_memory, passes, read_costs, summary
    from .config import load_config

    costs = read_costs(load_config(arguments.config).records())
    print("\n".join(summary(costs)))
    print()
    print("\n".join(passes(costs)))
    largest = check_memory(costs)
    print(f"largest worker: {largest.peak_kb / 1024:.0f} MB ({largest.name})")
    return 0


def command_accuracy(arguments) -> int:
    from .characterise.accuracy import TABLE, corner_rows, table_row
    from .config import load_config

    corners = corner_rows(load_config(arguments.config), arguments.workers)
    print("\n".join(TABLE))
    failed = False
    for corner, rows, failure in corners:
        for row in rows:
            print(table_row(corner, row))
        if failure is not None:
            print(f"tavis accuracy: {failure}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def command_include_check(arguments) -> int:
    from .characterise.equality import TABLE, include_rows, table_row
    from .config import load_config

    rows = include_rows(load_config(arguments.config), arguments.only, arguments.workers)
    print("\n".join(TABLE))
    failed = False
    for corner, short, verdict, reused, failure in rows:
        print(table_row(corner, short, verdict, reused), flush=True)
        if failure is not None:
            print(f"tavis include-check: {failure}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def command_map(arguments) -> int:
    from .config import load_config
    from .synth import map_corners, used_cells

    failed = False
    for mapped in map_corners(load_config(arguments.config), arguments.design, arguments.top):
        if not mapped.written:
            print(f"{mapped.corner}: not written, so not mapped")
        elif mapped.failure is not None:
            print(f"tavis map: {mapped.failure}", file=sys.stderr)
            failed = True
        else:
            print(f"{mapped.corner}: {used_cells(arguments.top, mapped.counts)}")
    return 1 if failed else 0


def command_roundtrip(arguments) -> int:
    from .roundtrip import TABLE, complaints, round_trip_jobs, round_trips, table_row

    jobs = round_trip_jobs(arguments.file, arguments.output, arguments.corners, arguments.all, arguments.kit,
                           arguments.library)
    print("\n".join(TABLE), flush=True)
    failed = False
    for source, result, failure in round_trips(jobs, arguments.workers):
        if failure is not None:
            print(f"tavis roundtrip: {failure}", file=sys.stderr)
            failed = True
            continue
        print(table_row(source, result), flush=True)
        for line in complaints(source, result, arguments.show):
            print(f"tavis roundtrip: {line}", file=sys.stderr)
        failed |= result.failed
    return 1 if failed else 0


def command_subset(arguments) -> int:
    from .kit import open_kit
    from .roundtrip import write_subset
    from .synth import map_design, used_cells

    kit = open_kit(arguments.kit, arguments.library)
    output, read = write_subset(kit, arguments.corner, arguments.cells, arguments.output)
    print(f"{output}: OpenSTA read {len(read)} cells with no warning")
    counts = map_design(output, arguments.design, arguments.top, output.with_suffix(".stat"))
    print(f"{output}: {used_cells(arguments.top, counts, kit.short)}")
    return 0


def command_kit_median(arguments) -> int:
    from .reference import comparison_table, named_entries

    print("\n".join(comparison_table(named_entries(arguments.sets))))
    return 0


def command_difference(arguments) -> int:
    from .difference import change_table, compare_libraries

    print("\n".join(change_table(compare_libraries(arguments.old, arguments.new))))
    return 0


def command_refine(arguments) -> int:
    from .characterise.refine import TABLE, Refining, table_row
    from .config import load_config
    from .flow import Progress

    refining = Refining(load_config(arguments.config), arguments.workers, Progress(sys.stderr), arguments.share)
    for corner in refining.skipped:
        print(f"tavis refine: {corner.name} is outside the temperatures of the kit's device models, so it is not "
              f"run", file=sys.stderr)
    print("\n".join(TABLE))
    for number, misses in refining.rounds():
        for job, miss in misses:
            print(table_row(number, job, miss), flush=True)
    groups = refining.write(arguments.output)
    print(f"{groups} timing groups refined, no point between index points missing; written to {arguments.output}")
    return 0


def command_anchors(arguments) -> int:
    from .anchors import anchor_tables
    from .config import load_config

    middles, sweeps = anchor_tables(load_config(arguments.config))
    print("\n".join(middles))
    print()
    print("\n".join(sweeps))
    return 0


def command_kit_figures(arguments) -> int:
    from .reference import kit_medians

    verdict, medians = kit_medians(arguments.report)
    for corner, kind, percent in medians:
        print(f"signoff {verdict}: kit median error at {corner} ({kind} netlists) {percent:.2f} %")
    return 0


def command_histograms(arguments) -> int:
    from .config import load_config
    from .scale.histogram import flow_sets

    for text in flow_sets(load_config(arguments.config), arguments.signoff):
        print(text)
    return 0


def command_header(arguments) -> int:
    from .kit import open_kit
    from .liberty.header import header_lines, read_header
    from .liberty.views import load_library

    kit = open_kit(arguments.kit, arguments.library)
    print("\n".join(header_lines(read_header(load_library(kit.liberty(arguments.corner))))))
    return 0


def main(argv=None) -> int:
    from .kit import COMPANIONS, FIRST_RELEASE
    from .scale.model import STEPS

    parser = argparse.ArgumentParser(prog="tavis", description="Liberty characterisation and scaling")
    commands = parser.add_subparsers(dest="command", required=True)

    # a command with workers runs ngspice, and a signal ends its decks with it
    def command(name, run, text, workers=False):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("config", type=Path)
        if workers:
            sub.add_argument("--workers", type=positive, default=workers_default())
        sub.set_defaults(run=run, ngspice=workers)
        return sub

    build = command("build", command_build, "characterise the configured cells and write their corners", workers=True)
    build.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    build.add_argument("--models", choices=("reduced", "full"), default="reduced",
                       help="model files the cells use, or the whole section (for comparison)")
    scale = command("scale", command_scale, "write corners from the anchor records: every configured corner, "
                    "or one at --vdd and --temp")
    scale.add_argument("--vdd", type=float, help="supply of one corner, in V")
    scale.add_argument("--temp", type=float, help="temperature of that corner, in C")
    scale.add_argument("--name", help="its name (default: the kit's way, such as tt_060C_1v05)")
    scale.add_argument("--out", type=Path, help="its Liberty file (default: OUTPUT/scaled/NAME.lib)")
    scale.add_argument("--budget", type=float, help="fail when the whole command takes longer, in s")
    heldout = command("heldout", command_heldout, "scaled tables against direct runs at every held-out corner, "
                      "and written tables between index points at every corner; fail beyond 5 %% or 2 ps")
    heldout.add_argument("--show", type=positive, default=20, help="misses printed")
    study = command("study", command_study, "the anchors of CONFIG against the dense direct grid of DENSE, "
                    "all of them and each inner one left out")
    study.add_argument("dense", type=Path)
    study.add_argument("--vdd", type=float, nargs="+", help="a candidate anchor set's supplies, from either set's runs")
    study.add_argument("--temp", type=float, nargs="+", help="its temperatures")
    study.add_argument("--step", choices=STEPS, help="the step along 1/T (default: the flow's own)")
    command("budget", command_budget, "deck cost per supply; fail if a worker passed its memory")
    refine = command("refine", command_refine, "points between index points against linear interpolation at "
                     "the configured corners; write the points to add", workers=True)
    refine.add_argument("--output", type=Path, default=Path("config/refinement.toml"))
    refine.add_argument("--share", type=float, default=1.0, help="share of the bound interpolation may take "
                        "(default: 1)")
    command("anchors", command_anchors, "middle-point delay and slew of every arc at every characterised corner")
    command("accuracy", command_accuracy, "sample against a fine-step reference, as a table", workers=True)
    include = command("include-check", command_include_check,
                      "table corners with the reduced model include against the full section", workers=True)
    include.add_argument("--only", nargs="+", metavar="CORNER:CELL", help="pairs to compare (default: all)")
    mapping = command("map", command_map, "map a small design onto every written library with Yosys")
    mapping.add_argument("--design", type=Path, default=Path("tests/cases/synth/select4.v"))
    mapping.add_argument("--top", default="select4")

    histograms = command("histograms", command_histograms, "error histograms per arc class at the held-out "
                         "corners and against the kit")
    histograms.add_argument("--signoff", type=Path, required=True, metavar="build/signoff/NAME",
                            help="signoff folder holding models/reference.CORNER.csv")

    pending = commands.add_parser("pending", help="print the open rows; fail on an accuracy gate")
    pending.add_argument("file", type=Path)
    pending.set_defaults(run=command_pending)

    roundtrip = commands.add_parser("roundtrip", help="read, write and compare shipped corners in two readers")
    roundtrip.add_argument("corners", nargs="*", help="kit corners, such as tt_025C_1v80")
    roundtrip.add_argument("--all", action="store_true", help="every corner the kit installs")
    roundtrip.add_argument("--file", action="append", default=[], type=Path, help="any Liberty file")
    roundtrip.add_argument("--output", type=Path, default=Path("build/roundtrip"))
    roundtrip.add_argument("--show", type=positive, default=20, help="differences printed per check")
    roundtrip.add_argument("--workers", type=positive, default=workers_default())
    roundtrip.add_argument("--kit", default="sky130A")
    roundtrip.add_argument("--library", default="sky130_fd_sc_hd")
    roundtrip.set_defaults(run=command_roundtrip)

    subset = commands.add_parser("subset", help="cut cells from a shipped corner, read it in OpenSTA, map in Yosys")
    subset.add_argument("corner")
    subset.add_argument("--cells", nargs="+", default=list(FIRST_RELEASE + COMPANIONS))
    subset.add_argument("--output", type=Path, default=Path("build/subset"))
    subset.add_argument("--design", type=Path, default=Path("tests/cases/synth/select4.v"))
    subset.add_argument("--top", default="select4")
    subset.add_argument("--kit", default="sky130A")
    subset.add_argument("--library", default="sky130_fd_sc_hd")
    subset.set_defaults(run=command_subset)

    median = commands.add_parser("kit-median", help="median error against the kit by cell and table, from signoff")
    median.add_argument("sets", nargs="+", metavar="NAME=CSV", help="signoff's models/reference.CORNER.csv")
    median.set_defaults(run=command_kit_median)

    figures = commands.add_parser("kit-figures", help="the kit median figures of a signoff report.json")
    figures.add_argument("report", type=Path)
    figures.set_defaults(run=command_kit_figures)

    difference = commands.add_parser("difference", help="largest change of each table kind and capacitance")
    difference.add_argument("old", type=Path)
    difference.add_argument("new", type=Path)
    difference.set_defaults(run=command_difference)

    header = commands.add_parser("header", help="print the header record of a shipped corner")
    header.add_argument("corner")
    header.add_argument("--kit", default="sky130A")
    header.add_argument("--library", default="sky130_fd_sc_hd")
    header.set_defaults(run=command_header)

    arguments = parser.parse_args(argv)
    try:
        if getattr(arguments, "ngspice", False):
            with stop_on_signals():
                return arguments.run(arguments)
        return arguments.run(arguments)
    except Interrupted as interruption:
        during = f" ({interruption.during})" if interruption.during else ""
        ended = interruption.stopped
        decks = f"; {ended} running {'deck' if ended == 1 else 'decks'} ended and not stored" if ended else ""
        print(f"tavis {arguments.command}: interrupted by {interruption.signal}{during}{decks}", file=sys.stderr)
        return 128 + interruption.number
    except BrokenPipeError:
        # reader of the output went away, as with head
        sys.stderr.close()
        return 1
    except (TavisError, OSError) as error:
        # one line, no traceback: the message names the file, line or deck
        print(f"tavis {arguments.command}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
