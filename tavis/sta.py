# ---------------------------------------------------------------------------
# sta.py  OpenSTA read check of a written library
# ---------------------------------------------------------------------------
import os
import re
import shutil
import signal
import tempfile
from pathlib import Path

from .errors import TavisError
from .synth import run_tool

SCRIPT  = Path(__file__).resolve().parents[1] / "sta" / "read_liberty.tcl"
COMMAND = ["-no_init", "-no_splash", "-exit"]
TIMEOUT = 120.0

# ---------------------------------------------------------------------------
# Output lines
# ---------------------------------------------------------------------------
# OpenSTA starts its own messages with Warning or Error (as in
# "Warning 1210: ..."). Every other line comes from the script.
COMPLAINT = re.compile(r"^(?:Warning|Error)\b")
ERROR     = re.compile(r"^Error\b")
LIBRARY   = re.compile(r"^library (\S+)$")
CELL      = re.compile(r"^cell (\S+)$")
COUNT     = re.compile(r"^cells (\d+)$")


class StaError(TavisError, RuntimeError):
    pass


def signal_name(number: int) -> str:
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


def read_output(output: str, liberty: Path) -> list[str]:
    """Cell names from the script's output, which must hold nothing else."""
    lines = output.splitlines()
    for line in lines:
        if COMPLAINT.match(line):
            kind = "an error" if ERROR.match(line) else "a warning"
            raise StaError(f"sta gives {kind} reading {liberty}: '{line.strip()}'")

    library = None
    cells = []
    count = None
    for number, line in enumerate(lines, start=1):
        where = f"sta output line {number} for {liberty}"
        if count is not None:
            raise StaError(f"{where}: '{line.strip()}' after the cell count")

        match = LIBRARY.match(line)
        if match and library is None and not cells:
            library = match.group(1)
            continue

        match = CELL.match(line)
        if match and library is not None:
            if match.group(1) in cells:
                raise StaError(f"{where}: {match.group(1)} is listed twice")
            cells.append(match.group(1))
            continue

        match = COUNT.match(line)
        if match and library is not None:
            count = int(match.group(1))
            continue
        raise StaError(f"{where}: cannot read '{line.strip()}'")

    if count is None:
        raise StaError(f"sta output for {liberty} ends without the cell count")
    if count != len(cells):
        raise StaError(f"sta output for {liberty} counts {count} cells but lists {len(cells)}")
    return cells


# ---------------------------------------------------------------------------
# OpenSTA run
# ---------------------------------------------------------------------------
def read_liberty(liberty: Path, timeout: float = TIMEOUT) -> list[str]:
    """Names of the cells OpenSTA reads from the library, with no warning."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise StaError(f"{liberty} is missing")
    if not SCRIPT.is_file():
        raise StaError(f"{SCRIPT} is missing, so {liberty} cannot be read")

    environment = dict(os.environ, LIBERTY=str(liberty), TMPDIR=tempfile.gettempdir())
    program = shutil.which("sta", path=environment.get("PATH", os.defpath))
    if program is None:
        raise StaError(f"sta is not on PATH, so {liberty} cannot be read")
    status, output, _ = run_tool([program, *COMMAND, str(SCRIPT)], environment, timeout, StaError,
                                 f"reading {liberty}", merge=True)

    # Exit status
    # Warnings printed before a crash are quoted too, because they usually
    # name the construct that brought sta down.
    if status != 0:
        lines = output.splitlines()
        errors = [line.strip() for line in lines if ERROR.match(line)]
        complaints = [line.strip() for line in lines if COMPLAINT.match(line)]
        if errors:
            raise StaError(f"sta could not read {liberty}: '{errors[0]}'")
        if status < 0:
            after = f" after '{complaints[0]}'" if complaints else ""
            raise StaError(f"sta was stopped by {signal_name(-status)} reading {liberty}{after}")
        raise StaError(f"sta could not read {liberty}: exit status {status}")
    return read_output(output, liberty)
