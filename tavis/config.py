# ---------------------------------------------------------------------------
# config.py  Flow configuration: kit, cells and corners
# ---------------------------------------------------------------------------
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from .errors import TavisError
from .liberty.errors import NotFoundError
from .scale.model import STEPS, TEMPERATURE_STEP
from .spice.netlist import KINDS, NetlistError, Netlists

KEYS = {"kit", "library", "reference", "output", "cells", "corner"}
OPTIONAL = {"netlist": "extracted", "extracted": "build/extracted"}
CORNER_KEYS = {"name", "process", "vdd", "temp"}
CORNER_OPTIONAL = {"held_out", "left_out", "write"}
ANCHOR_KEYS = {"cells", "process", "vdd", "temp"}
POINT_KEYS = {"corner", "cell", "related_pin", "slew", "load"}
ANCHOR_OPTIONAL = {"step"}

# The kit's device models are qualified from -40 C to 125 C, so a direct run
# outside that span is refused.
TEMPERATURE_SPAN = (-40.0, 125.0)
ABSOLUTE_ZERO = -273.15

CORNER_TABLE = re.compile(r"[ \t]*\[\[[ \t]*corner[ \t]*\]\]")

# Python 3.11's TOMLDecodeError has no line attribute, only this ending of its
# message; a message of another form is printed whole, naming the file.
SYNTAX_PLACE = re.compile(r"(.*) \(at (?:line (\d+), column (\d+)|end of document)\)", re.DOTALL)


