# ---------------------------------------------------------------------------
# corner.py  Cell tables at any corner from the anchor records
# ---------------------------------------------------------------------------
import hashlib
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..characterise.states import RecordError, arc_states
from ..liberty.views import TABLE_KINDS, TABLE_KINDS_BY_EDGE
from ..logic.arcs import EDGES
from ..write import ArcTables, CellTables
from .model import TEMPERATURE_STEP, ScaleError, scale_logarithm, scale_slews, slew_tables


@dataclass(frozen=True)
class Anchors:
    """Anchor records by (supply, temperature), every supply at every temperature, and the step along 1/T."""
    vdds: tuple
    temps: tuple
    records: dict
    version: str = ""
    process: str = ""
    step: str = TEMPERATURE_STEP
    paths: dict = field(default_factory=dict, compare=False)

    def span(self) -> tuple[float, float]:
        return self.vdds[0], self.vdds[-1]

    def record(self, vdd: float, temp: float) -> dict | None:
        return self.records.get((vdd, temp))


def built_from(config) -> dict:
    """What a record's tables depend on beyond its corner: the netlists, the added index points and the rule
    that chose its side states."""
    refinement = None
    if config.refinement is not None:
        refinement = hashlib.sha256(Path(config.refinement).read_bytes()).hexdigest()[:16]
    return {"netlist": config.netlist, "refinement": refinement, "side_states": "shared by the anchors"}


def read_corner_record(config, corner, what: str) -> dict:
    """A corner's record, refused when missing, garbled, of another corner or of another build."""
    path = Path(config.output) / "char" / f"{corner.name}.json"
    if not path.is_file():
        raise ScaleError(f"{what} {corner.name} has no record: {path} is missing (run tavis build {config.path})")
    try:
        record = json.loads(path.read_text())
        held = record["corner"]
        record["cells"].items()
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise ScaleError(f"{what} {corner.name}: {path} is not a corner record ({error})") from None
    if (held.get("process"), held.get("vdd"), held.get("temp")) != (corner.process, corner.vdd, corner.temp):
        raise ScaleError(f"{what} {corner.name}: {path} holds {held.get('process')} at {held.get('vdd')} V, "
                         f"{held.get('temp')} C")
    if record.get("build") != built_from(config):
        raise ScaleError(f"{what} {corner.name}: {path} was built from {record.get('build')}, this flow from "
                         f"{built_from(config)} (run tavis build {config.path})")
    return record


def read_anchors(config) -> Anchors:
    """Records of every anchor of a flow, each holding every anchor cell; a missing one fails by name."""
    if not config.anchors:
        raise ScaleError(f"{config.path}: no [anchors], so nothing can be scaled")
    records, versions, paths = {}, set(), {}
    for anchor in config.anchors:
        record = read_corner_record(config, anchor, "anchor")
        cells = record["cells"]
        records[(anchor.vdd, anchor.temp)] = cells
        paths[(anchor.vdd, anchor.temp)] = str(Path(config.output) / "char" / f"{anchor.name}.json")
        versions.add(str(record.get("ngspice")))
    if len(versions) != 1:
        raise ScaleError(f"the anchors of {config.path} were run by {', '.join(sorted(versions))}")
    vdds = tuple(sorted({anchor.vdd for anchor in config.anchors}))
    temps = tuple(sorted({anchor.temp for anchor in config.anchors}))
    return Anchors(vdds, temps, records, versions.pop(), config.anchors[0].process, config.step, paths)


def threshold_times(waveform, thresholds, slews: np.ndarray, edges: set) -> np.ndarray:
    """Time from the start of the input edge to the input threshold, for each slew."""
    found = {edge: np.array([waveform.time(slew, thresholds.input_fraction(edge)) for slew in slews])
             for edge in edges}
    if not found:
        raise ScaleError("no input edge is recorded for this table")
    first = next(iter(found.values()))
    for times in found.values():
        if not np.allclose(times, first, rtol=1e-12, atol=0.0):
            raise ScaleError("the rising and falling input edges reach their thresholds at different times, so a "
                             "table of both has no single crossing time")
    return first


