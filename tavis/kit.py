# ---------------------------------------------------------------------------
# kit.py  PDK paths for Liberty, models and cell netlists
# ---------------------------------------------------------------------------
import os
import re
from dataclasses import dataclass
from pathlib import Path
from .errors import TavisError


class KitError(TavisError, RuntimeError):
    pass


# First-release cells, and the two that ABC needs in every library
FIRST_RELEASE = ("a222oi_1", "or4_1", "nor3_2", "mux2i_1", "xor2_4", "buf_8")
COMPANIONS    = ("inv_1", "nand2_1")

CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?\d{2,3})C_(\d)v(\d{2})(_ccsnoise)?$")
SECTION = re.compile(r"^[ \t]*\.lib[ \t]+([^\s\"]+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Kit:
    pdk: str
    library: str
    root: Path

    @property
    def liberty_dir(self) -> Path:
        return self.root / self.pdk / "libs.ref" / self.library / "lib"

    @property
    def models(self) -> Path:
        return self.root / self.pdk / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def netlist(self) -> Path:
        return self.root / self.pdk / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    def cell(self, short: str) -> str:
        return short if short.startswith(self.library + "__") else f"{self.library}__{short}"

    def short(self, cell: str) -> str:
        prefix = self.library + "__"
        return cell[len(prefix):] if cell.startswith(prefix) else cell

    def corners(self) -> list[str]:
        prefix = self.library + "__"
        return sorted(p.stem[len(prefix):] for p in self.liberty_dir.glob(prefix + "*.lib"))

    def highest_supply(self) -> float:
        """The highest supply among the shipped corners' names (1v95 is 1.95 V)."""
        supplies = []
        for corner in self.corners():
            match = CORNER_NAME.match(corner)
            if match:
                supplies.append(int(match.group(3)) + int(match.group(4)) / 100)
        if not supplies:
            raise KitError(f"no corner of {self.library} is installed in {self.liberty_dir}")
        return max(supplies)

    def model_sections(self) -> list[str]:
        """Sections of the model library; a lone ".lib NAME" opens one."""
        sections = SECTION.findall(self.models.read_text(errors="replace"))
        if not sections:
            raise KitError(f"{self.models} holds no .lib section")
        return sections

    def liberty(self, corner: str) -> Path:
        if not CORNER_NAME.match(corner):
            raise KitError(f"corner {corner!r} is not a corner name such as tt_025C_1v80")
        path = self.liberty_dir / f"{self.library}__{corner}.lib"
        if not path.is_file():
            raise KitError(f"corner {corner} of {self.library} is not installed: {path} is missing")
        return path


def open_kit(pdk: str, library: str, root: str | Path | None = None) -> Kit:
    if root is None:
        if "PDK_ROOT" not in os.environ:
            raise KitError("PDK_ROOT is not set, so kit " + pdk + " cannot be found")
        root = os.environ["PDK_ROOT"]
    kit = Kit(pdk, library, Path(root))
    if not (kit.root / pdk).is_dir():
        raise KitError(f"kit {pdk} is not installed under {kit.root}")
    if not kit.liberty_dir.is_dir():
        raise KitError(f"library {library} of kit {pdk} is not installed: {kit.liberty_dir} is missing")
    for path in (kit.models, kit.netlist):
        if not path.is_file():
            raise KitError(f"kit {pdk} lacks {path}")
    return kit
