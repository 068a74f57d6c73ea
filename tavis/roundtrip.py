# ---------------------------------------------------------------------------
# roundtrip.py  Shipped corners read, written and compared
# ---------------------------------------------------------------------------
import gc
import multiprocessing
import resource
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import sta
from .errors import TavisError
from .kit import open_kit
from .liberty.compare import item_differences, items, their_differences, their_items, tree_differences
from .liberty.parser import parse_file
from .liberty.views import Library, load_library
from .liberty.writer import write_file

CHECKS    = ("tavis", "liberty-parser", "readers, original", "readers, re-read")
MEMORY_MB = 4096


class RoundTripError(TavisError, RuntimeError):
    pass


@dataclass
class Result:
    source: str
    output: str
    megabytes: float
    cells: int = 0
    pins: int = 0
    timings: int = 0
    tables: int = 0
    seconds: float = 0.0
    peak_mb: float = 0.0
    differences: dict = field(default_factory=dict)

    @property
    def over_memory(self):
        # The worker holds both readers' trees, so this is above the parse's own peak
        return not self.peak_mb < MEMORY_MB

    @property
    def failed(self):
        return any(self.differences.values()) or self.over_memory


# ---------------------------------------------------------------------------
# One file
# ---------------------------------------------------------------------------
def _their_parse(path):
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(Path(path).read_text())
    except Exception as error:
        # liberty-parser raises plain exceptions of many kinds
        raise RoundTripError(f"{path}: liberty-parser cannot read it ({type(error).__name__}: {error})") from None


def round_trip(source: Path, output: Path) -> Result:
    """Read, write, read again, and compare in both readers."""
    source, output = Path(source), Path(output)
    if output.resolve() == source.resolve():
        raise RoundTripError(f"{source}: the output would overwrite the file it is read from")
    start = time.perf_counter()
    result = Result(str(source), str(output), source.stat().st_size / 1e6 if source.is_file() else 0.0)

    # Every table decoded before anything is written
    original = parse_file(source)
    Library(original)
    ours_original = items(original)
    if not ours_original.kinds["cell"]:
        raise RoundTripError(f"{original.where}: library '{original.name}' holds no cell to compare")

    # TAVIS: original against re-read, in full
    output.parent.mkdir(parents=True, exist_ok=True)
    write_file(original, output)
    again = parse_file(output)
    result.differences["tavis"] = tree_differences(original, again, ("original", "re-read"))
    del original
    ours_again = items(again)
    del again
    gc.collect()

    # liberty-parser: original against re-read, in full
    theirs = _their_parse(source)
    result.differences["readers, original"] = item_differences(ours_original, their_items(theirs))
    del ours_original
    theirs_again = _their_parse(output)
    result.differences["liberty-parser"] = their_differences(theirs, theirs_again, ("original", "re-read"))
    del theirs
    gc.collect()

    # Both readers on the re-read file
    result.differences["readers, re-read"] = item_differences(ours_again, their_items(theirs_again))
    result.cells = ours_again.kinds["cell"]
    result.pins = ours_again.kinds["pin"]
    result.timings = ours_again.kinds["timing"]
    result.tables = ours_again.tables()
    result.seconds = time.perf_counter() - start
    result.peak_mb = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    return result


# ---------------------------------------------------------------------------
# Many files
# ---------------------------------------------------------------------------
def _guarded(source, output):
    # Failures travel back as text, as not every error pickles. Any other
    # exception is a fault of the round trip and keeps its traceback.
    try:
        return round_trip(source, output)
    except (TavisError, OSError) as error:
        return f"{' '.join(str(error).split())}"


def round_trip_all(jobs: list[tuple[Path, Path]], workers: int):
    """Each job in its own process, so the peak figure is its own.

    Yields (job index, result) as each job ends.
    """
    outputs = [Path(output).resolve() for _, output in jobs]
    for (source, output), resolved in zip(jobs, outputs):
        if outputs.count(resolved) > 1:
            raise RoundTripError(f"{source}: its output {output} is also the output of another file")
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, max_tasks_per_child=1) as pool:
        futures = {pool.submit(_guarded, source, output): index for index, (source, output) in enumerate(jobs)}
        for future in as_completed(futures):
            yield futures[future], future.result()


def round_trip_jobs(files: list, output: Path, corners: list, every: bool, kit_name: str, library: str) -> list:
    """(source, output) of each named file, then of the kit's named corners or all of them."""
    jobs = [(Path(path), output / Path(path).name) for path in files]
    if every or corners:
        kit = open_kit(kit_name, library)
        jobs += [(kit.liberty(corner), output / f"{corner}.lib") for corner in (kit.corners() if every else corners)]
    if not jobs:
        raise TavisError("name corners, --all or --file")
    return jobs


def round_trips(jobs: list, workers: int):
    """(source, result, failure) of each job as it ends: a result, or the text of why it could not be read."""
    for index, result in round_trip_all(jobs, workers):
        if isinstance(result, str):
            yield jobs[index][0], None, result
        else:
            yield jobs[index][0], result, None


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
TABLE = ("| file | MB | cells | pins | timing | tables | " + " | ".join(CHECKS) + " | s | peak MB |",
         "|---|---:|---:|---:|---:|---:|" + "---:|" * len(CHECKS) + "---:|---:|")


def table_row(source: Path, result: Result) -> str:
    counts = " | ".join(str(len(result.differences[check])) for check in CHECKS)
    return (f"| {source.name} | {result.megabytes:.1f} | {result.cells} | {result.pins} | {result.timings} |"
            f" {result.tables} | {counts} | {result.seconds:.0f} | {result.peak_mb:.0f} |")


def complaints(source: Path, result: Result, show: int) -> list[str]:
    """The first differences of each check, a count of the rest, and a peak over the memory limit."""
    lines = []
    for check in CHECKS:
        found = result.differences[check]
        lines += [f"{source.name}: {check}: {line}" for line in found[:show]]
        if len(found) > show:
            lines.append(f"{source.name}: {check}: {len(found) - show} more")
    if result.over_memory:
        lines.append(f"{source.name}: peak {result.peak_mb:.0f} MB is not under {MEMORY_MB} MB")
    return lines


# ---------------------------------------------------------------------------
# Subset of a shipped corner
# ---------------------------------------------------------------------------
def write_subset(kit, corner: str, cells: list, output: Path) -> tuple[Path, list[str]]:
    """The cells of a shipped corner written to OUTPUT/CORNER.lib, with the cells OpenSTA reads from it."""
    names = [kit.cell(short) for short in cells]
    library = load_library(kit.liberty(corner)).subset(names)
    path = output / f"{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_file(library.group, path, comment=f"Subset of the shipped {corner} corner, a test output"
                                            " of the round trip, not a TAVIS model")
    read = sta.read_liberty(path)
    if sorted(read) != sorted(names):
        raise RoundTripError(f"{path}: OpenSTA read cells {sorted(read)}, the subset holds {sorted(names)}")
    return path, read
