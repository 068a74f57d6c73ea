# ---------------------------------------------------------------------------
# equality.py  Reduced model include against the full section
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

from ..errors import TavisError
from .engine import Job, corner_pass

# Both includes hold the same device models, so a difference is a fault of the
# reduced set rather than a numerical one.
LIMIT = 1e-4


class EqualityError(TavisError, AssertionError):
    pass


@dataclass(frozen=True)
class Pair:
    corner: str
    cell: str
    point: str
    quantity: str
    reduced: float
    full: float

    @property
    def error(self) -> float:
        for value in (self.reduced, self.full):
            if not math.isfinite(value) or value <= 0:
                raise EqualityError(f"{self.cell} at {self.corner} point {self.point}: {self.quantity} "
                                    f"{value!r} is not a positive time")
        return abs(self.reduced - self.full) / self.full


def worst(pairs: list[Pair]) -> Pair:
    if not pairs:
        raise EqualityError("no point was compared")
    errors = [pair.error for pair in pairs]
    return pairs[errors.index(max(errors))]


def check(pairs: list[Pair], limit: float = LIMIT) -> Pair:
    pair = worst(pairs)
    if pair.error > limit:
        raise EqualityError(f"{pair.cell} at {pair.corner} point {pair.point}: {pair.quantity} "
                            f"{pair.reduced:.7g} s with the reduced include against {pair.full:.7g} s with the "
                            f"full section, {100 * pair.error:.4f} % apart (limit {100 * limit:g} %)")
    return pair


def compare(reduced_bench, full_bench, plans: list, runner) -> list[Pair]:
    """The four table corners of every arc, both edges and every side state, with each include."""
    jobs = {}
    for kind, bench in (("reduced", reduced_bench), ("full", full_bench)):
        jobs[kind] = Job(bench, plans)
        corner_pass([jobs[kind]], runner)

    reduced, full = jobs["reduced"], jobs["full"]
    if set(reduced.accepted) != set(full.accepted):
        raise EqualityError(f"{reduced.label}: the two includes accepted different points")
    pairs = []
    for key, probe in sorted(reduced.accepted.items(), key=lambda item: item[1].id):
        ours, theirs = reduced.edges[key], full.edges[key]
        # crossing time from the start of the input edge, which is positive where a delay may not be
        for quantity, mine, other in (("crossing", ours.mid, theirs.mid), ("slew", ours.slew, theirs.slew)):
            pairs.append(Pair(reduced_bench.corner.name, reduced_bench.cell, probe.id, quantity, mine, other))
    return pairs
