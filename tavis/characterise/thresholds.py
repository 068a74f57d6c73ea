# ---------------------------------------------------------------------------
# thresholds.py  Trip points and units from the library header
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from ..errors import TavisError

TIME_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAP_SCALE = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}


class UnitError(TavisError, ValueError):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Trip points as fractions of the supply."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    def input_fraction(self, edge: str) -> float:
        """Share of the input edge's own swing at its threshold."""
        return self.input_rise if edge == "rise" else 1.0 - self.input_fall

    @classmethod
    def from_header(cls, header) -> "Thresholds":
        fraction = {}
        for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                     "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                     "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
            value = getattr(header, name)
            if not 0.0 < value < 100.0:
                raise UnitError(f"{name} is {value}, outside 0 to 100 %")
            fraction[name] = value / 100.0
        for edge in ("rise", "fall"):
            if not fraction[f"slew_lower_threshold_pct_{edge}"] < fraction[f"slew_upper_threshold_pct_{edge}"]:
                raise UnitError(f"slew thresholds of the {edge} edge are not in order")
        if not header.slew_derate_from_library > 0.0:
            raise UnitError(f"slew_derate_from_library is {header.slew_derate_from_library}")
        return cls(fraction["input_threshold_pct_rise"], fraction["input_threshold_pct_fall"],
                   fraction["output_threshold_pct_rise"], fraction["output_threshold_pct_fall"],
                   fraction["slew_lower_threshold_pct_rise"], fraction["slew_upper_threshold_pct_rise"],
                   fraction["slew_lower_threshold_pct_fall"], fraction["slew_upper_threshold_pct_fall"],
                   header.slew_derate_from_library)


def time_unit(text: str) -> float:
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", text.lower())
    if not match or match.group(2) not in TIME_SCALE:
        raise UnitError(f"time_unit {text!r} is not a time")
    return float(match.group(1)) * TIME_SCALE[match.group(2)]


def load_unit(unit: tuple) -> float:
    value, name = unit
    if name.lower() not in CAP_SCALE:
        raise UnitError(f"capacitive_load_unit {unit!r} is not a capacitance")
    return float(value) * CAP_SCALE[name.lower()]
