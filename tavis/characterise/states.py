# ---------------------------------------------------------------------------
# states.py  Side states of a recorded arc, point by point
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from ..errors import TavisError
from ..liberty.views import TABLE_KINDS_BY_EDGE
from ..logic.arcs import EDGES


class RecordError(TavisError, ValueError):
    pass


@dataclass(frozen=True)
class EdgeStates:
    """The swept states of one output edge, the state that gave each point and each state's own tables."""
    states: list
    delay: np.ndarray
    slew: np.ndarray
    tables: dict

    def state(self, kind: str, i: int, j: int) -> dict:
        """Side-input levels and input edge of the state that gave one point of a table."""
        pick = self.delay if kind.startswith("cell_") else self.slew
        return self.states[int(pick[i, j])]


def arc_states(arc: dict, where: str) -> dict:
    """EdgeStates of both output edges of a recorded arc; a garbled record fails naming where."""
    try:
        shape = (len(arc["index_1"]), len(arc["index_2"]))
        found = {}
        for edge in EDGES:
            states = arc["swept"][edge]
            picks = arc["picks"][edge]
            delay, slew = np.array(picks["delay"]), np.array(picks["slew"])
            kinds = TABLE_KINDS_BY_EDGE[edge]
            if len(states) > 1:
                tables = {kind: np.array(arc["state_tables"][edge][kind], dtype=float) for kind in kinds}
            else:
                tables = {kind: np.array(arc["tables"][kind], dtype=float)[np.newaxis] for kind in kinds}
            found[edge] = EdgeStates(states, delay, slew, tables)
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{where}: no side-state record ({type(error).__name__}: {error})") from None

    for edge, own in found.items():
        count = len(own.states)
        for name, pick in (("delay", own.delay), ("slew", own.slew)):
            if pick.shape != shape or pick.dtype.kind not in "iu" or pick.min() < 0 or pick.max() >= count:
                raise RecordError(f"{where}: {edge} {name} picks are not states 0 to {count - 1} on a "
                                  f"{shape[0]} by {shape[1]} grid")
        for kind, pick in zip(TABLE_KINDS_BY_EDGE[edge], (own.delay, own.slew)):
            tables = own.tables[kind]
            if tables.shape != (count, *shape):
                raise RecordError(f"{where}: {kind} holds {tables.shape[0]} state tables of "
                                  f"{tables.shape[1:]} for {count} states on {shape}")
            # the arc's table is the picked state's at every point
            picked = np.take_along_axis(tables, pick[np.newaxis], axis=0)[0]
            if not np.array_equal(picked, np.array(arc["tables"][kind], dtype=float)):
                raise RecordError(f"{where}: {kind} is not the picked state's table at every point")
    return found
