# ---------------------------------------------------------------------------
# write.py  Characterised corner as Liberty on the shipped header
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from .errors import TavisError
from .liberty.tree import Attribute, Group, Word
from .liberty.views import TABLE_KINDS, Library, Template
from .liberty.writer import format_number, write_file

DROPPED_GROUPS = {"internal_power", "leakage_power"}
DROPPED_ATTRIBUTES = {"cell_leakage_power"}


# Table entries keep seven significant digits, far finer than the
# characteriser's own 1 % and free of subtraction noise in the last places.
DIGITS = 7

# library attribute of a corner outside the anchors' temperatures
EXTRAPOLATION = "tavis_model_extrapolation"


class WriteError(TavisError, RuntimeError):
    pass


@dataclass
class ArcTables:
    related_pin: str
    timing_sense: str
    slews: np.ndarray
    loads: np.ndarray
    tables: dict


@dataclass
class CellTables:
    """Everything written into one cell: its arcs' tables and its input capacitances."""
    cell: str
    output: str
    arcs: list
    capacitance: dict

    @classmethod
    def from_record(cls, cell: str, entry: dict) -> "CellTables":
        arcs = [ArcTables(arc["related_pin"], arc["timing_sense"], np.array(arc["index_1"], dtype=float),
                          np.array(arc["index_2"], dtype=float),
                          {kind: np.array(arc["tables"][kind], dtype=float) for kind in TABLE_KINDS})
                for arc in entry["arcs"]]
        return cls(cell, entry["output"], arcs, entry["capacitance"])


def significant(values):
    if isinstance(values, float):
        return float(f"{values:.{DIGITS}g}")
    return [[float(f"{value:.{DIGITS}g}") for value in row] for row in values]


def library_name(library: str, corner) -> str:
    return f"{library}__{corner.name}__tavis"


def set_corner(library: Library, name: str, corner) -> None:
    group = library.group
    library.rename(name)

    conditions = group.groups("operating_conditions")
    if len(conditions) != 1:
        raise WriteError(f"the reference header holds {len(conditions)} operating_conditions groups, expected one")
    condition = conditions[0]
    condition.args[0] = corner.name
    condition.set("voltage", corner.vdd)
    condition.set("temperature", corner.temp)
    group.set("default_operating_conditions", corner.name)
    group.set("nom_voltage", corner.vdd)
    group.set("nom_temperature", corner.temp)

    # Supplies follow the corner and grounds stay at 0 V.
    for item in group.items:
        if type(item) is not Group and item.name == "voltage_map" and item.complex:
            rail, volts = item.value
            if float(volts) != 0.0:
                item.value = [rail, corner.vdd]


def strip_power(cell: Group) -> None:
    cell.items = [item for item in cell.items
                  if not (type(item) is Group and item.kind in DROPPED_GROUPS)
                  and not (type(item) is not Group and item.name in DROPPED_ATTRIBUTES)]
    for child in cell.items:
        if type(child) is Group:
            strip_power(child)


def fill_cell(cell_view, job: CellTables) -> None:
    strip_power(cell_view.group)
    output = cell_view.pin(job.output)
    timings = output.timings
    if len(timings) != len(job.arcs):
        raise WriteError(f"{cell_view.name}: {len(timings)} timing groups, {len(job.arcs)} arcs characterised")
    for arc_index, (timing, arc) in enumerate(zip(timings, job.arcs)):
        if timing.related_pin != arc.related_pin or timing.timing_sense != arc.timing_sense:
            raise WriteError(f"{cell_view.name}: timing group {arc_index} is {timing.related_pin} "
                             f"{timing.timing_sense}, characterised {arc.related_pin} {arc.timing_sense}")
        for kind in TABLE_KINDS:
            values = significant(arc.tables[kind])
            timing.table(kind).replace(arc.slews, arc.loads, values)
    for pin, by_edge in job.capacitance.items():
        group = cell_view.pin(pin).group
        rise, fall = significant(by_edge["rise"]), significant(by_edge["fall"])
        group.set("capacitance", significant((rise + fall) / 2))
        group.set("rise_capacitance", rise)
        group.set("fall_capacitance", fall)
    for pin in cell_view.inputs:
        if pin.name not in job.capacitance:
            raise WriteError(f"{cell_view.name}: input {pin.name} has no measured capacitance")


def fit_templates(written: Library) -> None:
    """Give each table whose index sizes differ from its template a template of its own sizes.

    ABC's Liberty reader asserts that a table's own index has as many
    points as its template's, so a refined table cannot keep
    the kit's template. The copy is named for its sizes and placed after
    the template it was copied from.
    """
    group = written.group
    templates = {item.name: item for item in group.groups("lu_table_template")}
    sizes_of = {name: tuple(index.size for index in Template.from_group(item).indices)
                for name, item in templates.items()}
    made: dict = {}
    for cell in written.cells.values():
        for pin in cell.pins.values():
            for timing in pin.timings:
                for table in timing.tables.values():
                    name = table.group.args[0] if table.group.args else None
                    if name not in templates:
                        continue
                    sizes = (table.index_1.size, table.index_2.size)
                    if sizes_of[name] == sizes:
                        continue
                    own = f"{name}__{sizes[0]}x{sizes[1]}"
                    if own not in made:
                        copy = templates[name].copy()
                        copy.args[0] = own
                        for axis, index in (("index_1", table.index_1), ("index_2", table.index_2)):
                            copy.set(axis, [", ".join(format_number(value) for value in index)], complex=True)
                        group.items.insert(group.items.index(templates[name]) + 1, copy)
                        made[own] = copy
                    table.group.args[0] = own


def flag_extrapolation(written: Library, reason: str) -> None:
    """Say in the library itself that its corner lies outside the anchors."""
    group = written.group
    place = next(index for index, item in enumerate(group.items)
                 if type(item) is not Group and item.name == "default_operating_conditions")
    group.items[place:place] = [
        Attribute("define", [Word(EXTRAPOLATION), Word("library"), Word("string")], complex=True),
        Attribute(EXTRAPOLATION, reason)]


def write_corner(reference: Library, library: str, corner, cells: list, path, comment: str,
                 extrapolation: str | None = None) -> Library:
    written = reference.subset([tables.cell for tables in cells])
    set_corner(written, library_name(library, corner), corner)
    for tables in cells:
        fill_cell(written.cell(tables.cell), tables)
    fit_templates(written)
    if extrapolation:
        flag_extrapolation(written, extrapolation)
        comment += f"\nModel extrapolation: {extrapolation}."
    write_file(written.group, path, comment)
    return written
