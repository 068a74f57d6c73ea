# ---------------------------------------------------------------------------
# bench.py  Parse and write timing against liberty-parser
# ---------------------------------------------------------------------------

import argparse
import gc
import resource
import sys
import tempfile
import time
from pathlib import Path

from .parser import parse_file
from .writer import write_file


def _peak_rss_mb():
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tavis.liberty.bench",
                                     description="Time a full Liberty parse and write.")
    parser.add_argument("file", type=Path)
    arguments = parser.parse_args(argv)

    # Fail before any timing if the reference parser is missing
    try:
        from liberty.parser import parse_liberty
    except ImportError:
        sys.exit("liberty-parser is not installed (pip install '.[test]')")

    # TAVIS parse and write
    start = time.perf_counter()
    library = parse_file(arguments.file)
    parse_seconds = time.perf_counter() - start

    with tempfile.TemporaryDirectory() as folder:
        start = time.perf_counter()
        write_file(library, Path(folder) / arguments.file.name)
        write_seconds = time.perf_counter() - start
    tavis_rss = _peak_rss_mb()
    del library
    gc.collect()

    # Reference parse, text read included as for TAVIS
    start = time.perf_counter()
    parse_liberty(arguments.file.read_text())
    reference_seconds = time.perf_counter() - start

    size = arguments.file.stat().st_size / 1e6
    rows = [
        ("file", f"{arguments.file.name} ({size:.1f} MB)"),
        ("tavis parse", f"{parse_seconds:.2f} s"),
        ("tavis write", f"{write_seconds:.2f} s"),
        ("liberty-parser parse", f"{reference_seconds:.2f} s"),
        ("speed ratio", f"{reference_seconds / parse_seconds:.2f}"),
        ("peak RSS after tavis", f"{tavis_rss:.0f} MB"),
        ("peak RSS overall", f"{_peak_rss_mb():.0f} MB"),
    ]
    for label, value in rows:
        print(f"{label:<22}{value}")


if __name__ == "__main__":
    main()
