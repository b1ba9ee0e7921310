"""Boolean cell functions"""

import itertools
import re

BINDING = ("|", "^", "&")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


class FunctionError(ValueError):
    pass


class Function:
    """A function in Liberty's syntax, with ! & | ^, parentheses and the constants 0 and 1"""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokenise(text)
        self._position = 0
        self._tree = self._either()
        if self._position != len(self._tokens):
            raise FunctionError(f"{text!r}: unexpected {self._tokens[self._position][1]!r}")
        self.inputs = sorted(_names(self._tree))

    def __call__(self, values):
        return _evaluate(self._tree, values)

    def _peek(self):
        return self._tokens[self._position][1] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._tokens[self._position]
        self._position += 1
        return token

    def _either(self, level=0):
        """Operators bind from | (loosest) through ^ to & (tightest)"""
        if level == len(BINDING):
            return self._single()
        node = self._either(level + 1)
        while self._peek() == BINDING[level]:
            self._take()
            node = (BINDING[level], node, self._either(level + 1))
        return node

    def _single(self):
        if self._position >= len(self._tokens):
            raise FunctionError(f"{self.text!r}: ends early")
        kind, token = self._take()
        if token == "!":
            return ("!", self._single())
        if token == "(":
            node = self._either()
            if self._peek() != ")":
                raise FunctionError(f"{self.text!r}: missing )")
            self._take()
            return node
        if kind == "name":
            return ("name", token)
        if kind == "constant":
            return ("constant", token == "1")
        raise FunctionError(f"{self.text!r}: unexpected {token!r}")


def _tokenise(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"{text!r}: cannot read at {text[position:]!r}")
        if match.group(1):
            tokens.append(("name", match.group(1)))
        elif match.group(2):
            tokens.append(("constant", match.group(2)))
        else:
            tokens.append(("operator", match.group(3)))
        position = match.end()
    if not tokens:
        raise FunctionError("empty function")
    return tokens


def _names(node):
    if node[0] == "name":
        return {node[1]}
    if node[0] == "constant":
        return set()
    return set().union(*(_names(child) for child in node[1:]))


def _evaluate(node, values):
    kind = node[0]
    if kind == "name":
        return bool(values[node[1]])
    if kind == "constant":
        return node[1]
    if kind == "!":
        return not _evaluate(node[1], values)
    left, right = _evaluate(node[1], values), _evaluate(node[2], values)
    return {"&": left and right, "|": left or right, "^": left != right}[kind]


def states(names):
    """Every assignment of the names, in binary counting order"""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def arcs(function, pin):
    """Side states in which pin switches the output, and the arc's sense"""
    others = [name for name in function.inputs if name != pin]
    sensitive, senses = [], set()
    for side in states(others):
        low, high = function({**side, pin: 0}), function({**side, pin: 1})
        if low != high:
            sensitive.append(side)
            senses.add("positive_unate" if high else "negative_unate")
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    return sensitive, sense


def when(state):
    """A state as a Liberty condition"""
    return "&".join(name if value else f"!{name}" for name, value in state.items())