class ConfigError(TavisError, ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner_name(process: str, vdd: float, temp: float) -> str:
    """The kit's way of naming a corner: tt_n40C_1v00 is tt at 1.00 V and -40 C."""
    degrees = round(temp)
    millivolts = round(vdd * 1000)
    if degrees != temp or millivolts % 10:
        raise ConfigError(f"{vdd:g} V, {temp:g} C has no corner name: whole degrees and 10 mV steps only")
    place = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return f"{process}_{place}C_{millivolts // 1000}v{millivolts % 1000 // 10:02d}"


@dataclass(frozen=True)
class Listed:
    """A point off the index points that the flow runs and judges at every build, by slew and load in the
    library's units."""
    corner: str
    cell: str
    related_pin: str
    slew: float
    load: float


@dataclass(frozen=True)
class Config:
    path: Path
    kit: str
    library: str
    reference: str
    output: Path
    cells: tuple
    corners: tuple
    netlist: str = OPTIONAL["netlist"]
    extracted: Path = Path(OPTIONAL["extracted"])
    anchors: tuple = ()
    anchor_cells: tuple = ()
    refinement: Path | None = None
    held_out: frozenset = frozenset()
    left_out: dict = field(default_factory=dict)
    unwritten: frozenset = frozenset()
    step: str = TEMPERATURE_STEP
    points: tuple = ()

    def netlists(self, kit) -> Netlists:
        return Netlists(self.netlist, kit.netlist, self.extracted)

    def scaled(self, short: str) -> bool:
        """A cell with anchors is written by the scaler at every corner."""
        return short in self.anchor_cells

    def anchored(self, corner: Corner, short: str) -> bool:
        """Whether a cell at a corner is one of the anchors."""
        place = (corner.process, corner.vdd, corner.temp)
        return self.scaled(short) and any((anchor.process, anchor.vdd, anchor.temp) == place
                                          for anchor in self.anchors)

    def corner_cells(self, corner: Corner) -> tuple:
        """Cells a corner can hold: a held-out corner holds only scaled cells."""
        if corner.name in self.held_out:
            return tuple(short for short in self.cells if self.scaled(short))
        return self.cells

    def written_cells(self, corner: Corner) -> tuple:
        """Cells written at a corner: those it can hold, less the ones whose model misses there.

        A corner with write = false writes none, though its cells are still
        compared where it is held out.
        """
        if corner.name in self.unwritten:
            return ()
        missed = self.left_out.get(corner.name, ())
        return tuple(short for short in self.corner_cells(corner) if short not in missed)

    def characterised(self) -> list[tuple[Corner, tuple]]:
        """Every corner run directly with its cells, in the order written corners, then anchors.

        A configured corner runs every cell it can hold, scaled ones too, so
        that its points between index points are run directly; a held-out
        corner holds only cells with anchors, and is run for comparison. A
        written corner outside the models' temperatures runs only its cells
        without anchors, and a held-out one its cells, both of which
        check_corners then refuses. An anchor at a configured
        corner's process, supply and temperature is that corner.
        """
        runs = {}
        for corner in self.corners:
            wanted = {short for short in self.corner_cells(corner)
                      if qualified(corner) or corner.name in self.held_out or not self.scaled(short)}
            runs[(corner.process, corner.vdd, corner.temp)] = (corner, wanted)
        for anchor in self.anchors:
            place = (anchor.process, anchor.vdd, anchor.temp)
            corner, wanted = runs.get(place, (anchor, set()))
            runs[place] = (corner, wanted | set(self.anchor_cells))
        return [(corner, tuple(short for short in self.cells if short in wanted))
                for corner, wanted in runs.values() if wanted]

    def records(self) -> list[Path]:
        """The record of every corner run directly, in the order of characterised()."""
        return [Path(self.output) / "char" / f"{corner.name}.json" for corner, _ in self.characterised()]


def qualified(corner: Corner) -> bool:
    """Whether a corner lies where the kit's device models are qualified, so that it can be run directly."""
    low, high = TEMPERATURE_SPAN
    return low <= corner.temp <= high


def _line(text: str, value: str) -> int:
    """Line of the first quoted occurrence of a value, else 0."""
    match = re.search(rf'"{re.escape(value)}"', text)
    return text.count("\n", 0, match.start()) + 1 if match else 0


def _where(path: Path, text: str, value: str) -> str:
    line = _line(text, value)
    return f"{path}:{line}" if line else str(path)


def _corner_line(text: str, index: int, key: str) -> int:
    """Line of "key =" in the index-th [[corner]] table (from 0), else 0."""
    setting = re.compile(rf"[ \t]*{re.escape(key)}[ \t]*=")
    corner = -1
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("["):
            inside = CORNER_TABLE.match(line) is not None
            if inside:
                corner += 1
        elif inside and corner == index and setting.match(line):
            return number
    return 0


def _corner_header(text: str, index: int) -> int:
    """Line of the index-th [[corner]] header (from 0), else 0."""
    headers = [number for number, line in enumerate(text.splitlines(), 1) if CORNER_TABLE.match(line)]
    return headers[index] if index < len(headers) else 0


def _corner_where(path: Path, text: str, index: int, key: str) -> str:
    """FILE:LINE of key in the index-th corner, else of that corner's header, else FILE."""
    line = _corner_line(text, index, key) or _corner_header(text, index)
    return f"{path}:{line}" if line else str(path)


def _syntax_error(path: Path, text: str, error: tomllib.TOMLDecodeError) -> str:
    match = SYNTAX_PLACE.fullmatch(str(error))
    if not match:
        return f"{path}: {error}"
    message, line, column = match.groups()
    if line is None:
        return f"{path}:{max(1, len(text.splitlines()))}: {message} at the end of the file"
    return f"{path}:{line}: {message} at column {column}"


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load_config(path: str | Path) -> Config:
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path} is missing")
    text = path.read_text(errors="replace")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(_syntax_error(path, text, error)) from None
    unknown = set(data) - KEYS - set(OPTIONAL) - {"anchors", "refinement", "point"}
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)}")
    missing = KEYS - set(data)
    if missing:
        raise ConfigError(f"{path}: missing {sorted(missing)}")
    data = OPTIONAL | data
    for key in ("kit", "library", "reference", "output", *OPTIONAL):
        if not isinstance(data[key], str) or not data[key]:
            raise ConfigError(f"{_where(path, text, str(data[key]))}: {key} must be a name, not {data[key]!r}")
    if data["netlist"] not in KINDS:
        raise ConfigError(f"{_where(path, text, data['netlist'])}: netlist {data['netlist']!r} is none of "
                          f"{', '.join(KINDS)}")

    # corners
    if not isinstance(data["corner"], list) or not data["corner"]:
        raise ConfigError(f"{path}: no [[corner]] tables")
    corners, held_out, left_out, unwritten = [], [], {}, []
    for index, entry in enumerate(data["corner"]):
        name = entry.get("name", "?")
        if not CORNER_KEYS <= set(entry) <= CORNER_KEYS | CORNER_OPTIONAL:
            raise ConfigError(f"{_corner_where(path, text, index, 'name')}: corner {name} needs exactly "
                              f"{sorted(CORNER_KEYS)}, and may have {sorted(CORNER_OPTIONAL)}")
        if not isinstance(entry.get("held_out", False), bool):
            raise ConfigError(f"{_corner_where(path, text, index, 'held_out')}: corner {name}: held_out must be "
                              f"true or false, not {entry['held_out']!r}")
        if entry.get("held_out"):
            held_out.append((index, entry["name"]))
        missed = entry.get("left_out", [])
        if not isinstance(missed, list) or not all(isinstance(short, str) and short for short in missed):
            raise ConfigError(f"{_corner_where(path, text, index, 'left_out')}: corner {name}: left_out must be a "
                              f"list of cells, not {missed!r}")
        if missed:
            left_out[entry["name"]] = (index, tuple(missed))
        if not isinstance(entry.get("write", True), bool):
            raise ConfigError(f"{_corner_where(path, text, index, 'write')}: corner {name}: write must be true or "
                              f"false, not {entry['write']!r}")
        if entry.get("write") is False:
            unwritten.append(entry["name"])
        for key in ("name", "process"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise ConfigError(f"{_corner_where(path, text, index, key)}: corner {name}: {key} must be a "
                                  f"name, not {entry[key]!r}")
        for key in ("vdd", "temp"):
            if not _is_number(entry[key]):
                raise ConfigError(f"{_corner_where(path, text, index, key)}: corner {name}: {key} must be a "
                                  f"number, not {entry[key]!r}")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))

    # corner names
    seen = set()
    for index, corner in enumerate(corners):
        if corner.name in seen:
            raise ConfigError(f"{_corner_where(path, text, index, 'name')}: corner name {corner.name} is repeated")
        seen.add(corner.name)

    # cells
    cells = data["cells"]
    if not isinstance(cells, list) or not cells:
        raise ConfigError(f"{path}: no cells")
    for cell in cells:
        if not isinstance(cell, str) or not cell:
            raise ConfigError(f"{path}: cell {cell!r} is not a cell name")

    anchors, anchor_cells, step = _anchors(path, text, data.get("anchors"), cells)
    _check_held_out(path, text, corners, held_out, anchors)
    for name, (index, missed) in left_out.items():
        held = [short for short in cells if short in anchor_cells] if name in {n for _, n in held_out} else cells
        for short in missed:
            if short not in held:
                raise ConfigError(f"{_corner_where(path, text, index, 'left_out')}: corner {name}: left_out {short} "
                                  f"is not a cell of this corner")
    refinement = data.get("refinement")
    if refinement is not None and (not isinstance(refinement, str) or not refinement):
        raise ConfigError(f"{_where(path, text, str(refinement))}: refinement must be a file name, not "
                          f"{refinement!r}")
    config = Config(path, data["kit"], data["library"], data["reference"], Path(data["output"]), tuple(cells),
                    tuple(corners), data["netlist"], Path(data["extracted"]), anchors, anchor_cells,
                    Path(refinement) if refinement else None, frozenset(name for _, name in held_out),
                    {name: missed for name, (_, missed) in left_out.items()}, frozenset(unwritten), step)
    return replace(config, points=_points(path, data.get("point", []), config))


