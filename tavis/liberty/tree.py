# ---------------------------------------------------------------------------
# tree.py  Source-ordered Liberty groups and attributes
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

from .errors import LibertyError, NotFoundError, where

# --- Values ------------------------------------------------------------------

# Possessive throughout, because no part of a number list ever gives
# characters back, which cuts the scan of a long row by about a fifth
NUMBER_LIST = re.compile(
    r"\s*+[-+]?+(?:\d++(?:\.\d*+)?+|\.\d++)(?:[eE][-+]?+\d++)?+\s*+"
    r"(?:,\s*+[-+]?+(?:\d++(?:\.\d*+)?+|\.\d++)(?:[eE][-+]?+\d++)?+\s*+)*+"
)

TABLE_STRINGS = frozenset({"values", "index_1", "index_2", "index_3", "index_4"})

# Comments and white space as the grammar skips them, less continuations
LEADING_COMMENT = re.compile(r"(?:[ \t\f\r\n]+|/\*[\s\S]*?\*/|//[^\n]*)*+")


class Number(float):
    """A parsed number that remembers its source text."""

    __slots__ = ("text",)

    def __new__(cls, text):
        number = float.__new__(cls, text)
        number.text = str(text)
        return number

    def __repr__(self):
        return f"Number({self.text!r})"

    def __str__(self):
        return self.text


class Word(str):
    """Bare (unquoted) text: a name, a keyword or an expression."""

    __slots__ = ()

    def __repr__(self):
        return f"Word({str.__repr__(self)})"


def value_key(value):
    if isinstance(value, tuple):
        return tuple(value_key(item) for item in value)
    return type(value).__name__, getattr(value, "text", value)


def decode_numbers(strings, source, line):
    """Decode quoted number lists, one string a row, into a 2-D array."""
    rows = []
    for row, text in enumerate(strings):
        if type(text) is not str:
            raise LibertyError(f"{where(source, line)}: row {row + 1} is {text!r}, not a quoted number list")
        if not NUMBER_LIST.fullmatch(text):
            bad = next((item for item in text.split(",") if not NUMBER_LIST.fullmatch(item)), text)
            raise LibertyError(f"{where(source, line)}: bad number {bad.strip()!r} in row {row + 1}")
        numbers = [float(item) for item in text.split(",")]
        if not all(map(math.isfinite, numbers)):
            raise LibertyError(f"{where(source, line)}: number out of range in row {row + 1}")
        rows.append(numbers)
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise LibertyError(f"{where(source, line)}: table rows are empty or of unequal length")
    return np.array(rows)


# --- Attribute ---------------------------------------------------------------

class Attribute:
    """Simple (name : value) or complex (name(v1, v2, ...)) attribute."""

    __slots__ = ("name", "_value", "complex", "line", "source", "_numbers")

    def __init__(self, name, value, complex=False, line=0, source="<tree>"):
        self.name = name
        self.complex = complex
        self.line = line
        self.source = source
        self.value = value

    @property
    def value(self):
        return self._value

    @value.setter
    def value(self, value):
        if self.complex:
            value = tuple(value)
        self._value = value
        self._numbers = None

    values = value

    def numbers(self):
        """Quoted number lists as a 2-D array, decoded once."""
        if self._numbers is None:
            strings = self._value if self.complex else (self._value,)
            self._numbers = decode_numbers(strings, self.source, self.line)
        return self._numbers

    def __eq__(self, other):
        if not isinstance(other, Attribute):
            return NotImplemented
        return (self.name == other.name and self.complex == other.complex
                and value_key(self._value) == value_key(other._value))

    __hash__ = None

    def __repr__(self):
        return f"Attribute({self.name!r}, {self._value!r}, complex={self.complex}, line={self.line})"

    def copy(self):
        return Attribute(self.name, self._value, self.complex, self.line, self.source)


# --- Group -------------------------------------------------------------------

_REQUIRED = object()


class Group:
    """A named group with arguments and its items in source order."""

    # The leading comment is the text of comments ahead of a top-level
    # group in its file. It is not part of equality, as no other comment is.
    __slots__ = ("kind", "args", "items", "line", "source", "leading_comment")

    def __init__(self, kind, args=(), items=None, line=0, source="<tree>", leading_comment=None):
        self.kind = kind
        self.args = list(args)
        self.items = [] if items is None else items
        self.line = line
        self.source = source
        self.leading_comment = leading_comment

    @property
    def name(self):
        return str(self.args[0]) if self.args else None

    @property
    def where(self):
        return where(self.source, self.line)

    def label(self):
        return f"{self.kind} ({self.name})" if self.args else f"{self.kind} ()"

    def groups(self, kind=None):
        return [item for item in self.items
                if isinstance(item, Group) and (kind is None or item.kind == kind)]

    def attribute(self, name):
        for item in self.items:
            if isinstance(item, Attribute) and item.name == name:
                return item
        return None

    def get(self, name, missing=_REQUIRED):
        attribute = self.attribute(name)
        if attribute is not None:
            return attribute.value
        if missing is _REQUIRED:
            raise NotFoundError(f"{self.where}: {self.label()} has no attribute '{name}'")
        return missing

    def set(self, name, value, complex=False):
        """Replace the first attribute of that name in place, else append one."""
        for index, item in enumerate(self.items):
            if isinstance(item, Attribute) and item.name == name:
                self.items[index] = Attribute(name, value, complex, item.line, item.source)
                return self.items[index]
        attribute = Attribute(name, value, complex, 0, self.source)
        self.items.append(attribute)
        return attribute

    def remove(self, what):
        """Drop child groups of a kind, or every item a predicate accepts."""
        if isinstance(what, str):
            kind = what
            what = lambda item: isinstance(item, Group) and item.kind == kind
        kept = [item for item in self.items if not what(item)]
        removed = len(self.items) - len(kept)
        self.items[:] = kept
        return removed

    def find(self, kind, name):
        for item in self.items:
            if isinstance(item, Group) and item.kind == kind and item.name == name:
                return item
        raise NotFoundError(f"{self.where}: {self.label()} has no {kind} '{name}'")

    def copy(self):
        return Group(self.kind, self.args, [item.copy() for item in self.items], self.line, self.source,
                     self.leading_comment)

    def __eq__(self, other):
        if not isinstance(other, Group):
            return NotImplemented
        return (self.kind == other.kind and value_key(tuple(self.args)) == value_key(tuple(other.args))
                and self.items == other.items)

    __hash__ = None

    def __repr__(self):
        return f"Group({self.kind!r}, {self.args!r}, <{len(self.items)} items>, line={self.line})"
