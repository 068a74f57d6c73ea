# ---------------------------------------------------------------------------
# synth.py  Yosys mapping of a small design onto a written library
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path
from .errors import TavisError

SCRIPT = Path(__file__).resolve().parents[1] / "synth" / "map.tcl"
CELL_LINE = re.compile(r"^\s+(\d+)\s+(?:[0-9.]+\s+)?(\S+)\s*$")


class MapError(TavisError, RuntimeError):
    pass


def library_cells(liberty: Path) -> set[str]:
    return set(re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', Path(liberty).read_text(), re.MULTILINE))


def map_design(liberty: Path, design: Path, top: str, report: Path) -> dict[str, int]:
    for path in (liberty, design, SCRIPT):
        if not Path(path).is_file():
            raise MapError(f"{path} is missing")
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)

    # Yosys's ABC hangs with a long TMPDIR, so it gets /tmp.
    environment = dict(os.environ, LIBERTY=str(liberty), DESIGN=str(design), TOP=top, REPORT=str(report),
                       TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-c", str(SCRIPT)], env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
        raise MapError(f"yosys could not map {design} with {liberty}: "
                       f"{lines[0] if lines else 'exit status ' + str(result.returncode)}")
    if not report.is_file():
        raise MapError(f"yosys wrote no statistics for {liberty}")

    known = library_cells(liberty)
    counts = {}
    for line in report.read_text().splitlines():
        match = CELL_LINE.match(line)
        if match and match.group(2) in known:
            counts[match.group(2)] = int(match.group(1))
        elif match and match.group(2).startswith("$"):
            raise MapError(f"{match.group(2)} is left unmapped with {liberty}")
    if not counts:
        raise MapError(f"no cell of {liberty} was used")
    return counts
