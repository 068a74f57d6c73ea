# ---------------------------------------------------------------------------
# compare.py  Liberty trees compared item by item, two readers
# ---------------------------------------------------------------------------

import warnings
from collections import Counter

import numpy as np

from .tree import TABLE_STRINGS, Group, Number, Word, value_key

# Items the two readers must agree on, below every cell
NAMED = ("function", "related_pin", "timing_sense", "timing_type", "when")
SEPARATOR = " / "


# --- Labels ------------------------------------------------------------------

def _argument_text(value):
    # Numbers by value and strings without their quotes, so both readers
    # give the same label whatever form the argument was written in
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return repr(float(value))
    return str(getattr(value, "value", value))


def _labels(names, numbered=frozenset()):
    """Labels of siblings in order, with [n] on a label that repeats or
    is in numbered."""
    totals = Counter(names)
    seen = Counter()
    labels = []
    for name in names:
        seen[name] += 1
        labels.append(f"{name} [{seen[name]}]" if totals[name] > 1 or name in numbered else name)
    return labels


def _group_labels(pairs):
    # Groups without arguments (timing, internal_power) always carry
    # their place, so a dropped one is never matched by its neighbour
    names = [_group_name(kind, args) if args else kind for kind, args in pairs]
    bare = {kind for kind, args in pairs if not args}
    return _labels(names, bare)


def _group_name(kind, args):
    return f"{kind} ({', '.join(_argument_text(value) for value in args)})"


def _join(path, label):
    return f"{path}{SEPARATOR}{label}" if path else label


# --- One reader, two trees ---------------------------------------------------

def _attribute_name(attribute):
    # A define is named by what it defines, as liberty-parser keys it
    if attribute.name == "define" and attribute.complex and len(attribute.value) == 3:
        return f"define ({_argument_text(attribute.value[0])}, {_argument_text(attribute.value[1])})"
    return attribute.name


def _children(group):
    # Groups and attributes in one source order, keyed apart so an
    # attribute can never stand for a group of the same label
    groups = [item for item in group.items if type(item) is Group]
    attributes = [item for item in group.items if type(item) is not Group]
    keys = iter(_group_labels([(item.kind, item.args) for item in groups]))
    names = iter(_labels([_attribute_name(item) for item in attributes]))
    return {(type(item) is Group, next(keys) if type(item) is Group else next(names)): item
            for item in group.items}


def _missing(path, first, second, out, sides):
    for keys, others, side in ((first, second, sides[0]), (second, first, sides[1])):
        for key in keys:
            if key not in others:
                out.append(f"{_join(path, _label(key))}: only in {side}")


def _order(path, first, second, out, names):
    # Missing and extra items, then order among the shared ones
    _missing(path, first, second, out, (f"the {names[0]}", f"the {names[1]}"))
    shared = [key for key in first if key in second]
    if shared != [key for key in second if key in first]:
        moved = next(key for key, other in zip(shared, [key for key in second if key in first]) if key != other)
        out.append(f"{_join(path, _label(moved))}: items in another order from here")
    return shared


def _label(key):
    return key[1] if isinstance(key, tuple) else key


def tree_differences(first, second, names=("first", "second")):
    """Every difference between two TAVIS trees, by path, numbers by their text."""
    out = []
    if first.kind != second.kind or value_key(tuple(first.args)) != value_key(tuple(second.args)):
        out.append(f"top: {_group_name(first.kind, first.args)} against {_group_name(second.kind, second.args)}")
        return out

    stack = [("", first, second)]
    while stack:
        path, one, other = stack.pop()
        items, other_items = _children(one), _children(other)
        groups = []
        for key in _order(path, items, other_items, out, names):
            left, right = items[key], other_items[key]
            where = _join(path, key[1])
            if key[0]:
                # Labels drop quotes and join arguments, so compare them whole
                if value_key(tuple(left.args)) != value_key(tuple(right.args)):
                    out.append(f"{where}: arguments {_show(tuple(left.args))} against {_show(tuple(right.args))}")
                groups.append((where, left, right))
            elif left.complex != right.complex or value_key(left.value) != value_key(right.value):
                out.append(f"{where}: {_show(left.value)} against {_show(right.value)}")
        stack.extend(reversed(groups))
    return out


def _show(value, limit=60):
    # Liberty's own spelling: bare words bare, strings quoted
    if isinstance(value, np.ndarray):
        text = f"table of shape {value.shape}"
    elif isinstance(value, (tuple, list)):
        text = "(" + ", ".join(_show(item, limit) for item in value) + ")"
    elif isinstance(value, (Number, Word)) or type(value).__name__ in ("WithUnit", "ArithExpression",
                                                                        "NameBitSelection"):
        text = str(value)
    elif isinstance(value, str):
        text = f'"{value}"'
    else:
        text = repr(value)
    return text if len(text) <= limit else text[:limit - 3] + "..."


# --- liberty-parser, two trees -----------------------------------------------

def _their_key(value):
    # Their value types (EscapedString, WithUnit, ArithExpression,
    # NameBitSelection) keyed by type and text, as not all define equality
    if isinstance(value, list):
        return tuple(_their_key(item) for item in value)
    if isinstance(value, (int, float)):
        return type(value).__name__, value
    return type(value).__name__, str(value)


