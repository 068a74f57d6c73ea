# ---------------------------------------------------------------------------
# config.py  Flow configuration: kit, cells and corners
# ---------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .characterise.decks import Corner
from .errors import TavisError

KEYS = {"kit", "library", "reference", "output", "cells", "corner"}
CORNER_KEYS = {"name", "process", "vdd", "temp"}


class ConfigError(TavisError, ValueError):
    pass


@dataclass(frozen=True)
class Config:
    path: Path
    kit: str
    library: str
    reference: str
    output: Path
    cells: tuple
    corners: tuple


def load_config(path: str | Path) -> Config:
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error
    unknown = set(data) - KEYS
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)}")
    missing = KEYS - set(data)
    if missing:
        raise ConfigError(f"{path}: missing {sorted(missing)}")

    corners = []
    for entry in data["corner"]:
        if set(entry) != CORNER_KEYS:
            raise ConfigError(f"{path}: corner {entry.get('name', '?')} needs exactly {sorted(CORNER_KEYS)}")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise ConfigError(f"{path}: a corner name is repeated")
    if not data["cells"]:
        raise ConfigError(f"{path}: no cells")
    return Config(path, data["kit"], data["library"], data["reference"], Path(data["output"]),
                  tuple(data["cells"]), tuple(corners))
