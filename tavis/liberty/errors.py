# ---------------------------------------------------------------------------
# errors.py  Liberty error types
# ---------------------------------------------------------------------------

from ..errors import TavisError


class LibertyError(TavisError):
    pass


class HeaderError(LibertyError):
    pass


class NotFoundError(LibertyError, KeyError):
    # KeyError would quote the message, so keep the plain text
    def __str__(self):
        return str(self.args[0]) if self.args else ""


class RangeError(LibertyError, ValueError):
    pass


def where(source, line):
    return f"{source}:{line}" if line else str(source)
