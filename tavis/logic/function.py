# ---------------------------------------------------------------------------
# function.py  Liberty boolean functions and when conditions
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from ..errors import TavisError

# Precedence follows the Liberty reference manual, tightest first: negation
# (! and '), XOR (^), AND (&, * or juxtaposition), OR (| and +). The OpenSTA
# expression grammar uses the same order, so A & B ^ C means A & (B ^ C). No
# function or when string of sky130_fd_sc_hd contains ^.

_TOKEN = re.compile(r"\s+|(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<number>[0-9]+)"
                    r"|(?P<operator>[!'&*|+^()])")


class FunctionError(TavisError, ValueError):
    def __init__(self, text, position, reason):
        super().__init__(f"{reason} at position {position} in {text!r}")
        self.text = text
        self.position = position


@dataclass(frozen=True)
class Expression:
    text: str
    tree: tuple
    inputs: tuple[str, ...]

    def evaluate(self, values):
        return _evaluate(self.tree, values, self.text)


def parse_function(text):
    if not isinstance(text, str):
        raise FunctionError(text, 0, "function text is not a string")
    tokens = _tokenise(text)
    if len(tokens) == 1:
        raise FunctionError(text, 0, "empty function")

    parser = _Parser(text, tokens)
    tree = parser.parse_or()
    kind, value, position = parser.peek()
    if kind != "end":
        raise FunctionError(text, position, f"unexpected {value!r}")

    inputs = []
    _collect(tree, inputs)
    return Expression(text, tree, tuple(inputs))


# --- Tokens ------------------------------------------------------------------

def _tokenise(text):
    tokens = []
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            raise FunctionError(text, position, f"unknown character {text[position]!r}")
        if match.group("number") is not None and match.group("number") not in ("0", "1"):
            raise FunctionError(text, position, f"constant {match.group('number')} is not 0 or 1")
        if match.lastgroup is not None:
            tokens.append((match.lastgroup, match.group(), position))
        position = match.end()
    tokens.append(("end", "end of text", len(text)))
    return tokens


# --- Recursive descent -------------------------------------------------------

class _Parser:
    def __init__(self, text, tokens):
        self.text = text
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def starts_operand(self):
        kind, value, _ = self.peek()
        return kind in ("name", "number") or value in ("(", "!")

    def parse_or(self):
        node = self.parse_and()
        while self.peek()[1] in ("|", "+"):
            self.take()
            node = ("or", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_xor()
        while True:
            if self.peek()[1] in ("&", "*"):
                self.take()
            elif not self.starts_operand():
                return node
            node = ("and", node, self.parse_xor())

    def parse_xor(self):
        node = self.parse_unary()
        while self.peek()[1] == "^":
            self.take()
            node = ("xor", node, self.parse_unary())
        return node

    def parse_unary(self):
        if self.peek()[1] == "!":
            self.take()
            return ("not", self.parse_unary())

        kind, value, position = self.take()
        if kind == "name":
            node = ("pin", value, position)
        elif kind == "number":
            node = ("constant", value == "1")
        elif value == "(":
            node = self.parse_or()
            closing = self.take()
            if closing[1] != ")":
                raise FunctionError(self.text, closing[2],
                                    f"')' expected for '(' at {position}, found {closing[1]!r}")
        else:
            raise FunctionError(self.text, position, f"operand expected, found {value!r}")

        while self.peek()[1] == "'":
            self.take()
            node = ("not", node)
        return node


# --- Evaluation --------------------------------------------------------------

def _collect(node, inputs):
    if node[0] == "pin":
        if node[1] not in inputs:
            inputs.append(node[1])
    elif node[0] in ("not", "and", "or", "xor"):
        for operand in node[1:]:
            _collect(operand, inputs)


def _evaluate(node, values, text):
    operation = node[0]
    if operation == "constant":
        return node[1]
    if operation == "pin":
        name, position = node[1], node[2]
        if name not in values:
            raise FunctionError(text, position, f"no value given for {name}")
        if values[name] not in (0, 1):
            raise FunctionError(text, position, f"value {values[name]!r} of {name} is not a logic level")
        return bool(values[name])
    if operation == "not":
        return not _evaluate(node[1], values, text)

    left = _evaluate(node[1], values, text)
    right = _evaluate(node[2], values, text)
    if operation == "and":
        return left and right
    if operation == "or":
        return left or right
    return left != right
