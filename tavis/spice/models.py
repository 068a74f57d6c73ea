# ---------------------------------------------------------------------------
# models.py  Model files a cell needs from one model section
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..errors import TavisError
from .runner import INCLUDE

DEFINES = re.compile(r"^[ \t]*\.(subckt|model)[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)
SETTINGS = re.compile(r"^[ \t]*\.(param|option|options|func|csparam)\b", re.IGNORECASE | re.MULTILINE)
BIN = re.compile(r"\.\d+$")


class ModelError(TavisError, RuntimeError):
    pass


@dataclass(frozen=True)
class Include:
    """The lines that stand for one section, and the files they include."""
    section: str
    lines: tuple
    files: tuple

    @property
    def text(self) -> str:
        return "\n".join(self.lines)


@dataclass(frozen=True)
class ModelFile:
    path: Path
    defines: frozenset
    children: tuple
    settings: bool


def _stamp(path: Path) -> tuple:
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    status = path.stat()
    return status.st_mtime_ns, status.st_size


def _read(path: Path) -> ModelFile:
    return _read_stamped(path, _stamp(path))


@lru_cache(maxsize=512)
def _read_stamped(path: Path, stamp: tuple) -> ModelFile:
    text = path.read_text(errors="replace")
    children = []
    for keyword, target, section in INCLUDE.findall(text):
        if keyword.lower() == "lib":
            # a section inside a model file is not followed, so it is refused
            raise ModelError(f"{path}: .lib {target} {section} inside a model file is not supported")
        children.append((path.parent / target).resolve())
    # settings inside a subcircuit are its own, so only top-level ones count
    outside = re.sub(r"^[ \t]*\.subckt\b.*?^[ \t]*\.ends\b", "", text, flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    defines = frozenset(BIN.sub("", name.lower()) for _, name in DEFINES.findall(text))
    return ModelFile(path, defines, tuple(children), bool(SETTINGS.search(outside)))


def defined_below(path: Path, seen: frozenset = frozenset()) -> frozenset:
    """Devices defined by a file and every file it includes."""
    if path in seen:
        raise ModelError(f"{path} includes itself")
    model = _read(path)
    found = set(model.defines)
    for child in model.children:
        found |= defined_below(child, seen | {path})
    return frozenset(found)


def section_body(library: Path, section: str) -> list[tuple[str, str]]:
    """Statements of one section in order: ("param", line) or ("include", path)."""
    library = Path(library).resolve()
    _stamp(library)
    lines = library.read_text(errors="replace").splitlines()
    body, inside = [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if not inside:
            inside = keyword == ".lib" and len(words) == 2 and words[1] == section
            continue
        if keyword == ".endl":
            return body
        if keyword == ".param":
            body.append(("param", line.strip()))
        elif keyword in (".include", ".inc") and len(words) == 2:
            body.append(("include", str((library.parent / words[1].strip('"')).resolve())))
        else:
            raise ModelError(f"{library}:{number}: {words[0]} in section {section} is not understood")
    if inside:
        raise ModelError(f"{library}: section {section} has no .endl")
    raise ModelError(f"{library} has no section {section}")


def full_include(library: Path, section: str) -> Include:
    section_body(library, section)
    return Include(section, (f'.lib "{Path(library).resolve()}" {section}',), (Path(library).resolve(),))


def reduced_include(library: Path, section: str, devices) -> Include:
    """The section's .param lines and the files that hold settings or define the devices.

    A file is kept whole when it defines no device, defines one of the devices, or holds
    parameters or options of its own, which the devices may read. Any other file is entered
    when a device lies below it and left out otherwise.
    """
    wanted = {device.lower() for device in devices}
    lines, files, found = [], [], set()

    def visit(path: Path) -> None:
        below = defined_below(path)
        model = _read(path)
        if not below:
            files.append(path)
        elif model.defines & wanted or model.settings:
            # its own includes come with it
            files.append(path)
            found.update(below & wanted)
        elif below & wanted:
            for child in model.children:
                visit(child)

    # section order kept, parameters and files alike
    for kind, value in section_body(library, section):
        if kind == "param":
            lines.append(value)
        else:
            kept = len(files)
            visit(Path(value))
            lines += [f'.include "{path}"' for path in files[kept:]]
    missing = sorted(wanted - found)
    if missing:
        raise ModelError(f"no file of section {section} of {library} defines {', '.join(missing)}")
    return Include(section, tuple(lines), tuple(files))