def carried_grid(anchors: Anchors, carried: set, vdd: float, temp: float, extension: bool):
    """Supplies and temperatures of the full grid inside the anchors that carry a row, else None.

    A row every anchor carries may be scaled to any temperature. An
    extension row is scaled only where its anchors bracket the request.
    """
    temps = [t for t in anchors.temps if any((v, t) in carried for v in anchors.vdds)]
    vdds = [v for v in anchors.vdds if all((v, t) in carried for t in temps)]
    if len(vdds) < 2 or not vdds[0] <= vdd <= vdds[-1] or not temps:
        return None

    # no anchor may be skipped inside the run, or a gap would be bridged
    for chosen, every in ((vdds, anchors.vdds), (temps, anchors.temps)):
        start = every.index(chosen[0])
        if list(every[start:start + len(chosen)]) != chosen:
            return None
    if extension and not temps[0] <= temp <= temps[-1]:
        return None
    return vdds, temps


def places(vdds, temps) -> list:
    """Anchor places in the order of the values' first two axes, supply then temperature."""
    return [(vdd, temp) for vdd in vdds for temp in temps]


def gathered(vdds, temps, value_at) -> np.ndarray:
    """values[supply, temperature, ...] from one value per anchor place."""
    values = np.array([value_at(place) for place in places(vdds, temps)], dtype=float)
    return values.reshape(len(vdds), len(temps), *values.shape[1:])


def scale_cell(anchors: Anchors, cell: str, vdd: float, temp: float, waveform, thresholds) -> CellTables:
    """One cell's tables and capacitances at (vdd, temp)."""
    entries = {}
    for place in places(anchors.vdds, anchors.temps):
        record = anchors.record(*place)
        if record is None or cell not in record:
            raise ScaleError(f"{cell} has no record at the anchor {place[0]:g} V, {place[1]:g} C")
        entries[place] = record[cell]
    first = entries[(anchors.vdds[0], anchors.temps[0])]
    for place, entry in entries.items():
        described = [(arc["related_pin"], arc["timing_sense"]) for arc in entry["arcs"]]
        if entry["output"] != first["output"] or described != [(arc["related_pin"], arc["timing_sense"])
                                                                for arc in first["arcs"]]:
            raise ScaleError(f"{cell}: the anchor at {place[0]:g} V, {place[1]:g} C has other arcs than at "
                             f"{anchors.vdds[0]:g} V, {anchors.temps[0]:g} C")

    arcs = [scale_arc(anchors, cell, index, entries, vdd, temp, waveform, thresholds)
            for index in range(len(first["arcs"]))]
    capacitance = {}
    for pin in first["capacitance"]:
        capacitance[pin] = {}
        for edge in ("rise", "fall"):
            values = gathered(anchors.vdds, anchors.temps,
                              lambda place: entries[place]["capacitance"][pin][edge])
            capacitance[pin][edge] = float(scale_logarithm(anchors.vdds, anchors.temps, values, vdd, temp,
                                                           f"{cell} {pin} {edge} capacitance", anchors.step))
    return CellTables(cell, first["output"], arcs, capacitance)


