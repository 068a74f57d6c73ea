# ---------------------------------------------------------------------------
# netlist.py  Subcircuit ports from the kit's cell netlist
# ---------------------------------------------------------------------------
from functools import lru_cache
from pathlib import Path
from ..errors import TavisError


class NetlistError(TavisError, RuntimeError):
    pass


@lru_cache(maxsize=8)
def _subcircuits(path: Path) -> dict[str, list[str]]:
    ports: dict[str, list[str]] = {}
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            # continuation lines
            follow = number + 1
            while follow < len(lines) and lines[follow].startswith("+"):
                words += lines[follow][1:].split()
                follow += 1
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def subckt_ports(path: Path, cell: str) -> list[str]:
    table = _subcircuits(Path(path))
    if cell not in table:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    return list(table[cell])