def _points(path: Path, entries, config: Config) -> tuple:
    """Listed points: a configured corner, a cell it holds, a pin, and a positive slew and load."""
    if not isinstance(entries, list):
        raise ConfigError(f"{path}: point must be [[point]] tables")
    corners = {corner.name: corner for corner in config.corners}
    points = []
    for entry in entries:
        if not isinstance(entry, dict):
            raise ConfigError(f"{path}: point must be [[point]] tables, not {entry!r}")
        where = f"{path}: [[point]] {entry.get('corner', '?')} {entry.get('cell', '?')}"
        if set(entry) != POINT_KEYS:
            raise ConfigError(f"{where}: a point needs exactly {sorted(POINT_KEYS)}")
        corner = corners.get(entry["corner"])
        if corner is None:
            raise ConfigError(f"{where}: {entry['corner']!r} is no configured corner")
        if entry["cell"] not in config.corner_cells(corner):
            raise ConfigError(f"{where}: {entry['cell']!r} is not a cell of {corner.name}")
        if not isinstance(entry["related_pin"], str) or not entry["related_pin"]:
            raise ConfigError(f"{where}: related_pin must be a pin name, not {entry['related_pin']!r}")
        for key in ("slew", "load"):
            if not _is_number(entry[key]) or not entry[key] > 0:
                raise ConfigError(f"{where}: {key} must be a positive number, not {entry[key]!r}")
        points.append(Listed(corner.name, entry["cell"], entry["related_pin"], float(entry["slew"]),
                             float(entry["load"])))
    return tuple(points)


