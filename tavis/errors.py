# ---------------------------------------------------------------------------
# errors.py  Base of every error reported to the user
# ---------------------------------------------------------------------------


class TavisError(Exception):
    """A fault of an input, a file or a run, reported as one line."""
