# ---------------------------------------------------------------------------
# library.py  Written corners from anchor and direct records
# ---------------------------------------------------------------------------
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..characterise.plan import prepare
from ..characterise.thresholds import Thresholds
from ..config import ABSOLUTE_ZERO, Corner, corner_name, load_config
from ..errors import TavisError
from ..write import CellTables, write_corner
from .corner import Anchors, read_anchors, read_corner_record, scale_cell
from .model import ScaleError


def read_record(config, corner: Corner) -> dict:
    return read_corner_record(config, corner, "corner")


def extrapolation(anchors: Anchors, temp: float) -> str | None:
    low, high = anchors.temps[0], anchors.temps[-1]
    if anchors.step == "polynomial":
        form = "the polynomial in 1/T through every anchor temperature"
    else:
        form = "the straight line in 1/T through the two end anchor temperatures"
    if temp < low:
        return f"{temp:g} C is below the anchors' lowest temperature, {low:g} C, and is reached by {form}"
    if temp > high:
        return f"{temp:g} C is above the anchors' highest temperature, {high:g} C, and is reached by {form}"
    return None


def steps(anchors: Anchors) -> str:
    return f"PCHIP in supply and {'the polynomial' if anchors.step == 'polynomial' else anchors.step} in 1/T"


def scaled_tables(anchors: Anchors, cell: str, corner: Corner, setting) -> CellTables:
    """A cell at a corner: an anchor's own tables there, else scaled from every anchor."""
    if corner.process != anchors.process:
        raise ScaleError(f"{corner.name}: process {corner.process}, but the anchors are {anchors.process}")
    if not corner.temp > ABSOLUTE_ZERO:
        raise ScaleError(f"{corner.name}: {corner.temp:g} C is not above absolute zero")
    low, high = anchors.span()
    if not low <= corner.vdd <= high:
        raise ScaleError(f"{corner.name}: supply {corner.vdd:g} V is outside the anchors' span, {low:g} V to "
                         f"{high:g} V")
    record = anchors.record(corner.vdd, corner.temp)
    if record is not None:
        if cell not in record:
            raise ScaleError(f"{cell} has no record at the anchor {corner.vdd:g} V, {corner.temp:g} C")
        return CellTables.from_record(cell, record[cell])
    header = setting.header
    return scale_cell(anchors, cell, corner.vdd, corner.temp, header.normalized_driver_waveform,
                      Thresholds.from_header(header))


def scaled_corner(config, setting, anchors: Anchors, corner: Corner, cells: list, path: Path) -> str | None:
    """Write the anchor cells at one requested corner; the extrapolation note, if any, is returned."""
    tables = [scaled_tables(anchors, setting.kit.cell(short), corner, setting) for short in cells]
    flag = extrapolation(anchors, corner.temp)
    comment = (f"Written by TAVIS (tavis scale {config.path}) from its own {anchors.version} anchor runs of the kit's "
               f"{config.kit}\n"
               f"{corner.process} models at {', '.join(f'{v:g}' for v in anchors.vdds)} V and "
               f"{', '.join(f'{t:g}' for t in anchors.temps)} C, scaled to {corner.vdd:g} V, {corner.temp:g} C\n"
               f"by {steps(anchors)}.\n"
               f"Header read from {config.library}__{config.reference}. No internal power or leakage.")
    path.parent.mkdir(parents=True, exist_ok=True)
    write_corner(setting.reference, config.library, corner, tables, path, comment, flag)
    return flag


def corner_tables(config, setting, anchors: Anchors | None, corner: Corner, cells) -> list[CellTables]:
    """The tables written for cells at a corner: scaled where a cell has anchors, else its direct runs."""
    direct = [short for short in cells if not config.scaled(short)]
    own = read_record(config, corner)["cells"] if direct else {}
    tables = []
    for short in cells:
        cell = setting.kit.cell(short)
        if config.scaled(short):
            tables.append(scaled_tables(anchors, cell, corner, setting))
        elif cell in own:
            tables.append(CellTables.from_record(cell, own[cell]))
        else:
            raise ScaleError(f"{corner.name}: {cell} has no direct run in its record")
    return tables


