# ---------------------------------------------------------------------------
# deck.py  ngspice deck templates and their placeholders
# ---------------------------------------------------------------------------
import functools
import re
from dataclasses import dataclass, field
from pathlib import Path
from ..errors import TavisError

DECK_DIR = Path(__file__).resolve().parents[2] / "decks"

# Placeholders are written <<name>>, which neither SPICE braces nor
# control-language variables ($name, $&vector) can produce.
PLACEHOLDER = re.compile(r"<<([a-z_][a-z0-9_]*)>>")


class TemplateError(TavisError, ValueError):
    pass


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    includes: tuple[Path, ...] = field(default_factory=tuple)
    points: int = 0


@functools.cache
def load_template(name: str) -> str:
    path = DECK_DIR / name
    if not path.is_file():
        raise TemplateError(f"deck template {path} is missing")
    return path.read_text()


@functools.lru_cache(maxsize=64)
def placeholders(template: str) -> tuple[list[str], frozenset]:
    """The template split at its placeholders (names at odd places), and the names."""
    parts = PLACEHOLDER.split(template)
    return parts, frozenset(parts[1::2])


def render(template: str, values: dict[str, object], source: str = "template") -> str:
    parts, wanted = placeholders(template)
    missing = sorted(wanted - set(values))
    if missing:
        raise TemplateError(f"{source}: no value for {', '.join(missing)}")
    unused = sorted(set(values) - wanted)
    if unused:
        raise TemplateError(f"{source}: {', '.join(unused)} not in the template")
    pieces = list(parts)
    pieces[1::2] = [str(values[name]) for name in parts[1::2]]
    return "".join(pieces)


def number(value: float) -> str:
    return f"{value:.9g}"
