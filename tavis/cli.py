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
    import time

    from .characterise.plan import prepare
    from .config import Corner, corner_name, load_config
    from .scale.corner import read_anchors
    from .scale.library import scaled_corner, write_corners

    started = time.monotonic()
    config = load_config(arguments.config)
    if (arguments.vdd is None) != (arguments.temp is None):
        raise TavisError("--vdd and --temp go together")
    setting = prepare(config)
    if arguments.vdd is None:
        for name, path in write_corners(config, setting).items():
            print(f"{name}: {path}")
        cells = len(config.cells)
    else:
        anchors = read_anchors(config)
        process = config.anchors[0].process
        name = arguments.name or corner_name(process, arguments.vdd, arguments.temp)
        corner = Corner(name, process, arguments.vdd, arguments.temp)
        shorts = config.anchor_cells

        # a configured corner's left-out cells stay out of a one-off request at its place
        for known in config.corners:
            if (known.process, known.vdd, known.temp) == (process, arguments.vdd, arguments.temp):
                written = config.written_cells(known)
                shorts = tuple(short for short in shorts if short in written)
                if not shorts:
                    raise TavisError(f"{known.name} is configured not to be written: the model misses there "
                                     f"({arguments.config})")
        path = arguments.out or Path(config.output) / "scaled" / f"{name}.lib"
        flag = scaled_corner(config, setting, anchors, corner, shorts, path)
        if flag:
            print(f"tavis scale: warning: {name} is model extrapolation: {flag}", file=sys.stderr)
        print(f"{name}: {path}")
        cells = len(shorts)
    elapsed = time.monotonic() - started
    print(f"scaling: {cells} anchor cells in {elapsed:.1f} s, reference corner read included")
    if arguments.budget is not None and elapsed > arguments.budget:
        print(f"tavis scale: {elapsed:.1f} s is over the budget of {arguments.budget:g} s", file=sys.stderr)
        return 1
    return 0


def command_heldout(arguments) -> int:
    from .characterise.plan import prepare
    from .config import load_config
    from .scale.baseline import baseline_points, fit_k_factors, k_factor_attributes, nominal_anchor
    from .scale.corner import read_anchors
    from .scale.heldout import held_out_points, left_out, misses, summary, write_points
    from .scale.model import ScaleError

    config = load_config(arguments.config)
    setting = prepare(config)
    anchors = read_anchors(config)
    points = held_out_points(config, setting, anchors)
    folder = Path(config.output) / "heldout"
    for name in sorted(config.held_out):
        write_points(folder / f"{name}.csv", [point for point in points if point.corner == name])
    points, lines, passing = left_out(config, points)
    if not points:
        raise TavisError(f"{arguments.config}: every cell of every held-out corner is left out, so nothing written "
                         f"is compared")
    print("\n".join(summary(points) + lines))

    # baseline, reported beside and never gating
    try:
        nominal = nominal_anchor(config)
        factors = fit_k_factors(anchors, [setting.kit.cell(short) for short in config.anchor_cells],
                                (nominal.vdd, nominal.temp))
        attributes = k_factor_attributes(factors)
        print("k-factor baseline: " + ", ".join(f"{name} {value:.4g}" for name, value in attributes.items()))
        baseline = baseline_points(config, setting, factors)
    except ScaleError as error:
        print(f"k-factor baseline: no tables ({error})")
    else:
        print("\n".join(f"k-factor baseline at {line}" for line in summary(baseline)))
        for name in sorted(config.held_out):
            write_points(folder / f"{name}.k_factor.csv", [point for point in baseline if point.corner == name])

    missed = misses(points)
    for point in missed[:arguments.show]:
        print(f"tavis heldout: miss at {point.corner} {point.cell} {point.related_pin} {point.table} "
              f"({point.slew:g}, {point.load:g}): scaled {point.scaled:.6g}, direct {point.direct:.6g}, "
              f"allowed {point.allowed:.3g}", file=sys.stderr)
    if missed:
        print(f"tavis heldout: {len(missed)} of {len(points)} points beyond 5 % or 2 ps", file=sys.stderr)
    if passing:
        print(f"tavis heldout: left out but within the bound, so to be written again: {', '.join(passing)}",
              file=sys.stderr)
    return 1 if missed or passing else 0


