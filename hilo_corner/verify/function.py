"""A Liberty pin `function` evaluated for the verification bench, written apart from the characterisation's
(measure/arcs.py) and the writers' (logic.py) so that a slip in either cannot hide in the check.

Liberty's precedence, tightest first: inversion (prefix !, postfix '), XOR (^), AND (& * or a space), OR (| +).
"""
from __future__ import annotations

import itertools
import re
from collections.abc import Callable

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|([!'^&*|+()]))")
Evaluator = Callable[[dict[str, bool]], bool]


class FunctionError(ValueError):
    """A function the evaluator cannot read; the message quotes it."""


def _tokens(text: str) -> list[str]:
    tokens, pos = [], 0
    while text[pos:].strip():
        match = _TOKEN.match(text, pos)
        if not match:
            raise FunctionError(f"cannot read Liberty function {text!r} at {text[pos:]!r}")
        tokens.append(match.group(match.lastindex))
        pos = match.end()
    return tokens


class _Parser:
    def __init__(self, text: str):
        self.text, self.tokens, self.pos = text, _tokens(text), 0

    def peek(self) -> str | None:
        return self.tokens[self.pos] if self.pos < len(self.tokens) else None

    def take(self) -> str:
        token = self.peek()
        if token is None:
            raise FunctionError(f"Liberty function {self.text!r} ends too early")
        self.pos += 1
        return token

    def parse(self) -> Evaluator:
        node = self.disjunction()
        if self.peek() is not None:
            raise FunctionError(f"Liberty function {self.text!r}: unexpected {self.peek()!r}")
        return node

    def disjunction(self) -> Evaluator:
        terms = [self.conjunction()]
        while self.peek() in ("|", "+"):
            self.take()
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else lambda v: any(t(v) for t in terms)

    def conjunction(self) -> Evaluator:
        factors = [self.exclusive()]
        # a space between two operands is an AND too: the next token then opens an operand
        while self.peek() in ("&", "*") or (self.peek() is not None and self.peek() not in ("|", "+", ")", "^", "'")):
            if self.peek() in ("&", "*"):
                self.take()
            factors.append(self.exclusive())
        return factors[0] if len(factors) == 1 else lambda v: all(f(v) for f in factors)

    def exclusive(self) -> Evaluator:
        operands = [self.inverted()]
        while self.peek() == "^":
            self.take()
            operands.append(self.inverted())
        return operands[0] if len(operands) == 1 else lambda v: sum(o(v) for o in operands) % 2 == 1

    def inverted(self) -> Evaluator:
        if self.peek() == "!":
            self.take()
            inner = self.inverted()
            node = lambda v: not inner(v)  # noqa: E731
        else:
            node = self.atom()
        while self.peek() == "'":
            self.take()
            node = (lambda inner: lambda v: not inner(v))(node)
        return node

    def atom(self) -> Evaluator:
        token = self.take()
        if token == "(":
            node = self.disjunction()
            if self.take() != ")":
                raise FunctionError(f"Liberty function {self.text!r}: unbalanced parentheses")
            return node
        if token in ("0", "1"):
            return lambda v: token == "1"
        if not re.match(r"[A-Za-z_]", token):
            raise FunctionError(f"Liberty function {self.text!r}: unexpected {token!r}")
        return lambda v: v[token]


def evaluator(function: str) -> Evaluator:
    return _Parser(function).parse()


def sensitising_inputs(function: str, inputs: tuple[str, ...], related_pin: str) -> dict[str, bool]:
    """The first values of the other inputs (all high first) under which the output follows `related_pin`."""
    evaluate = evaluator(function)
    others = [p for p in inputs if p != related_pin]
    for combo in itertools.product((True, False), repeat=len(others)):
        side = dict(zip(others, combo))
        if evaluate({**side, related_pin: True}) != evaluate({**side, related_pin: False}):
            return side
    raise FunctionError(f"{related_pin} never changes the output of {function!r}")