def _check_held_out(path: Path, text: str, corners: list, held_out: list, anchors: tuple) -> None:
    """A held-out corner lies inside the anchors' supply span and is none of them."""
    for index, name in held_out:
        corner = corners[index]
        where = _corner_where(path, text, index, "held_out")
        if not anchors:
            raise ConfigError(f"{where}: corner {name} is held out, but there are no [anchors] to scale from")
        low, high = min(anchor.vdd for anchor in anchors), max(anchor.vdd for anchor in anchors)
        if not low <= corner.vdd <= high:
            raise ConfigError(f"{_corner_where(path, text, index, 'vdd')}: held-out corner {name} at {corner.vdd:g} V "
                              f"is outside the anchors' span, {low:g} V to {high:g} V")
        for anchor in anchors:
            if (anchor.process, anchor.vdd, anchor.temp) == (corner.process, corner.vdd, corner.temp):
                raise ConfigError(f"{where}: held-out corner {name} is the anchor {anchor.name}")


def _anchor_where(path: Path, text: str, key: str) -> str:
    """FILE:LINE of "key =" in the [anchors] table, else FILE."""
    setting = re.compile(rf"[ \t]*{re.escape(key)}[ \t]*=")
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("["):
            inside = re.match(r"[ \t]*\[[ \t]*anchors[ \t]*\]", line) is not None
        elif inside and setting.match(line):
            return f"{path}:{number}"
    return str(path)