def _their_shown(value):
    # Their plain str is a bare word, their EscapedString a quoted one
    if isinstance(value, list):
        return tuple(_their_shown(item) for item in value)
    if type(value).__name__ == "EscapedString":
        return value.value
    if type(value) is str:
        return Word(value)
    return value


def _their_children(group):
    groups = dict(zip(_group_labels([(item.group_name, item.args) for item in group.groups]), group.groups))
    attributes = dict(zip(_labels([item.name for item in group.attributes]), group.attributes))
    defines = dict(zip(_labels([f"define ({item.attribute_name}, {item.group_name})" for item in group.defines]),
                       group.defines))
    return groups, attributes, defines


def their_differences(first, second, names=("first", "second")):
    """Every difference between two liberty-parser trees, by path."""
    out = []
    if first.group_name != second.group_name or _their_key(first.args) != _their_key(second.args):
        out.append(f"top: {_group_name(first.group_name, first.args)} against"
                   f" {_group_name(second.group_name, second.args)}")
        return out

    stack = [("", first, second)]
    while stack:
        path, one, other = stack.pop()
        groups, attributes, defines = _their_children(one)
        other_groups, other_attributes, other_defines = _their_children(other)

        for label in _order(path, attributes, other_attributes, out, names):
            left, right = attributes[label].value, other_attributes[label].value
            if _their_key(left) != _their_key(right):
                out.append(f"{_join(path, label)}: {_show(_their_shown(left))} against"
                           f" {_show(_their_shown(right))}")

        for label in _order(path, defines, other_defines, out, names):
            if str(defines[label]) != str(other_defines[label]):
                out.append(f"{_join(path, label)}: {defines[label]} against {other_defines[label]}")

        shared = _order(path, groups, other_groups, out, names)
        for label in shared:
            left, right = groups[label].args, other_groups[label].args
            if _their_key(left) != _their_key(right):
                out.append(f"{_join(path, label)}: arguments {_show(_their_shown(left))} against"
                           f" {_show(_their_shown(right))}")
        stack.extend((_join(path, label), groups[label], other_groups[label]) for label in reversed(shared))
    return out


# --- Named items, either reader ----------------------------------------------

class Items(dict):
    """Path to value for every group below the cells, the named
    attributes and every table; groups map to None."""

    def __init__(self):
        super().__init__()
        self.kinds = Counter()

    def tables(self):
        return sum(1 for path in self if path.endswith(SEPARATOR + "values"))


def _walk(cells, parts, value):
    # parts(group) gives its kind, arguments, attributes and child groups
    out = Items()
    wanted = NAMED + tuple(TABLE_STRINGS)
    stack = list(zip(_group_labels([parts(cell)[:2] for cell in cells]), cells))
    stack.reverse()
    while stack:
        path, group = stack.pop()
        kind, _, attributes, groups = parts(group)
        out[path] = None
        out.kinds[kind] += 1
        attributes = [item for item in attributes if item.name in wanted]
        for label, attribute in zip(_labels([item.name for item in attributes]), attributes):
            out[_join(path, label)] = value(attribute)

        labels = _group_labels([parts(item)[:2] for item in groups])
        stack.extend((_join(path, label), item) for label, item in reversed(list(zip(labels, groups))))
    return out


def items(library):
    """Named items of a TAVIS library tree."""
    def parts(group):
        return (group.kind, group.args, [item for item in group.items if type(item) is not Group],
                group.groups())

    return _walk(library.groups("cell"), parts, _our_value)


def _our_value(attribute):
    # A table that does not decode fails here, with its file and line
    if attribute.name in TABLE_STRINGS:
        return attribute.numbers()
    if attribute.complex:
        return ", ".join(_argument_text(value) for value in attribute.value)
    return str(attribute.value)


def their_items(library):
    """Named items of a liberty-parser library tree."""
    def parts(group):
        return group.group_name, group.args, group.attributes, group.groups

    return _walk([group for group in library.groups if group.group_name == "cell"], parts, _their_value)


def _their_value(attribute):
    from liberty.arrays import strings_to_array

    value = attribute.value
    if attribute.name not in TABLE_STRINGS:
        if isinstance(value, list):
            return ", ".join(_argument_text(item) for item in value)
        return str(getattr(value, "value", value))
    if not isinstance(value, list) or not all(hasattr(item, "value") for item in value):
        return f"unreadable table ({value!r})"
    # their reader decodes with numpy's deprecated fromstring
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", DeprecationWarning)
        try:
            return strings_to_array([item.value for item in value])
        except ValueError as error:
            return f"unreadable table ({error})"


def item_differences(ours, theirs):
    """Differences between the named items of the two readers, by path."""
    out = []
    _missing("", ours, theirs, out, ("TAVIS", "liberty-parser"))

    for path, value in ours.items():
        if path not in theirs:
            continue
        other = theirs[path]
        if isinstance(value, np.ndarray) and isinstance(other, np.ndarray):
            if value.shape != other.shape:
                out.append(f"{path}: shape {value.shape} against {other.shape}")
            elif not np.array_equal(value, other):
                where = tuple(int(index) for index in np.argwhere(value != other)[0])
                out.append(f"{path}: {float(value[where])!r} against {float(other[where])!r} at {list(where)}")
        elif isinstance(value, np.ndarray) or isinstance(other, np.ndarray) or value != other:
            out.append(f"{path}: {_show(value)} against {_show(other)}")
    return out