def write_corners(config, setting) -> dict:
    """Every configured corner: anchor cells scaled, the others from their own direct runs."""
    anchors = read_anchors(config) if config.anchors else None
    written = {}
    for corner in config.corners:
        cells = config.written_cells(corner)
        path = Path(config.output) / "lib" / f"{corner.name}.lib"
        if not cells:
            # every cell's model misses here; a file left from an earlier build must not pass for this one
            path.unlink(missing_ok=True)
            print(f"tavis: {corner.name} is left out: no cell of it is written", file=sys.stderr)
            continue
        tables = corner_tables(config, setting, anchors, corner, cells)
        at_anchor = anchors is not None and anchors.record(corner.vdd, corner.temp) is not None
        scaled = [short for short in cells if config.scaled(short) and not at_anchor]
        version = anchors.version if anchors is not None else read_record(config, corner).get("ngspice")
        where = f"at {corner.vdd:g} V, {corner.temp:g} C"
        if scaled and len(scaled) == len(cells):
            where = f"at the anchors, scaled to {corner.vdd:g} V, {corner.temp:g} C by {steps(anchors)}"
        elif scaled:
            where += f" and, for {', '.join(scaled)}, at the anchors scaled to this corner by {steps(anchors)}"
        comment = (f"Written by TAVIS (tavis build {config.path}) from its own {version} runs of the kit's\n"
                   f"{config.kit} {corner.process} models {where}")
        comment += (f", on {setting.netlists.describe()}.\n"
                    f"Header read from {config.library}__{config.reference}. No internal power or leakage.")
        flag = extrapolation(anchors, corner.temp) if scaled else None
        if flag:
            print(f"tavis: warning: {corner.name} is model extrapolation: {flag}", file=sys.stderr)
        path.parent.mkdir(parents=True, exist_ok=True)
        write_corner(setting.reference, config.library, corner, tables, path, comment, flag)
        written[corner.name] = path
    return written


# --- One scale command -------------------------------------------------------

@dataclass(frozen=True)
class Scaling:
    """Libraries one scale command wrote, by corner, and the time it took from reading the configuration."""
    written: dict
    flags: dict
    cells: int
    seconds: float

    def over(self, budget: float | None) -> bool:
        return budget is not None and self.seconds > budget


def one_place(vdd, temp) -> None:
    """A requested supply needs its temperature, and the other way round."""
    if (vdd is None) != (temp is None):
        raise TavisError("--vdd and --temp go together")


def requested_cells(config, corner: Corner) -> tuple:
    """Anchor cells of a one-off corner; at a configured corner's place its left-out cells stay out."""
    shorts = config.anchor_cells
    for known in config.corners:
        if (known.process, known.vdd, known.temp) == (corner.process, corner.vdd, corner.temp):
            written = config.written_cells(known)
            shorts = tuple(short for short in shorts if short in written)
            if not shorts:
                raise TavisError(f"{known.name} is configured not to be written: the model misses there "
                                 f"({config.path})")
    return shorts


def write_scaled(path, vdd=None, temp=None, name=None, out=None, clock=time.monotonic) -> Scaling:
    """Every configured corner, or the anchor cells at one requested supply and temperature.

    A request is named the kit's way unless a name is given, and is written
    to OUTPUT/scaled/NAME.lib unless a file is given.
    """
    started = clock()
    config = load_config(path)
    one_place(vdd, temp)
    setting = prepare(config)
    if vdd is None:
        written = write_corners(config, setting)
        return Scaling(written, {}, len(config.cells), clock() - started)

    anchors = read_anchors(config)
    process = config.anchors[0].process
    corner = Corner(name or corner_name(process, vdd, temp), process, vdd, temp)
    cells = requested_cells(config, corner)
    out = out or Path(config.output) / "scaled" / f"{corner.name}.lib"
    flag = scaled_corner(config, setting, anchors, corner, cells, out)
    return Scaling({corner.name: out}, {corner.name: flag} if flag else {}, len(cells), clock() - started)