def _anchors(path: Path, text: str, table, cells: list) -> tuple[tuple, tuple, str]:
    """Anchor corners, every supply at every temperature, the cells run at them and the step along 1/T."""
    if table is None:
        return (), (), TEMPERATURE_STEP
    if not isinstance(table, dict) or not ANCHOR_KEYS <= set(table) <= ANCHOR_KEYS | ANCHOR_OPTIONAL:
        raise ConfigError(f"{_anchor_where(path, text, 'cells')}: [anchors] needs exactly {sorted(ANCHOR_KEYS)}, "
                          f"and may have {sorted(ANCHOR_OPTIONAL)}")
    step = table.get("step", TEMPERATURE_STEP)
    if step not in STEPS:
        raise ConfigError(f"{_anchor_where(path, text, 'step')}: anchor step {step!r} is none of "
                          f"{', '.join(STEPS)}")
    process = table["process"]
    if not isinstance(process, str) or not process:
        raise ConfigError(f"{_anchor_where(path, text, 'process')}: anchor process must be a name, not {process!r}")
    lists = {}
    for key in ("cells", "vdd", "temp"):
        values = table[key]
        where = _anchor_where(path, text, key)
        if not isinstance(values, list) or not values:
            raise ConfigError(f"{where}: anchor {key} must be a list of one or more")
        if len(set(values)) != len(values):
            raise ConfigError(f"{where}: anchor {key} repeats a value")
        for value in values:
            good = value in cells if key == "cells" else _is_number(value)
            if not good:
                wanted = "a cell of cells" if key == "cells" else "a number"
                raise ConfigError(f"{where}: anchor {key} {value!r} is not {wanted}")
        lists[key] = values
    anchors = []
    for vdd in lists["vdd"]:
        for temp in lists["temp"]:
            try:
                name = corner_name(process, float(vdd), float(temp))
            except ConfigError as error:
                raise ConfigError(f"{_anchor_where(path, text, 'vdd')}: {error}") from None
            anchors.append(Corner(name, process, float(vdd), float(temp)))
    return tuple(anchors), tuple(lists["cells"]), step


def check_corners(config: Config, kit) -> None:
    """Refuse a corner that the kit cannot run, before any deck."""
    text = config.path.read_text(errors="replace")
    highest = kit.highest_supply()
    sections = kit.model_sections()
    low, high = TEMPERATURE_SPAN
    placed = [(corner, {key: f"{_corner_where(config.path, text, index, key)}: corner {corner.name}"
                        for key in ("vdd", "process", "temp")}) for index, corner in enumerate(config.corners)]
    placed += [(anchor, {key: f"{_anchor_where(config.path, text, key)}: anchor {anchor.name}"
                         for key in ("vdd", "process", "temp")}) for anchor in config.anchors]
    run = {corner.name for corner, _ in config.characterised()}
    for corner, where in placed:
        if not corner.vdd > 0:
            raise ConfigError(f"{where['vdd']}: supply {corner.vdd:g} V is not above 0 V")
        if corner.vdd > highest:
            raise ConfigError(f"{where['vdd']}: supply {corner.vdd:g} V is above {highest:g} V, the highest "
                              f"supply of the shipped {kit.library} corners")
        if corner.process not in sections:
            raise ConfigError(f"{where['process']}: process {corner.process!r} names no section of {kit.models} "
                              f"({', '.join(sections)})")
        if corner.temp <= ABSOLUTE_ZERO:
            raise ConfigError(f"{where['temp']}: {corner.temp:g} C is not above absolute zero")
        if corner.name in run and not qualified(corner):
            raise ConfigError(f"{where['temp']}: {corner.temp:g} C is outside {low:g} C to {high:g} C, where the "
                              f"kit's device models are qualified, so it is not run directly")

    # anchor cells are written at every corner from anchors of one process
    if config.anchor_cells:
        process = config.anchors[0].process
        for index, corner in enumerate(config.corners):
            if corner.process != process:
                raise ConfigError(f"{_corner_where(config.path, text, index, 'process')}: corner {corner.name} is "
                                  f"{corner.process}, but its anchor cells have anchors of {process} only")


def check_cells(config: Config, kit, reference) -> None:
    """Refuse a cell missing from the reference corner or its netlist."""
    text = config.path.read_text(errors="replace")
    netlists = config.netlists(kit)
    for short in config.cells:
        cell = kit.cell(short)
        where = _where(config.path, text, short)
        try:
            reference.cell(cell)
            netlists.ports(cell)
        except (NotFoundError, NetlistError) as error:
            raise ConfigError(f"{where}: cell {short}: {error}") from None
