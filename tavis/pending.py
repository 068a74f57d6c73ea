# ---------------------------------------------------------------------------
# pending.py  Open rows of signoff/pending, and the accuracy-gate rule
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path
from .errors import TavisError

# Checks whose figures are accuracy gates. A missed figure there must fail CI,
# so no row may stand under them: signoff's delay, slew and kit-median checks
# and the project's own held-out and timed-path checks.
GATES = {"arcs", "reference", "heldout", "paths"}

ROW = re.compile(r"^(?P<key>[^\s:]+(?::[^\s:]+){1,2})\s+(?P<reason>\S.*)$")


class PendingError(TavisError, ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def check(self) -> str:
        return self.key.split(":")[1]


def read_pending(path: str | Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        match = ROW.match(text.strip())
        if not match:
            raise PendingError(f"{path}:{number}: not a row of key and reason: {text.strip()!r}")
        rows.append(Row(match.group("key"), match.group("reason"), number))
    return rows


def gate_rows(rows: list[Row]) -> list[Row]:
    return [row for row in rows if row.check in GATES]


def check_pending(path: str | Path) -> list[Row]:
    rows = read_pending(path)
    bad = gate_rows(rows)
    if bad:
        listed = "\n".join(f"  {path}:{row.line}: {row.key}" for row in bad)
        raise PendingError(f"accuracy gates may not stand on the pending list:\n{listed}")
    return rows
