# ---------------------------------------------------------------------------
# synth.py  Yosys mapping of a small design onto a written library
# ---------------------------------------------------------------------------
import contextlib
import os
import re
import signal
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .errors import TavisError

SCRIPT  = Path(__file__).resolve().parents[1] / "synth" / "map.tcl"
TIMEOUT = 600.0

# ---------------------------------------------------------------------------
# Statistics report lines
# ---------------------------------------------------------------------------
# Every line that `stat -liberty` writes for one mapped module; any other
# line fails the map. A module without cells gets neither the area column
# nor the cell and chip area lines.
BLANK      = re.compile(r"^\s*$")
TITLE      = re.compile(r"^\d+(?:\.\d+)*\. Printing statistics\.$")
MODULE     = re.compile(r"^=== (\S+) ===$")
LEGEND     = re.compile(r"^\s+(?:\+-+Local Count, excluding submodules\."
                        r"|\|\s+\+-Local Area, excluding submodules\."
                        r"|\|(?:\s+\|)?)\s*$")
COUNT      = re.compile(r"^\s+\d+\s+(?:-\s+)?(?:wires|wire bits|public wires|public wire bits|ports|port bits)$")
TOTAL      = re.compile(r"^\s+(\d+)\s+[0-9.]+\s+cells$")
CELL       = re.compile(r"^\s+(\d+)\s+(?:[0-9.]+|-)\s+(\S+)$")
CHIP_AREA  = re.compile(r"^\s+Chip area for module '\\?\S+': [0-9.]+$")
SEQUENTIAL = re.compile(r"^\s+of which used for sequential elements: [0-9.]+ \([0-9.]+%\)$")


class MapError(TavisError, RuntimeError):
    pass


def library_cells(liberty: Path) -> set[str]:
    return set(re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', Path(liberty).read_text(), re.MULTILINE))


# ---------------------------------------------------------------------------
# Report reader
# ---------------------------------------------------------------------------
def read_statistics(report: Path, liberty: Path) -> dict[str, int]:
    """Cell counts of a `stat -liberty` report, each cell one of the library's own."""
    report = Path(report)
    if not report.is_file():
        raise MapError(f"yosys wrote no statistics for {liberty}")
    known = library_cells(liberty)
    counts = {}
    seen = {"title": 0, "module": 0, "chip area": 0}
    total = None

    for number, line in enumerate(report.read_text().splitlines(), start=1):
        where = f"{report}, line {number}"
        if BLANK.match(line) or LEGEND.match(line) or COUNT.match(line) or SEQUENTIAL.match(line):
            continue
        if TITLE.match(line):
            seen["title"] += 1
            continue
        if MODULE.match(line):
            seen["module"] += 1
            continue
        if CHIP_AREA.match(line):
            seen["chip area"] += 1
            continue

        match = TOTAL.match(line)
        if match and total is not None:
            raise MapError(f"{where}: second total cell count '{line.strip()}'")
        if match:
            total = (int(match.group(1)), where)
            continue

        match = CELL.match(line)
        if not match or total is None:
            raise MapError(f"{where}: cannot read '{line.strip()}'")
        name = match.group(2)
        if name.startswith("$"):
            raise MapError(f"{where}: {name} is left unmapped with {liberty}")
        if name not in known:
            raise MapError(f"{where}: {name} is not a cell of {liberty}")
        if name in counts:
            raise MapError(f"{where}: {name} is counted twice")
        counts[name] = int(match.group(1))

    # Report sections
    for section in ("title", "module"):
        if seen[section] != 1:
            raise MapError(f"{report}: {seen[section]} {section} lines, expected exactly one")
    if total is None or not counts:
        raise MapError(f"{report}: no cell of {liberty} was used")
    if seen["chip area"] != 1:
        raise MapError(f"{report}: {seen['chip area']} chip area lines, expected exactly one")

    if sum(counts.values()) != total[0]:
        raise MapError(f"{total[1]}: total of {total[0]} cells, but the cell lines add up to {sum(counts.values())}")
    return counts


# ---------------------------------------------------------------------------
# Yosys run
# ---------------------------------------------------------------------------
def stop(process: subprocess.Popen):
    # Yosys runs ABC as a child process, so the whole group is killed.
    with contextlib.suppress(ProcessLookupError):
        os.killpg(process.pid, signal.SIGKILL)
    process.communicate()


def run_tool(command: list, environment: dict, timeout: float, error: type, doing: str, merge: bool = False):
    """Run a tool in its own process group; (status, stdout, stderr)."""
    name = Path(command[0]).name
    try:
        process = subprocess.Popen(command, env=environment, text=True, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT if merge else subprocess.PIPE, start_new_session=True)
    except OSError as failure:
        raise error(f"cannot run {name} {doing}: {failure}") from None
    try:
        output, errors = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        stop(process)
        raise error(f"{name} did not finish within {timeout:g} s {doing}") from None
    except BaseException:
        stop(process)
        raise
    return process.returncode, output, errors or ""


def map_design(liberty: Path, design: Path, top: str, report: Path, timeout: float = TIMEOUT) -> dict[str, int]:
    for path in (liberty, design, SCRIPT):
        if not Path(path).is_file():
            raise MapError(f"{path} is missing")
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)

    # ABC hangs when TERM is unset or dumb and TMPDIR is long (36 characters
    # or more with Yosys 0.69), so a hang ends at the time-out.
    environment = dict(os.environ, LIBERTY=str(liberty), DESIGN=str(design), TOP=top, REPORT=str(report),
                       TMPDIR=tempfile.gettempdir())
    status, output, errors = run_tool(["yosys", "-q", "-c", str(SCRIPT)], environment, timeout, MapError,
                                      f"mapping {design} with {liberty}")

    if status != 0:
        lines = [line for line in (output + errors).splitlines() if "ERROR" in line]
        raise MapError(f"yosys could not map {design} with {liberty}: "
                       f"{lines[0] if lines else 'exit status ' + str(status)}")
    return read_statistics(report, liberty)


# ---------------------------------------------------------------------------
# Written corners of a flow
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Mapped:
    """One corner's map: its cell counts, or the failure, or neither where the corner is not written."""
    corner: str
    written: bool
    counts: dict | None = None
    failure: MapError | None = None


def used_cells(top: str, counts: dict, short=lambda name: name.split("__")[-1]) -> str:
    used = ", ".join(f"{count} {short(name)}" for name, count in sorted(counts.items()))
    return f"{top} mapped to {sum(counts.values())} cells ({used})"


def map_corners(config, design: Path, top: str):
    """Each written corner's library of a flow mapped in turn, as it ends; a failed map does not stop the rest."""
    for corner in config.corners:
        if not config.written_cells(corner):
            yield Mapped(corner.name, False)
            continue
        liberty = Path(config.output) / "lib" / f"{corner.name}.lib"
        report = Path(config.output) / "map" / f"{corner.name}.stat"
        try:
            counts = map_design(liberty, design, top, report)
        except MapError as error:
            yield Mapped(corner.name, True, failure=error)
            continue
        yield Mapped(corner.name, True, counts)
