# ---------------------------------------------------------------------------
# plan.py  Arc plans and bench of one cell
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from ..config import check_cells, check_corners
from ..errors import TavisError
from ..kit import open_kit
from ..liberty.header import read_header
from ..liberty.views import TABLE_KINDS, load_library
from ..logic.arcs import arcs_for_output
from ..spice.models import full_include, reduced_include
from ..spice.netlist import instantiated
from .decks import Bench
from .thresholds import Thresholds, load_unit, time_unit


class PlanError(TavisError, ValueError):
    pass


@dataclass
class ArcPlan:
    arc: object
    slews: np.ndarray
    loads: np.ndarray


@dataclass(frozen=True)
class Setting:
    kit: object
    reference: object
    header: object
    netlists: object


def prepare(config) -> Setting:
    """Kit, reference corner, header and netlists of a flow, each checked before any deck runs."""
    kit = open_kit(config.kit, config.library)
    check_corners(config, kit)
    reference = load_library(kit.liberty(config.reference))
    check_cells(config, kit, reference)
    return Setting(kit, reference, read_header(reference), config.netlists(kit))


def described(timing) -> dict:
    """A timing group as the arc builder takes it; absent optional items stay absent."""
    entry = {"related_pin": timing.related_pin, "timing_sense": timing.timing_sense}
    if timing.timing_type is not None:
        entry["timing_type"] = timing.timing_type
    if timing.when is not None:
        entry["when"] = timing.when
    return entry


def plan_cell(cell) -> tuple[str, list, list]:
    outputs = cell.outputs
    if len(outputs) != 1:
        raise PlanError(f"{cell.name} has {len(outputs)} outputs; only single-output cells are characterised")
    output = outputs[0]
    inputs = [pin.name for pin in cell.inputs]
    timings = output.timings
    arcs = arcs_for_output(output.function, output.name, inputs, [described(timing) for timing in timings])

    plans = []
    for timing, arc in zip(timings, arcs):
        first = timing.table(TABLE_KINDS[0])
        for kind in TABLE_KINDS[1:]:
            table = timing.table(kind)
            if not (np.array_equal(table.index_1, first.index_1) and np.array_equal(table.index_2, first.index_2)):
                raise PlanError(f"{cell.name} {arc.related_pin}: {kind} and {TABLE_KINDS[0]} have different indices")
        plans.append(ArcPlan(arc, np.array(first.index_1, dtype=float), np.array(first.index_2, dtype=float)))
    return output.name, inputs, plans


def bench_for(kit, netlists, cell, header, corner, models: str = "reduced") -> tuple[Bench, list]:
    output, inputs, plans = plan_cell(cell)
    netlists.ports(cell.name)
    netlist = netlists.path(cell.name)
    if models == "reduced":
        include = reduced_include(kit.models, corner.process, instantiated(netlist, cell.name))
    else:
        include = full_include(kit.models, corner.process)
    bench = Bench(kit, netlist, include, cell.name, tuple(inputs), output, corner,
                  header.normalized_driver_waveform,
                  Thresholds.from_header(header), time_unit(header.time_unit), load_unit(header.capacitive_load_unit))
    return bench, plans
