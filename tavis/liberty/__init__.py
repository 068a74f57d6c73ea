# ---------------------------------------------------------------------------
# __init__.py  Liberty reader, views and writer
# ---------------------------------------------------------------------------

from .errors import HeaderError, LibertyError, NotFoundError, RangeError
from .header import DriverWaveform, Header, OperatingConditions, read_header
from .parser import parse_file, parse_text
from .tree import Attribute, Group, Number, Word
from .views import Cell, Library, Pin, Table, Template, Timing, load_library
from .writer import dumps, format_number, write_file

__all__ = [
    "Attribute", "Cell", "DriverWaveform", "Group", "Header", "HeaderError", "LibertyError",
    "Library", "NotFoundError", "Number", "OperatingConditions", "Pin", "RangeError", "Table",
    "Template", "Timing", "Word", "dumps", "format_number",
    "load_library", "parse_file", "parse_text", "read_header", "write_file",
]
