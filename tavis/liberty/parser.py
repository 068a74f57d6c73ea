# ---------------------------------------------------------------------------
# parser.py  Liberty text to a source-ordered tree
# ---------------------------------------------------------------------------

import gc
import re
import threading
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput
from lark.lexer import Lexer

from .errors import LibertyError, where
from .tree import LEADING_COMMENT, NUMBER_LIST, TABLE_STRINGS, Attribute, Group, Number, Word

GRAMMAR = Path(__file__).with_name("liberty.lark")


# --- Tree building -----------------------------------------------------------

CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


def _atom(token):
    kind = token.type
    if kind == "NUMBERS" or kind == "STRING":
        return token[1:-1]
    if kind == "NUMBER":
        return Number(token)
    return Word(token)


def _bad_row(name, row, token, source):
    # Items are named with continuations read as spaces, so a row that is
    # bad only for holding one says so instead of quoting the backslash
    items = CONTINUATION.sub(" ", token[1:-1]).split(",")
    bad = next((item.strip() for item in items if not NUMBER_LIST.fullmatch(item)), None)
    if bad is None:
        problem = "line continuation inside"
    elif not bad:
        problem = "empty item in"
    else:
        problem = f"bad number {bad!r} in"
    return LibertyError(f"{where(source, token.line)}: {problem} row {row} of '{name}'")


class _Builder(Transformer):
    # Called from inside the LALR parser, so no parse tree is ever built.
    # The statement rules keep their punctuation, so children are read by
    # position. The source name and text are set per parse under the
    # module lock.

    source = "<text>"
    text = ""

    def start(self, children):
        return children[0]

    def body(self, children):
        if not children:
            return []
        items = children[0]
        items.append(children[1])
        return items

    def arguments(self, children):
        # Raw tokens, so a bad table row can still name its own line
        if len(children) == 1:
            return [children[0]]
        items = children[0]
        items.append(children[2])
        return items

    def expression(self, children):
        # Only the first and last token are kept, simple() slices the rest
        head = children[0]
        if type(head) is list:
            head[1] = children[2]
            return head
        return [head, children[2]]

    def group(self, children):
        name = children[0]
        if type(children[2]) is list:
            arguments = [_atom(token) for token in children[2]]
            return Group(str(name), arguments, children[5], name.line, self.source)
        return Group(str(name), [], children[4], name.line, self.source)

    def complex(self, children):
        name = children[0]
        tokens = children[2] if type(children[2]) is list else []

        # Table rows the lexer left as STRING
        if name in TABLE_STRINGS:
            for row, token in enumerate(tokens, 1):
                if token.type == "STRING" and not NUMBER_LIST.fullmatch(token, 1, len(token) - 1):
                    raise _bad_row(name, row, token, self.source)

        return Attribute(str(name), [_atom(token) for token in tokens], True, name.line, self.source)

    def simple(self, children):
        name = children[0]
        value = children[2]
        if type(value) is list:
            # Taken from the source as written, because a path such as
            # div/u_div/QInv does not read back once spaces are put in
            first, last = value
            value = Word(self.text[first.start_pos:last.start_pos + len(last)])
        else:
            value = _atom(value)
        return Attribute(str(name), value, False, name.line, self.source)


# --- Scanning ----------------------------------------------------------------

