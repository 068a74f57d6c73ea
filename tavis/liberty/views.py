# ---------------------------------------------------------------------------
# views.py  Typed library, cell, pin, timing and table views
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .errors import LibertyError, NotFoundError
from .parser import parse_file
from .tree import Group
from .writer import format_number

# delay and transition table of each output edge
TABLE_KINDS_BY_EDGE = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
TABLE_KINDS = (tuple(delay for delay, _ in TABLE_KINDS_BY_EDGE.values())
               + tuple(transition for _, transition in TABLE_KINDS_BY_EDGE.values()))
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")

def _number(group, name):
    value = group.get(name)
    if isinstance(value, (str, tuple)):
        raise LibertyError(f"{group.where}: '{name}' of {group.label()} is {value!r}, not a number")
    return float(value)


def _text(group, name):
    value = group.get(name, None)
    return None if value is None else str(value)


def _array(group, name):
    attribute = group.attribute(name)
    if attribute is None:
        raise NotFoundError(f"{group.where}: {group.label()} has no '{name}'")
    return attribute.numbers()[0]


# --- Templates ---------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class Template:
    name: str
    variables: tuple
    indices: tuple

    @classmethod
    def from_group(cls, group):
        variables = []
        indices = []
        for number in (1, 2, 3, 4):
            variable = group.get(f"variable_{number}", None)
            if variable is None:
                break
            variables.append(str(variable))
            if group.attribute(f"index_{number}") is not None:
                indices.append(_array(group, f"index_{number}"))
        if not variables:
            raise LibertyError(f"{group.where}: {group.label()} has no variable_1")
        return cls(group.name, tuple(variables), tuple(indices))


# --- Views -------------------------------------------------------------------

class _View:
    def __init__(self, group):
        self.group = group

    @property
    def name(self):
        return self.group.name


class Table(_View):
    """One lookup table, such as cell_rise ("del_1_7_7")."""

    @property
    def kind(self):
        return self.group.kind

    @property
    def template(self):
        return self.group.name

    @property
    def index_1(self):
        return _array(self.group, "index_1")

    @property
    def index_2(self):
        return _array(self.group, "index_2")

    @property
    def values(self):
        attribute = self.group.attribute("values")
        if attribute is None:
            raise NotFoundError(f"{self.group.where}: {self.group.label()} has no 'values'")
        return attribute.numbers()

    def replace(self, index_1, index_2, values):
        """Put new indices and values in place, rendered as the kit does."""
        index_1 = np.asarray(index_1, dtype=float)
        index_2 = np.asarray(index_2, dtype=float)
        values = np.asarray(values, dtype=float)
        if index_1.ndim != 1 or index_2.ndim != 1 or values.shape != (index_1.size, index_2.size):
            raise LibertyError(f"{self.group.where}: {self.kind} needs values of shape"
                               f" ({index_1.size}, {index_2.size}), got {values.shape}")
        if not (np.isfinite(index_1).all() and np.isfinite(index_2).all() and np.isfinite(values).all()):
            raise LibertyError(f"{self.group.where}: {self.kind} holds a non-finite number")

        def render(numbers):
            return ", ".join(format_number(number) for number in numbers)

        self.group.set("index_1", [render(index_1)], complex=True)
        self.group.set("index_2", [render(index_2)], complex=True)
        self.group.set("values", [render(row) for row in values], complex=True)


# --- Timing ------------------------------------------------------------------

class Timing(_View):
    """A timing group. Absent optional attributes read as None."""

    @property
    def related_pin(self):
        return str(self.group.get("related_pin"))

    @property
    def timing_sense(self):
        return _text(self.group, "timing_sense")

    @property
    def timing_type(self):
        return _text(self.group, "timing_type")

    @property
    def when(self):
        return _text(self.group, "when")

    @property
    def tables(self):
        return {item.kind: Table(item) for item in self.group.items
                if type(item) is Group and item.kind in TABLE_KINDS}

    def table(self, kind):
        for item in self.group.groups(kind):
            return Table(item)
        raise NotFoundError(f"{self.group.where}: timing of '{self.related_pin}' has no {kind} table")


# --- Pin ---------------------------------------------------------------------

class Pin(_View):
    @property
    def direction(self):
        return str(self.group.get("direction"))

    @property
    def function(self):
        return _text(self.group, "function")

    @property
    def capacitance(self):
        return _number(self.group, "capacitance")

    @property
    def rise_capacitance(self):
        return _number(self.group, "rise_capacitance")

    @property
    def fall_capacitance(self):
        return _number(self.group, "fall_capacitance")

    @property
    def max_capacitance(self):
        return _number(self.group, "max_capacitance")

    @property
    def timings(self):
        return [Timing(group) for group in self.group.groups("timing")]


# --- Cell --------------------------------------------------------------------

class Cell(_View):
    @property
    def area(self):
        return _number(self.group, "area")

    @property
    def pins(self):
        return {group.name: Pin(group) for group in self.group.groups("pin")}

    def pin(self, name):
        return Pin(self.group.find("pin", name))

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]

    def rename(self, new):
        self.group.args[0] = new
        return self


# --- Library -----------------------------------------------------------------

class Library(_View):
    def __init__(self, group):
        if not isinstance(group, Group) or group.kind != "library":
            if isinstance(group, Group):
                raise LibertyError(f"{group.where}: top group is '{group.kind}', not 'library'")
            raise LibertyError(f"expected a library group, got {group!r}")
        super().__init__(group)

    @property
    def cells(self):
        return {group.name: Cell(group) for group in self.group.groups("cell")}

    def cell(self, name):
        return Cell(self.group.find("cell", name))

    @property
    def templates(self):
        return {group.name: Template.from_group(group) for group in self.group.items
                if type(group) is Group and group.kind in TEMPLATE_KINDS}

    def subset(self, names):
        """A new library holding the header and the named cells, in source order."""
        wanted = set(names)
        for name in wanted:
            self.group.find("cell", name)
        items = [item.copy() for item in self.group.items
                 if not (type(item) is Group and item.kind == "cell" and item.name not in wanted)]
        return Library(Group("library", self.group.args, items, self.group.line, self.group.source,
                             self.group.leading_comment))

    def rename(self, new):
        self.group.args[0] = new
        return self


def load_library(path):
    return Library(parse_file(path))