def scale_arc(anchors: Anchors, cell: str, index: int, entries: dict, vdd: float, temp: float,
              waveform, thresholds) -> ArcTables:
    arcs = {place: entry["arcs"][index] for place, entry in entries.items()}
    first = next(iter(arcs.values()))
    name = f"{cell} {first['related_pin']} {first['timing_sense']}"
    loads = np.array(first["index_2"], dtype=float)
    for place, arc in arcs.items():
        if not np.array_equal(np.array(arc["index_2"], dtype=float), loads):
            raise ScaleError(f"{name}: the load index at {place[0]:g} V, {place[1]:g} C differs from the others")

    # rows by the anchors that carry them
    carriers = {}
    for place, arc in arcs.items():
        for slew in arc["index_1"]:
            carriers.setdefault(float(slew), set()).add(place)
    everywhere = set(arcs)
    rows = []
    for slew in sorted(carriers):
        grid = carried_grid(anchors, carriers[slew], vdd, temp, carriers[slew] != everywhere)
        if grid is not None:
            rows.append((slew, grid))
    if not rows:
        raise ScaleError(f"{name}: no slew row is carried by anchors around {vdd:g} V, {temp:g} C")

    slews = np.array([slew for slew, _ in rows])
    grids = {}
    for row, (slew, grid) in enumerate(rows):
        grids.setdefault((tuple(grid[0]), tuple(grid[1])), []).append(row)

    # each state as a table of its own, then the slowest at the request
    tables = {}
    for edge in EDGES:
        states, by_place = shared_states(arcs, name, edge, anchors.paths)
        delay_kind, slew_kind = TABLE_KINDS_BY_EDGE[edge]
        delays = np.empty((len(states), slews.size, loads.size))
        transitions = np.empty_like(delays)
        for number, state in enumerate(states):
            what = name if len(states) == 1 else f"{name} in state {state_label(state)}"
            for row, (slew, (vdds, temps)) in enumerate(rows):
                values = gathered(vdds, temps,
                                  lambda place: row_of(arcs[place], by_place[place][delay_kind][number], slew))
                offset = threshold_times(waveform, thresholds, np.array([slew]), {state["input_edge"]})[0]
                scaled = scale_logarithm(vdds, temps, values + offset, vdd, temp,
                                         f"{what} {delay_kind} at slew {slew:g}", anchors.step)
                delays[number, row] = scaled - offset

            # slews: rows of one grid together, each anchor's table along input slew
            found = slew_tables({place: (arc["index_1"], by_place[place][slew_kind][number])
                                 for place, arc in arcs.items()}, f"{what} {slew_kind}")
            for (vdds, temps), chosen in grids.items():
                listed = [found[place] for place in places(vdds, temps)]
                transitions[number, chosen] = scale_slews(vdds, temps, [listed[a * len(temps):(a + 1) * len(temps)]
                                                                       for a in range(len(vdds))],
                                                          vdd, temp, slews[chosen], f"{what} {slew_kind}",
                                                          anchors.step)
        tables[delay_kind] = delays.max(axis=0)
        tables[slew_kind] = transitions.max(axis=0)
    return ArcTables(first["related_pin"], first["timing_sense"], slews, loads,
                     {kind: tables[kind] for kind in TABLE_KINDS})


def state_label(state: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in state.items() if pin != "input_edge") or "none"


def shared_states(arcs: dict, name: str, edge: str, paths: dict) -> tuple[list, dict]:
    """The states that give some point of some anchor's tables for one output edge, and each anchor's tables
    of them by kind.

    States are matched by their levels and input edge, so an anchor may list them in another order or
    have swept others that give no point of any anchor in hand. An anchor that did not sweep one of them
    fails, naming the state and both places; a garbled record fails naming its place and path.
    """
    kinds = TABLE_KINDS_BY_EDGE[edge]
    held, givers = {}, {}
    for place, arc in arcs.items():
        swept = arc["swept"][edge]
        if len(swept) == 1:
            held[place] = (swept, {kind: np.array(arc["tables"][kind], dtype=float)[np.newaxis] for kind in kinds})
            picked = {0}
        else:
            where = f"{name} {edge} at {place[0]:g} V, {place[1]:g} C"
            try:
                found = arc_states(arc, f"{where} ({paths[place]})" if place in paths else where)[edge]
            except RecordError as error:
                raise ScaleError(str(error)) from None
            held[place] = (swept, found.tables)
            picked = {int(number) for number in np.concatenate([found.delay.ravel(), found.slew.ravel()])}
        for number in sorted(picked):
            givers.setdefault(state_key(swept[number]), (swept[number], place))

    by_place = {}
    for place, (swept, tables) in held.items():
        numbers = {state_key(state): number for number, state in enumerate(swept)}
        for key, (state, giver) in givers.items():
            if key not in numbers:
                raise ScaleError(f"{name} {edge} at {place[0]:g} V, {place[1]:g} C sweeps no state "
                                 f"{state_label(state)}, which gives points at the anchor at {giver[0]:g} V, "
                                 f"{giver[1]:g} C")
        chosen = [numbers[key] for key in givers]
        by_place[place] = {kind: tables[kind][chosen] for kind in kinds}
    return [state for state, _ in givers.values()], by_place


def state_key(state: dict) -> tuple:
    return tuple(sorted(state.items()))


def row_of(arc: dict, table, slew: float) -> np.ndarray:
    row = [float(value) for value in arc["index_1"]].index(slew)
    return np.array(table[row], dtype=float)

