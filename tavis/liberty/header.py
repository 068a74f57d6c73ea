# ---------------------------------------------------------------------------
# header.py  Library header record and driver waveform
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from .errors import HeaderError, LibertyError, RangeError, where
from .tree import Group
from .views import Library, Template

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)


# --- Driver waveform ---------------------------------------------------------

@dataclass(frozen=True, eq=False)
class DriverWaveform:
    """Normalized driver waveform: time (values) per slew (index_1) and normalized voltage (index_2)."""

    template: str
    name: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    # rows already interpolated, by slew; a build asks for each slew's row about a million times
    rows: dict = field(default_factory=dict, init=False, compare=False, repr=False)

    def _row(self, slew):
        if slew not in self.rows:
            row = self._interpolated_row(slew)
            row.flags.writeable = False
            self.rows[slew] = row
        return self.rows[slew]

    def _interpolated_row(self, slew):
        # Linear in slew between the two rows around it, and beyond the table
        # from its nearest interval, as STA extrapolates any table. Shipped
        # grids reach past the waveform's own index (buf_8 runs to 5 ns).
        slews = self.index_1
        if not np.isfinite(slew) or slew <= 0:
            raise RangeError(f"slew {slew} is not a positive number")
        upper = min(max(int(np.searchsorted(slews, slew, side="left")), 1), slews.size - 1)
        lower = upper - 1
        fraction = (slew - slews[lower]) / (slews[upper] - slews[lower])
        row = self.values[lower] + fraction * (self.values[upper] - self.values[lower])
        if row[0] < 0 or np.any(np.diff(row) <= 0):
            raise RangeError(f"slew {slew} gives a driver waveform that does not rise from time zero"
                             f" ({', '.join(f'{time:.4g}' for time in row)})")
        return row

    def points(self, slew):
        """(time, normalized voltage) at every index_2 point for this slew."""
        return [(float(time), float(voltage)) for time, voltage in zip(self._row(slew), self.index_2)]

    def time(self, slew, normalized_voltage):
        voltages = self.index_2
        if not voltages[0] <= normalized_voltage <= voltages[-1]:
            raise RangeError(f"normalized voltage {normalized_voltage} is outside the driver waveform"
                             f" table ({voltages[0]} to {voltages[-1]})")
        return float(np.interp(normalized_voltage, voltages, self._row(slew)))


# --- Header record -----------------------------------------------------------

@dataclass(frozen=True)
class OperatingConditions:
    process: float
    voltage: float
    temperature: float
    tree_type: str


@dataclass(frozen=True)
class Header:
    library: str

    time_unit: str
    voltage_unit: str
    current_unit: str
    capacitive_load_unit: tuple
    leakage_power_unit: str
    pulling_resistance_unit: str

    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float

    normalized_driver_waveform: DriverWaveform
    lu_table_templates: dict
    operating_conditions: dict
    default_operating_conditions: str
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    voltage_map: dict


# --- Reading -----------------------------------------------------------------

def _simple(group, name):
    attribute = group.attribute(name)
    if attribute is None:
        raise HeaderError(f"{group.where}: {group.label()} has no '{name}'")
    if attribute.complex:
        raise HeaderError(f"{group.where}: '{name}' of {group.label()} must be a simple attribute")
    return attribute.value


def _number(group, name):
    value = _simple(group, name)
    if isinstance(value, str):
        raise HeaderError(f"{group.where}: '{name}' of {group.label()} is {value!r}, not a number")
    return float(value)


def _text(group, name):
    value = _simple(group, name)
    if not isinstance(value, str):
        raise HeaderError(f"{group.where}: '{name}' of {group.label()} is {value!r}, not text")
    return str(value)


def _only_group(library, kind):
    groups = library.groups(kind)
    if len(groups) != 1:
        raise HeaderError(f"{library.where}: library holds {len(groups)} '{kind}' groups, expected one")
    return groups[0]


