# ---------------------------------------------------------------------------
# writer.py  Source-ordered tree back to Liberty text
# ---------------------------------------------------------------------------

import math
import os
import re
import tempfile
from pathlib import Path

import numpy as np

from .errors import LibertyError, where
from .tree import LEADING_COMMENT, NUMBER_LIST, TABLE_STRINGS, Attribute, Group, Number, Word

INDENT = "    "
STRING_BODY = re.compile(r'[^"\\\n]*(?:\\[\s\S][^"\\\n]*)*')


# --- Values ------------------------------------------------------------------

def format_number(value):
    """Shortest text that reads back as exactly the same number."""
    if isinstance(value, Number):
        return value.text
    if isinstance(value, (bool, np.bool_)):
        raise TypeError("a boolean is not a Liberty number")
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{number} is not a finite number")
    return repr(number)


def _format(value, node):
    if isinstance(value, Word):
        return value
    if isinstance(value, str):
        if not STRING_BODY.fullmatch(value):
            raise LibertyError(f"{where(node.source, node.line)}: '{_label(node)}' holds a string"
                               " with a bare quote or newline")
        return f'"{value}"'
    try:
        return format_number(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where(node.source, node.line)}: '{_label(node)}' holds"
                           f" {type(value).__name__} {value!r}, not a Liberty value") from None


def _label(node):
    return node.name if isinstance(node, Attribute) else node.kind


def _check_table(attribute):
    for text in attribute.value:
        if type(text) is not str or not NUMBER_LIST.fullmatch(text):
            raise LibertyError(f"{where(attribute.source, attribute.line)}: refusing to write"
                               f" '{attribute.name}', {text!r} is not a list of numbers")


# --- Rendering ---------------------------------------------------------------

def _attribute(attribute, indent, out):
    name = attribute.name
    if not attribute.complex:
        out.append(f"{indent}{name} : {_format(attribute.value, attribute)};\n")
        return

    values = attribute.value
    if name in TABLE_STRINGS:
        _check_table(attribute)
        if len(values) > 1:
            rows = f'", \\\n{indent}{INDENT}"'.join(values)
            out.append(f'{indent}{name}("{rows}");\n')
            return
    separator = "," if name == "define" else ", "
    out.append(f"{indent}{name}({separator.join(_format(value, attribute) for value in values)});\n")


def _group(group, indent, out):
    arguments = ", ".join(_format(value, group) for value in group.args)
    out.append(f"{indent}{group.kind} ({arguments}) {{\n")
    inner = indent + INDENT
    last = None
    for item in group.items:
        if type(item) is Group:
            # Cells are set apart by a blank line, as in the kit files
            if item.kind == "cell":
                out.append("\n")
            _group(item, inner, out)
        else:
            _attribute(item, inner, out)
        last = item
    if type(last) is Group and last.kind == "cell":
        out.append("\n")
    out.append(f"{indent}}}\n")


def _leading(group):
    block = group.leading_comment
    if not block:
        return ""
    # The scan must stop exactly at the end of the block, so a trailing
    # line comment cannot swallow the group name written after it
    if type(block) is not str or LEADING_COMMENT.match(block + "x").end() != len(block):
        raise LibertyError(f"{where(group.source, group.line)}: leading comment of '{group.kind}'"
                           " is not only comments and white space")
    return block


def _render(group, comment):
    if not isinstance(group, Group):
        raise TypeError(f"dumps needs a Group, not {type(group).__name__}")

    # Leading block, then the caller's comment
    out = [_leading(group)]
    if comment is not None:
        if "*/" in comment:
            raise ValueError("a Liberty comment cannot hold '*/'")
        out.append("/* " + comment.strip().replace("\n", "\n * ") + " */\n")

    _group(group, "", out)
    return "".join(out)


def dumps(group):
    return _render(group, None)


# --- Files -------------------------------------------------------------------

def write_file(group, path, comment=None):
    """Write through a temporary file in the target folder, then rename."""
    text = _render(group, comment)
    path = Path(path)
    mode = path.stat().st_mode & 0o777 if path.exists() else 0o644
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.chmod(temporary, mode)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
