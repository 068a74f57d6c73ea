# ---------------------------------------------------------------------------
# pending.py  Open rows of signoff/pending, and the accuracy-gate rule
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import TavisError

# Accuracy gates, each with the words that name it in a key. A missed figure
# there must fail CI, so no row may name one in any part of its key, in any
# case.
SIGNOFF_GATES = {
    "arcs":        r"arcs",
    "reference":   r"reference",
    "kit median":  r"kit[-_ ]?median(?:[-_ ]?error)?",
}

# The project's own gates, with the module that checks each once it is
# built. A row under project:unbuilt may name one until then.
PROJECT_GATES = {
    "held-out":       (r"held[-_ ]?out", "tavis.scale.heldout"),
    "between points": (r"between(?:[-_ ]?(?:index[-_ ]?)?points?)?|midpoints?|off[-_ ]?grid|interpolation",
                       "tavis.scale.heldout"),
    "timed paths":    (r"(?:timed[-_ ]?)?paths?", None),
}

UNBUILT = "project:unbuilt:"

ROW = re.compile(r"^(?P<key>[^\s:]+(?::[^\s:]+){1,2})\s+(?P<reason>\S.*)$")


class PendingError(TavisError, ValueError):
    pass


def _word(pattern: str) -> re.Pattern:
    return re.compile(rf"(?<![a-z0-9]){pattern}(?![a-z0-9])")


SIGNOFF_WORDS = {gate: _word(pattern) for gate, pattern in SIGNOFF_GATES.items()}
PROJECT_WORDS = {gate: _word(pattern) for gate, (pattern, _) in PROJECT_GATES.items()}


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


def gates_named(key: str) -> list[str]:
    """Accuracy gates that any part of a key names, as the rule reads them."""
    parts = key.lower().split(":")
    named = [gate for gate, word in SIGNOFF_WORDS.items() if any(word.search(part) for part in parts)]
    unbuilt = key.lower().startswith(UNBUILT)
    for gate, word in PROJECT_WORDS.items():
        if any(word.search(part) for part in parts):
            if not (unbuilt and PROJECT_GATES[gate][1] is None):
                named.append(gate)
    return named


def gate_rows(rows: list[Row]) -> list[tuple[Row, list[str]]]:
    return [(row, gates) for row in rows if (gates := gates_named(row.key))]


def check_pending(path: str | Path) -> list[Row]:
    rows = read_pending(path)
    bad = gate_rows(rows)
    if bad:
        listed = "; ".join(f"{path}:{row.line}: {row.key} names {', '.join(gates)}" for row, gates in bad)
        raise PendingError(f"accuracy gates may not stand on the pending list: {listed}")
    return rows