def _driver_waveform(library):
    group = _only_group(library, "normalized_driver_waveform")
    arrays = {}
    for name in ("index_1", "index_2", "values"):
        attribute = group.attribute(name)
        if attribute is None:
            raise HeaderError(f"{group.where}: normalized_driver_waveform has no '{name}'")
        try:
            arrays[name] = attribute.numbers()
        except LibertyError as error:
            raise HeaderError(str(error)) from None
    slews, voltages, values = arrays["index_1"][0], arrays["index_2"][0], arrays["values"]

    if values.shape != (slews.size, voltages.size):
        raise HeaderError(f"{group.where}: normalized_driver_waveform values are {values.shape},"
                          f" index_1 and index_2 give ({slews.size}, {voltages.size})")
    for name, index in (("index_1", slews), ("index_2", voltages)):
        if index.size < 2 or not np.all(np.diff(index) > 0):
            raise HeaderError(f"{group.where}: normalized_driver_waveform {name} must rise through two or more points")
    return DriverWaveform(group.name, _text(group, "driver_waveform_name"), slews, voltages, values)


def _operating_conditions(library):
    conditions = {}
    for group in library.groups("operating_conditions"):
        conditions[group.name] = OperatingConditions(
            _number(group, "process"), _number(group, "voltage"),
            _number(group, "temperature"), _text(group, "tree_type"))
    if not conditions:
        raise HeaderError(f"{library.where}: library has no 'operating_conditions'")
    return conditions


def _templates(library):
    templates = {}
    for group in library.groups("lu_table_template"):
        try:
            templates[group.name] = Template.from_group(group)
        except LibertyError as error:
            raise HeaderError(str(error)) from None
    if not templates:
        raise HeaderError(f"{library.where}: library has no 'lu_table_template'")
    return templates


def _voltage_map(library):
    voltages = {}
    for attribute in library.items:
        if type(attribute) is Group or attribute.name != "voltage_map":
            continue
        value = attribute.value
        if not attribute.complex or len(value) != 2 or isinstance(value[1], str):
            raise HeaderError(f"{where(library.source, attribute.line)}: voltage_map needs (name, volts),"
                              f" got {value!r}")
        voltages[str(value[0])] = float(value[1])
    if not voltages:
        raise HeaderError(f"{library.where}: library has no 'voltage_map'")
    return voltages


def _capacitive_load_unit(library):
    attribute = library.attribute("capacitive_load_unit")
    if attribute is None:
        raise HeaderError(f"{library.where}: library has no 'capacitive_load_unit'")
    value = attribute.value
    if not attribute.complex or len(value) != 2 or isinstance(value[0], str) or not isinstance(value[1], str):
        raise HeaderError(f"{where(library.source, attribute.line)}: capacitive_load_unit needs (value, unit),"
                          f" got {value!r}")
    return float(value[0]), str(value[1])


def read_header(library):
    """Header record of a library. Every item must be present in the file."""
    group = library.group if isinstance(library, Library) else library
    if not isinstance(group, Group) or group.kind != "library":
        raise HeaderError(f"expected a library group, got {group!r}")

    conditions = _operating_conditions(group)
    default = _text(group, "default_operating_conditions")
    if default not in conditions:
        raise HeaderError(f"{group.where}: default_operating_conditions '{default}' names no"
                          f" operating_conditions group")

    return Header(
        library=group.name,
        **{name: _text(group, name) for name in UNITS},
        capacitive_load_unit=_capacitive_load_unit(group),
        **{name: _number(group, name) for name in THRESHOLDS},
        slew_derate_from_library=_number(group, "slew_derate_from_library"),
        normalized_driver_waveform=_driver_waveform(group),
        lu_table_templates=_templates(group),
        operating_conditions=conditions,
        default_operating_conditions=default,
        nom_process=_number(group, "nom_process"),
        nom_voltage=_number(group, "nom_voltage"),
        nom_temperature=_number(group, "nom_temperature"),
        voltage_map=_voltage_map(group),
    )


# Fields of the header command; the templates and the driver waveform run to pages
def header_lines(header: Header) -> list[str]:
    return [f"{name:34s} {value}" for name, value in header.__dict__.items()
            if name not in ("lu_table_templates", "normalized_driver_waveform")]