class _Scanner(Lexer):
    # Same terminals as lark's basic lexer, in the same order, but ignored
    # text is folded into the front of every match so the Python loop runs
    # once per real token, which is where most of the parse time went.

    __future_interface__ = 2

    def __init__(self, conf):
        terminals = sorted(conf.terminals,
                           key=lambda t: (-t.priority, -t.pattern.max_width, -len(t.pattern.value), t.name))
        ignored = [t.pattern.to_regexp() for t in terminals if t.name in conf.ignore]
        skip = "(?:%s)*+" % "|".join(ignored)
        tokens = "|".join(f"(?P<{t.name}>{t.pattern.to_regexp()})" for t in terminals if t.name not in conf.ignore)
        self.skip = re.compile(skip)
        self.token = re.compile(f"{skip}(?:{tokens})")
        self.terminals_by_name = conf.terminals_by_name

    def lex(self, state, parser_state):
        text = state.text.text
        count = text.count
        make = Token._future_new
        position = start = 0
        line = 1
        for found in self.token.finditer(text):
            # finditer steps over text it cannot match, so a gap is an error
            if found.start() != position:
                break
            kind = found.lastgroup
            line += count("\n", start, found.start(kind))
            start = found.start(kind)
            position = found.end()
            yield make(kind, text[start:position], start, line)

        line += count("\n", start, position)
        stop = self.skip.match(text, position).end()
        if stop < len(text):
            line += count("\n", position, stop)
            column = stop - text.rfind("\n", 0, stop)
            raise UnexpectedCharacters(text, stop, line, column, state=parser_state,
                                       terminals_by_name=self.terminals_by_name)


_builder = _Builder()
_lark = Lark(GRAMMAR.read_text(), parser="lalr", lexer=_Scanner, transformer=_builder)
_lock = threading.Lock()


# --- Errors ------------------------------------------------------------------

def _open_groups(error):
    # The LALR value stack still holds the raw tokens of every group that
    # was opened and not closed, which names the group a missing brace belongs to.
    stack = getattr(getattr(error, "state", None), "value_stack", None) or []
    opened = []
    name = None
    for item in stack:
        if type(item) is Token:
            if item.type == "WORD":
                name = item
            elif item == "{" and name is not None:
                opened.append(name)
    return opened


def _describe(error, text, source):
    if isinstance(error, UnexpectedCharacters):
        if error.char == '"':
            return LibertyError(f"{where(source, error.line)}: unterminated string")
        return LibertyError(f"{where(source, error.line)}: not Liberty text, unexpected character {error.char!r}")

    token = getattr(error, "token", None)
    if isinstance(error, UnexpectedEOF) or (token is not None and token.type == "$END"):
        line = text.rstrip().count("\n") + 1
        opened = _open_groups(error)
        if opened:
            inner = opened[-1]
            return LibertyError(
                f"{where(source, line)}: end of text inside group '{inner}' opened at line {inner.line}"
                " (unbalanced brace or truncated file)")
        return LibertyError(f"{where(source, line)}: unexpected end of text (truncated file)")

    if token == "}":
        return LibertyError(f"{where(source, token.line)}: unbalanced brace, '}}' closes no group")
    return LibertyError(f"{where(source, token.line)}: not Liberty text, unexpected {str(token)!r}")


# --- Entry points ------------------------------------------------------------

def _leading_comment(text):
    # Kept only when it holds comments and white space alone. Tokens never
    # start with a backslash, so one here is a continuation.
    end = LEADING_COMMENT.match(text).end()
    block = text[:end]
    if text.startswith("\\", end) or not block.strip(" \t\f\r\n"):
        return None
    return block


def parse_text(text, source="<text>"):
    """Parse Liberty text holding one top-level group (the library)."""
    # The cyclic collector finds nothing in a fresh tree but would walk it
    # again and again while it grows, so it is paused for the parse.
    collecting = gc.isenabled()
    with _lock:
        _builder.source = source
        _builder.text = text
        gc.disable()
        try:
            statements = _lark.parse(text)
        except UnexpectedInput as error:
            raise _describe(error, text, source) from None
        finally:
            _builder.text = ""
            if collecting:
                gc.enable()

    if not statements:
        raise LibertyError(f"{where(source, 1)}: empty file, no Liberty group found")
    first = statements[0]
    if len(statements) != 1 or not isinstance(first, Group):
        stray = next((item for item in statements if not isinstance(item, Group)), statements[-1])
        name = stray.kind if isinstance(stray, Group) else stray.name
        raise LibertyError(f"{where(source, stray.line)}: expected a single top-level library group,"
                           f" found '{name}'")
    first.leading_comment = _leading_comment(text)
    return first


def parse_file(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise LibertyError(f"{where(path, line)}: not Liberty text, undecodable byte") from None
    return parse_text(text, str(path))
