"""Liberty function expressions: parse, evaluate, and write as Verilog."""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Node:
    operator: str          # name, const, not, and, or, xor
    operands: tuple = ()
    name: str = ""

    def variables(self):
        if self.operator == "name":
            return {self.name}
        return set().union(*(operand.variables() for operand in self.operands)) if self.operands else set()

    def value(self, inputs):
        if self.operator == "name":
            return bool(inputs[self.name])
        if self.operator == "const":
            return self.name == "1"
        values = [operand.value(inputs) for operand in self.operands]
        if self.operator == "not":
            return not values[0]
        if self.operator == "and":
            return all(values)
        if self.operator == "or":
            return any(values)
        return sum(values) % 2 == 1

    def verilog(self):
        if self.operator in ("name", "const"):
            return self.name if self.operator == "name" else f"1'b{self.name}"
        if self.operator == "not":
            return f"~{self.operands[0].verilog()}"
        joint = {"and": " & ", "or": " | ", "xor": " ^ "}[self.operator]
        return "(" + joint.join(operand.verilog() for operand in self.operands) + ")"


def parse(text):
    tokens = []
    for match in TOKEN.finditer(text.strip()):
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!&*|+^()":
            raise FunctionError(f"function {text!r}: unexpected {symbol!r}")
        tokens.append(("name", name) if name else ("const", constant) if constant else ("symbol", symbol))
    if not tokens:
        raise FunctionError("empty function")
    node, rest = _or(tokens, text)
    if rest:
        raise FunctionError(f"function {text!r}: unexpected {rest[0][1]!r}")
    return node


# precedence from low to high: | + then ^ then & * then !

def _binary(tokens, text, symbols, operator, lower):
    node, tokens = lower(tokens, text)
    operands = [node]
    while tokens and tokens[0][0] == "symbol" and tokens[0][1] in symbols:
        node, tokens = lower(tokens[1:], text)
        operands.append(node)
    return (operands[0] if len(operands) == 1 else Node(operator, tuple(operands))), tokens


def _or(tokens, text):
    return _binary(tokens, text, "|+", "or", _xor)


def _xor(tokens, text):
    return _binary(tokens, text, "^", "xor", _and)


def _and(tokens, text):
    return _binary(tokens, text, "&*", "and", _not)


def _not(tokens, text):
    if not tokens:
        raise FunctionError(f"function {text!r}: ends too early")
    kind, word = tokens[0]
    if (kind, word) == ("symbol", "!"):
        node, rest = _not(tokens[1:], text)
        return Node("not", (node,)), rest
    if (kind, word) == ("symbol", "("):
        node, rest = _or(tokens[1:], text)
        if not rest or rest[0] != ("symbol", ")"):
            raise FunctionError(f"function {text!r}: unbalanced brackets")
        return node, rest[1:]
    if kind in ("name", "const"):
        return Node(kind, name=word), tokens[1:]
    raise FunctionError(f"function {text!r}: unexpected {word!r}")


def vectors(names):
    """Every assignment of the named inputs, in counting order (first name most significant)."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def side_states(function, inputs, pin):
    """Assignments of the other inputs under which pin moves the output, each with its sense."""
    others = [name for name in inputs if name != pin]
    found = []
    for state in vectors(others):
        low, high = function.value({**state, pin: 0}), function.value({**state, pin: 1})
        if low != high:
            found.append((state, "positive_unate" if high else "negative_unate"))
    return found


def sense(function, inputs, pin):
    senses = {item for _, item in side_states(function, inputs, pin)}
    if not senses:
        return None
    return senses.pop() if len(senses) == 1 else "non_unate"