def command_study(arguments) -> int:
    from .characterise.plan import prepare
    from .characterise.thresholds import Thresholds, time_unit
    from .config import load_config
    from .scale.corner import read_anchors
    from .scale.study import FROZEN_SHARE, breakdown, chosen, pooled, trial_table, trials

    config = load_config(arguments.config)
    dense_config = load_config(arguments.dense)
    setting = prepare(config)
    header = setting.header
    cells = [setting.kit.cell(short) for short in config.anchor_cells if short in dense_config.anchor_cells]
    if not cells:
        raise TavisError(f"{arguments.config} and {arguments.dense} share no anchor cell")
    anchors, dense = read_anchors(config), read_anchors(dense_config)
    if (arguments.vdd is None) != (arguments.temp is None):
        raise TavisError("--vdd and --temp go together")
    if arguments.vdd is not None:
        # a candidate set from both sets' direct runs, against every other run
        dense = pooled(anchors, dense)
        anchors = chosen(dense, arguments.vdd, arguments.temp)
    found = trials(anchors, dense, cells, header.normalized_driver_waveform, Thresholds.from_header(header),
                   time_unit(header.time_unit))
    print("\n".join(trial_table(found)))
    print()
    print("\n".join(breakdown(found[0].points)))
    share = found[0].worst().share
    verdict = "within" if share <= FROZEN_SHARE else "beyond"
    print(f"\nall anchors: worst {100 * share:.0f} % of the bound, {verdict} the {100 * FROZEN_SHARE:.0f} % "
          f"needed to freeze the anchor set")
    return 0 if share <= FROZEN_SHARE else 1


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

    config = load_config(arguments.config)
    paths = [Path(config.output) / "char" / f"{corner.name}.json" for corner, _ in config.characterised()]
    costs = read_costs(paths)
    print("\n".join(summary(costs)))
    print()
    print("\n".join(passes(costs)))
    largest = check_memory(costs)
    print(f"largest worker: {largest.peak_kb / 1024:.0f} MB ({largest.name})")
    return 0


