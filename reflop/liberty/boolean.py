"""Liberty boolean expressions: function, next_state, when."""

import itertools
import re

from reflop.errors import ReflopError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([!'&*|+^()])|(\d))")


class ExpressionError(ReflopError):
    pass


def _tokens(text):
    position, tokens = 0, []
    text = text.strip().strip('"')
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise ExpressionError(f"cannot read {text!r} at {text[position:]!r}")
        name, symbol, digit = match.groups()
        tokens.append(("name", name) if name else ("digit", digit) if digit else ("op", symbol))
        position = match.end()
    return tokens


class _Parser:
    # precedence: ! and ' (not), then & * and juxtaposition (and), ^ (xor), | + (or)
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        node = self.parse_or()
        if self.peek() is not None:
            raise ExpressionError(f"trailing text in {self.text!r}")
        return node

    def parse_or(self):
        node = self.parse_xor()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_not()
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
            elif token is None or token[0] == "op" and token[1] not in "(!":
                return node
            node = ("and", node, self.parse_not())

    def parse_not(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_not())
        node = self.parse_atom()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def parse_atom(self):
        token = self.take()
        if token is None:
            raise ExpressionError(f"{self.text!r} ends too early")
        if token == ("op", "("):
            node = self.parse_or()
            if self.take() != ("op", ")"):
                raise ExpressionError(f"unbalanced parentheses in {self.text!r}")
            return node
        if token[0] == "name":
            return ("name", token[1])
        if token[0] == "digit" and token[1] in "01":
            return ("const", token[1] == "1")
        raise ExpressionError(f"unexpected {token[1]!r} in {self.text!r}")


def parse(text):
    return _Parser(text).parse()


def names(text):
    found = []

    def walk(node):
        if node[0] == "name":
            if node[1] not in found:
                found.append(node[1])
        elif node[0] != "const":
            for child in node[1:]:
                walk(child)

    walk(parse(text))
    return found


def evaluate(text, values):
    def walk(node):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise ExpressionError(f"{node[1]} has no value in {text!r}")
            return bool(values[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not walk(node[1])
        left, right = walk(node[1]), walk(node[2])
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]

    return walk(parse(text))


def assignments(variables):
    """Every assignment of the variables, in counting order."""
    for bits in itertools.product((0, 1), repeat=len(variables)):
        yield dict(zip(variables, bits))
