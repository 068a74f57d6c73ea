# ---------------------------------------------------------------------------
# gate.py  Held-out gate with the k-factor baseline beside it
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from ..characterise.plan import prepare
from ..config import qualified
from ..errors import TavisError
from .baseline import baseline_points, fit_k_factors, k_factor_attributes, nominal_anchor
from .corner import read_anchors
from .heldout import BETWEEN_FIELDS, compare_between, held_out_points, left_out, misses, summary, write_points
from .model import ScaleError


@dataclass(frozen=True)
class Gate:
    """Points the gate judges, with the k-factor baseline reported beside them and never gating.

    attributes are the fitted k-factors by Liberty name, and baseline the
    derated tables' points; either is None where the baseline could not be
    made, for the reason in refusal.
    """
    points: list
    left_out: list
    passing: list
    attributes: dict | None
    baseline: list | None
    refusal: str

    @property
    def misses(self) -> list:
        return misses(self.points)

    @property
    def failed(self) -> bool:
        """A miss fails, and so does a left-out cell that passes, as it must be written again."""
        return bool(self.misses or self.passing)

    def report(self) -> list[str]:
        lines = summary(self.points) + self.left_out
        if self.attributes is not None:
            lines.append("k-factor baseline: " + ", ".join(f"{name} {value:.4g}"
                                                         for name, value in self.attributes.items()))
        if self.baseline is None:
            lines.append(f"k-factor baseline: no tables ({self.refusal})")
        else:
            lines += [f"k-factor baseline at {line}" for line in summary(self.baseline)]
        return lines


def write_by_corner(config, folder: Path, suffix: str, points: list) -> None:
    for name in sorted(config.held_out):
        write_points(folder / f"{name}{suffix}.csv", [point for point in points if point.corner == name])


def held_out_gate(config) -> Gate:
    """Scaled tables against the direct runs at every held-out corner, and written tables against direct
    runs between index points at every configured corner, written to OUTPUT/heldout."""
    setting = prepare(config)
    anchors = read_anchors(config)
    points = held_out_points(config, setting, anchors)
    between = compare_between(config, setting, anchors)
    folder = Path(config.output) / "heldout"
    write_by_corner(config, folder, "", points)
    for corner in config.corners:
        write_points(folder / f"{corner.name}.between.csv", [point for point in between if point.corner == corner.name],
                     BETWEEN_FIELDS)
    points, lines, passing = left_out(config, points + between)
    lines += [f"{corner.name}: outside the temperatures of the kit's device models, so no point between index "
              f"points is run or judged there" for corner in config.corners if not qualified(corner)]
    if all(point.between for point in points):
        raise TavisError(f"{config.path}: every cell of every held-out corner is left out, so nothing written "
                         f"is compared")

    attributes, baseline, refusal = None, None, ""
    try:
        nominal = nominal_anchor(config)
        factors = fit_k_factors(anchors, [setting.kit.cell(short) for short in config.anchor_cells],
                                (nominal.vdd, nominal.temp))
        attributes = k_factor_attributes(factors)
        baseline = baseline_points(config, setting, factors)
    except ScaleError as error:
        refusal = str(error)
    else:
        write_by_corner(config, folder, ".k_factor", baseline)
    return Gate(points, lines, passing, attributes, baseline, refusal)
