# ---------------------------------------------------------------------------
# csvfile.py  Checked rows and numbers of a CSV file
# ---------------------------------------------------------------------------
import csv
import math
from collections.abc import Iterator
from pathlib import Path


def filled_rows(path: str | Path, columns: tuple, fault: type) -> Iterator[tuple[str, dict]]:
    """Each row with its file and line; a missing file or column, or a row short of a value, raises fault."""
    path = Path(path)
    if not path.is_file():
        raise fault(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise fault(f"{path}: no column {', '.join(missing)}")
        for row in reader:
            where = f"{path}:{reader.line_num}"
            if None in row or any(row[column] in (None, "") for column in columns):
                raise fault(f"{where}: row does not fill the columns")
            yield where, row


def finite(where: str, column: str, text: str, fault: type) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise fault(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise fault(f"{where}: {column} {text!r} is not finite")
    return value
