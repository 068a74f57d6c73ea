# ---------------------------------------------------------------------------
# netlist.py  Cell netlists and their subcircuit ports
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from ..errors import TavisError

KINDS = ("extracted", "plain")


class NetlistError(TavisError, RuntimeError):
    pass


@lru_cache(maxsize=64)
def _subcircuits(path: Path, stamp: tuple) -> dict[str, list[str]]:
    ports: dict[str, list[str]] = {}
    lines = Path(path).read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            # continuation lines
            follow = number + 1
            while follow < len(lines) and lines[follow].startswith("+"):
                words += lines[follow][1:].split()
                follow += 1
            if len(words) < 2:
                raise NetlistError(f"{path}:{number + 1}: .subckt without a name")
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def subckt_ports(path: Path, cell: str) -> list[str]:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing, so it has no subcircuit {cell}")
    status = path.stat()
    table = _subcircuits(path, (status.st_mtime_ns, status.st_size))
    if not table:
        raise NetlistError(f"{path} holds no subcircuit, so none for {cell}")
    if cell not in table:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    return list(table[cell])


@dataclass(frozen=True)
class Netlists:
    """The netlist each cell is characterised on: extracted layout or schematic."""
    kind: str
    schematic: Path
    folder: Path

    def __post_init__(self):
        if self.kind not in KINDS:
            raise NetlistError(f"netlist kind {self.kind!r} is none of {', '.join(KINDS)}")

    def path(self, cell: str) -> Path:
        # decks run in their own folders, so the path is made absolute
        return self.schematic if self.kind == "plain" else self.folder.absolute() / f"{cell}.spice"

    def ports(self, cell: str) -> list[str]:
        """Ports of the netlist used, which must be the schematic's in its order."""
        path = self.path(cell)
        if self.kind == "extracted" and not path.is_file():
            raise NetlistError(f"{path} is missing: no extracted netlist of {cell} (signoff extract writes it)")
        ports = subckt_ports(path, cell)
        if path != self.schematic:
            expected = subckt_ports(self.schematic, cell)
            if ports != expected:
                raise NetlistError(f"{path}: {cell} has ports {' '.join(ports)}, but the kit's schematic "
                                   f"has {' '.join(expected)}")
        return ports

    def describe(self) -> str:
        if self.kind == "plain":
            return "the kit's schematic netlists"
        return "the kit's layouts extracted with capacitance (signoff extract)"
