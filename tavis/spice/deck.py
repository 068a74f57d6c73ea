# ---------------------------------------------------------------------------
# deck.py  ngspice deck templates and their placeholders
# ---------------------------------------------------------------------------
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


def load_template(name: str) -> str:
    path = DECK_DIR / name
    if not path.is_file():
        raise TemplateError(f"deck template {path} is missing")
    return path.read_text()


def render(template: str, values: dict[str, object], source: str = "template") -> str:
    wanted = set(PLACEHOLDER.findall(template))
    missing = sorted(wanted - set(values))
    if missing:
        raise TemplateError(f"{source}: no value for {', '.join(missing)}")
    unused = sorted(set(values) - wanted)
    if unused:
        raise TemplateError(f"{source}: {', '.join(unused)} not in the template")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def number(value: float) -> str:
    return f"{value:.9g}"
