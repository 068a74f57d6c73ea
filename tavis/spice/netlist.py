# ---------------------------------------------------------------------------
# netlist.py  Cell netlists and their subcircuit ports
# ---------------------------------------------------------------------------
import re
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
    for words in _statements(path):
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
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


def _statements(path: Path) -> list[list[str]]:
    """Lines with their continuations joined, comments dropped, as words."""
    statements: list[list[str]] = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("+") and statements:
            statements[-1] += line[1:].split()
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append(line.split())
    return statements


def _model_of(words: list[str]) -> str | None:
    """Subcircuit or model an element line names, if any."""
    plain = [word for word in words if "=" not in word]
    letter = words[0][0].lower()
    if letter == "x":
        return plain[-1]
    if letter == "m" and len(plain) >= 6:
        return plain[5]
    if letter == "d" and len(plain) >= 4:
        return plain[3]
    # a number, a brace or a quoted expression is a value, not a model
    if letter in "rcl" and len(plain) >= 4 and not re.match(r"^[-+.\d{'\"]", plain[3]):
        return plain[3]
    return None


def instantiated(path: Path, cell: str) -> set[str]:
    """Subcircuits and models a cell uses, through the netlist's own subcircuits."""
    if not Path(path).is_file():
        raise NetlistError(f"{path} is missing, so it has no subcircuit {cell}")
    bodies: dict[str, list[list[str]]] = {}
    current = None
    for words in _statements(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            bodies[current].append(words)
    if cell not in bodies:
        raise NetlistError(f"{path} has no subcircuit {cell}")

    found, seen, waiting = set(), set(), [cell]
    while waiting:
        name = waiting.pop()
        if name in seen:
            continue
        seen.add(name)
        for words in bodies[name]:
            model = _model_of(words)
            if model is None:
                continue
            if model in bodies:
                waiting.append(model)
            else:
                found.add(model)
    return found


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