def command_accuracy(arguments) -> int:
    from .characterise.accuracy import COLD, COLD_SAMPLES, SAMPLES, AccuracyError, check, run_samples
    from .characterise.plan import prepare
    from .config import Corner, load_config
    from .spice.runner import Runner

    config = load_config(arguments.config)
    setting = prepare(config)
    runner = Runner(Path("build"), arguments.workers)
    print("| corner | point | slew (ns) | load (pF) | delay (ps) | reference (ps) | transition (ps) | reference (ps) |"
          " error (%) |")
    print("|---|---|---:|---:|---:|---:|---:|---:|---:|")
    failed = False
    cold = Corner("tt_n40C_1v00", "tt", *COLD)
    # one anchor at every supply the written corners leave out, at 25 C where the anchors have it
    supplies = {corner.vdd for corner in config.corners}
    others = []
    for anchor in sorted(config.anchors, key=lambda anchor: (anchor.vdd, abs(anchor.temp - 25.0))):
        if anchor.vdd not in supplies:
            supplies.add(anchor.vdd)
            others.append(anchor)
    for corner, samples in ([(corner, SAMPLES) for corner in (*config.corners, *others)]
                            + [(cold, COLD_SAMPLES)]):
        rows = run_samples(setting.kit, setting.netlists, setting.reference, setting.header, corner, runner,
                           samples)
        for row in rows:
            print(f"| {corner.name} | {row.probe} | {row.slew:g} | {row.load:g} | {row.delay * 1e12:.3f} | "
                  f"{row.delay_reference * 1e12:.3f} | {row.transition * 1e12:.3f} | "
                  f"{row.transition_reference * 1e12:.3f} | "
                  f"{100 * max(row.delay_error, row.transition_error):.3f} |")
        try:
            check(rows)
        except AccuracyError as error:
            print(f"tavis accuracy: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def command_include_check(arguments) -> int:
    from .characterise.equality import EqualityError, check, checked
    from .characterise.plan import bench_for, prepare
    from .config import load_config
    from .spice.runner import Runner

    config = load_config(arguments.config)
    setting = prepare(config)
    kit = setting.kit
    corners = {corner.name: corner for corner, _ in config.characterised()}
    wanted = [(corner, short) for corner, cells in config.characterised() for short in cells]
    if arguments.only:
        every, wanted = wanted, []
        for item in arguments.only:
            name, colon, short = item.partition(":")
            if not colon or name not in corners or (corners[name], short) not in every:
                raise EqualityError(f"{item!r} is not CORNER:CELL of {config.path}")
            wanted.append((corners[name], short))

    runner = Runner(Path("build"), arguments.workers)
    print("| corner | cell | checked at | values | worst point | quantity | reduced (s) | full (s) | difference (%) |")
    print("|---|---|---|---:|---|---|---:|---:|---:|")
    items = []
    for corner, short in wanted:
        cell = setting.reference.cell(kit.cell(short))
        reduced, plans = bench_for(kit, setting.netlists, cell, setting.header, corner, "reduced")
        full, _ = bench_for(kit, setting.netlists, cell, setting.header, corner, "full")
        items.append((reduced, full, plans))
    failed = False
    for (corner, short), (verdict, reused) in zip(wanted, checked(items, runner, Path("build") / "include-check")):
        pair = verdict.worst
        print(f"| {corner.name} | {short} | {verdict.corner}{' (reused)' if reused else ''} | {verdict.values} | "
              f"{pair.point} | {pair.quantity} | {pair.reduced:.7g} | {pair.full:.7g} | {100 * pair.error:.5f} |",
              flush=True)
        try:
            check([pair])
        except EqualityError as error:
            print(f"tavis include-check: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def command_map(arguments) -> int:
    from .config import load_config
    from .synth import MapError, map_design

    config = load_config(arguments.config)
    failed = False
    for corner in config.corners:
        if not config.written_cells(corner):
            print(f"{corner.name}: not written, so not mapped")
            continue
        liberty = Path(config.output) / "lib" / f"{corner.name}.lib"
        report = Path(config.output) / "map" / f"{corner.name}.stat"
        try:
            counts = map_design(liberty, arguments.design, arguments.top, report)
        except MapError as error:
            print(f"tavis map: {error}", file=sys.stderr)
            failed = True
            continue
        used = ", ".join(f"{count} {name.split('__')[-1]}" for name, count in sorted(counts.items()))
        print(f"{corner.name}: {arguments.top} mapped to {sum(counts.values())} cells ({used})")
    return 1 if failed else 0


def command_roundtrip(arguments) -> int:
    from .kit import open_kit
    from .roundtrip import CHECKS, MEMORY_MB, round_trip_all

    output = arguments.output
    jobs = [(Path(path), output / Path(path).name) for path in arguments.file]
    if arguments.all or arguments.corners:
        kit = open_kit(arguments.kit, arguments.library)
        corners = kit.corners() if arguments.all else arguments.corners
        jobs += [(kit.liberty(corner), output / f"{corner}.lib") for corner in corners]
    if not jobs:
        raise TavisError("name corners, --all or --file")

    failed = False
    print("| file | MB | cells | pins | timing | tables | " + " | ".join(CHECKS) + " | s | peak MB |")
    print("|---|---:|---:|---:|---:|---:|" + "---:|" * len(CHECKS) + "---:|---:|", flush=True)
    for index, result in round_trip_all(jobs, arguments.workers):
        source = jobs[index][0]
        if isinstance(result, str):
            print(f"tavis roundtrip: {result}", file=sys.stderr)
            failed = True
            continue
        counts = " | ".join(str(len(result.differences[check])) for check in CHECKS)
        print(f"| {source.name} | {result.megabytes:.1f} | {result.cells} | {result.pins} | {result.timings} |"
              f" {result.tables} | {counts} | {result.seconds:.0f} | {result.peak_mb:.0f} |", flush=True)
        for check in CHECKS:
            found = result.differences[check]
            for line in found[:arguments.show]:
                print(f"tavis roundtrip: {source.name}: {check}: {line}", file=sys.stderr)
            if len(found) > arguments.show:
                print(f"tavis roundtrip: {source.name}: {check}: {len(found) - arguments.show} more",
                      file=sys.stderr)
        if result.over_memory:
            print(f"tavis roundtrip: {source.name}: peak {result.peak_mb:.0f} MB is not under {MEMORY_MB} MB",
                  file=sys.stderr)
        failed |= result.failed
    return 1 if failed else 0


def command_subset(arguments) -> int:
    from .kit import open_kit
    from .liberty.views import load_library
    from .liberty.writer import write_file
    from .roundtrip import RoundTripError
    from .sta import read_liberty
    from .synth import map_design

    kit = open_kit(arguments.kit, arguments.library)
    names = [kit.cell(short) for short in arguments.cells]
    library = load_library(kit.liberty(arguments.corner)).subset(names)
    output = arguments.output / f"{arguments.corner}.lib"
    output.parent.mkdir(parents=True, exist_ok=True)
    write_file(library.group, output, comment=f"Subset of the shipped {arguments.corner} corner, a test output"
                                              " of the round trip, not a TAVIS model")

    read = read_liberty(output)
    if sorted(read) != sorted(names):
        raise RoundTripError(f"{output}: OpenSTA read cells {sorted(read)}, the subset holds {sorted(names)}")
    print(f"{output}: OpenSTA read {len(read)} cells with no warning")

    counts = map_design(output, arguments.design, arguments.top, output.with_suffix(".stat"))
    used = ", ".join(f"{count} {kit.short(name)}" for name, count in sorted(counts.items()))
    print(f"{output}: {arguments.top} mapped to {sum(counts.values())} cells ({used})")
    return 0


def command_kit_median(arguments) -> int:
    from .reference import ReferenceError, comparison_table, read_entries

    named = {}
    for item in arguments.sets:
        name, equals, path = item.partition("=")
        if not equals or not name or not path:
            raise ReferenceError(f"{item!r} is not NAME=PATH")
        if name in named:
            raise ReferenceError(f"set {name} is given twice")
        named[name] = read_entries(path)
    print("\n".join(comparison_table(named)))
    return 0


def command_difference(arguments) -> int:
    from .difference import compare_libraries

    changes = compare_libraries(arguments.old, arguments.new)
    print("| quantity | values | largest change (%) | where | old | new |")
    print("|---|---:|---:|---|---:|---:|")
    for change in changes:
        print(f"| {change.quantity} | {change.values} | {100 * change.error:.3f} | {change.where} | "
              f"{change.old:.7g} | {change.new:.7g} |")
    return 0


def command_refine(arguments) -> int:
    from .characterise.engine import sweep
    from .characterise.plan import prepare
    from .characterise.refine import (MAX_ROUNDS, RefineError, added_points, centre_pass, find_misses,
                                      merge_added, read_refinement, refinement_text)
    from .config import load_config
    from .flow import Progress, plan_jobs
    from .spice.runner import Runner

    config = load_config(arguments.config)
    setting = prepare(config)
    kit = setting.kit
    refinement = read_refinement(config.refinement) if config.refinement else {}
    runner = Runner(Path("build"), arguments.workers, progress=Progress(sys.stderr))
    print("| round | corner | cell | group | table | cell (i, j) | interpolated | simulated | error |")
    print("|---:|---|---|---:|---|---|---:|---:|---:|")
    for number in range(1, MAX_ROUNDS + 2):
        jobs = plan_jobs(setting, [(corner, config.cells) for corner in config.corners], refinement,
                         config.refinement)
        sweep(jobs, runner, runner.progress)
        centre_pass(jobs, runner, runner.progress)
        found = [find_misses(job) for job in jobs]
        for job, misses in zip(jobs, found):
            for miss in misses:
                print(f"| {number} | {job.bench.corner.name} | {kit.short(miss.cell)} | {miss.arc + 1} | {miss.kind} "
                      f"| {miss.point} | {miss.interpolated:.6g} | {miss.simulated:.6g} | "
                      f"{100 * miss.error / abs(miss.simulated):.2f} % |", flush=True)
        if not any(found):
            break
        if number > MAX_ROUNDS:
            raise RefineError(f"grid cells still miss after {MAX_ROUNDS} rounds of refinement")
        refinement = merge_added(refinement, jobs, [added_points(job, misses) for job, misses in zip(jobs, found)])
    arguments.output.write_text(refinement_text(f"tavis refine {arguments.config}", refinement))
    print(f"{len(refinement)} timing groups refined, no grid-cell centre missing; written to {arguments.output}")
    return 0


def command_anchors(arguments) -> int:
    from .anchors import middle_table, read_middles, sweep_table
    from .config import load_config

    config = load_config(arguments.config)
    paths = [Path(config.output) / "char" / f"{corner.name}.json" for corner, _ in config.characterised()]
    corners, found, swept = read_middles(paths)
    library = config.library + "__"
    print("\n".join(middle_table(corners, found, lambda cell: cell.removeprefix(library))))
    print()
    print("\n".join(sweep_table(corners, swept, lambda cell: cell.removeprefix(library))))
    return 0


def command_kit_figures(arguments) -> int:
    from .reference import kit_medians

    verdict, medians = kit_medians(arguments.report)
    for corner, kind, percent in medians:
        print(f"signoff {verdict}: kit median error at {corner} ({kind} netlists) {percent:.2f} %")
    return 0


def command_histograms(arguments) -> int:
    from .characterise.plan import prepare
    from .config import load_config
    from .scale.heldout import held_out_points
    from .scale.histogram import (HELD_OUT_EDGES, KIT_EDGES, held_out_samples, kit_samples, markdown_table,
                                  reference_files, write_set)

    config = load_config(arguments.config)
    references = reference_files(arguments.signoff)
    sets = {}
    if config.held_out:
        points = held_out_points(config, prepare(config))
        for corner in sorted(config.held_out):
            samples = held_out_samples([point for point in points if point.corner == corner])
            sets[f"heldout.{corner}"] = (samples, HELD_OUT_EDGES)
    else:
        print(f"{config.path}: no held-out corner")
    for corner, path in references.items():
        sets[f"kit.{corner}"] = (kit_samples(path, Path(config.output) / "lib" / f"{corner}.lib"), KIT_EDGES)

    folder = Path(config.output) / "histograms"
    blocks = []
    for name, (samples, edges) in sets.items():
        rows = write_set(folder, name, samples, edges)
        blocks.append("\n".join([f"{name}: {folder / name}.png", "", *markdown_table(rows)]))
    print("\n\n".join(blocks))
    return 0


def command_header(arguments) -> int:
    from .kit import open_kit
    from .liberty.header import read_header
    from .liberty.views import load_library

    kit = open_kit(arguments.kit, arguments.library)
    header = read_header(load_library(kit.liberty(arguments.corner)))
    for name, value in header.__dict__.items():
        if name not in ("lu_table_templates", "normalized_driver_waveform"):
            print(f"{name:34s} {value}")
    return 0


def main(argv=None) -> int:
    from .kit import COMPANIONS, FIRST_RELEASE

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
    heldout = command("heldout", command_heldout, "scaled tables against direct runs at every held-out corner; "
                      "fail beyond 5 % or 2 ps")
    heldout.add_argument("--show", type=positive, default=20, help="misses printed")
    study = command("study", command_study, "the anchors of CONFIG against the dense direct grid of DENSE, "
                    "all of them and each inner one left out")
    study.add_argument("dense", type=Path)
    study.add_argument("--vdd", type=float, nargs="+", help="a candidate anchor set's supplies, from either set's runs")
    study.add_argument("--temp", type=float, nargs="+", help="its temperatures")
    command("budget", command_budget, "deck cost per supply; fail if a worker passed its memory")
    refine = command("refine", command_refine, "grid-cell centres against linear interpolation at the written "
                     "corners; write the points to add", workers=True)
    refine.add_argument("--output", type=Path, default=Path("config/refinement.toml"))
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
