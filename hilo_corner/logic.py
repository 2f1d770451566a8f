"""Liberty boolean functions, parsed once so the Verilog model and the Yosys gate map agree on them; and the Verilog
expressions the Verilog model assigns, parsed back by the check that reads the written Verilog."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

# Liberty precedence, loosest first: OR (+ |), AND (* & or a space), XOR (^), NOT (! prefix, ' postfix).
_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[()!'^*&|+])")


@dataclass(frozen=True)
class Expr:
    op: str  # "pin", "const", "not", "and", "or", "xor"
    args: tuple = ()
    name: str = ""

    def evaluate(self, values: dict[str, bool]) -> bool:
        if self.op == "pin":
            return values[self.name]
        if self.op == "const":
            return self.name == "1"
        results = [a.evaluate(values) for a in self.args]
        if self.op == "not":
            return not results[0]
        if self.op == "and":
            return all(results)
        if self.op == "or":
            return any(results)
        return bool(sum(results) % 2)

    def verilog(self) -> str:
        """Fully parenthesised, so Verilog's own precedence never matters."""
        if self.op == "pin":
            return self.name
        if self.op == "const":
            return f"1'b{self.name}"
        if self.op == "not":
            return f"~{self.args[0].verilog()}"
        joiner = {"and": " & ", "or": " | ", "xor": " ^ "}[self.op]
        return "(" + joiner.join(a.verilog() for a in self.args) + ")"

    def liberty(self) -> str:
        """Fully parenthesised Liberty text, which parse_function reads back to this expression."""
        if self.op in ("pin", "const"):
            return self.name
        if self.op == "not":
            return f"!{self.args[0].liberty()}"
        joiner = {"and": " & ", "or": " | ", "xor": " ^ "}[self.op]
        return "(" + joiner.join(a.liberty() for a in self.args) + ")"

    def pins(self) -> tuple[str, ...]:
        if self.op == "pin":
            return (self.name,)
        return tuple(dict.fromkeys(p for a in self.args for p in a.pins()))


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = []
        position = 0
        while position < len(text.rstrip()):
            match = _TOKEN.match(text, position)
            if not match:
                raise ValueError(f"cannot read Liberty function {text!r} at {text[position:]!r}")
            self.tokens.append(match.group(1))
            position = match.end()
        self.at = 0

    def peek(self) -> str | None:
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self) -> str:
        self.at += 1
        return self.tokens[self.at - 1]

    def binary(self, op: str, symbols: set[str], lower) -> Expr:
        args = [lower()]
        while self.peek() in symbols:
            self.take()
            args.append(lower())
        return args[0] if len(args) == 1 else Expr(op, tuple(args))

    def orexpr(self) -> Expr:
        return self.binary("or", {"+", "|"}, self.andexpr)

    def andexpr(self) -> Expr:
        args = [self.xorexpr()]
        # A space between two operands is an AND in Liberty, so an operand start continues the product.
        while self.peek() in {"*", "&"} or self._starts_operand():
            if self.peek() in {"*", "&"}:
                self.take()
            args.append(self.xorexpr())
        return args[0] if len(args) == 1 else Expr("and", tuple(args))

    def xorexpr(self) -> Expr:
        return self.binary("xor", {"^"}, self.unary)

    def _starts_operand(self) -> bool:
        token = self.peek()
        return token is not None and (token in {"(", "!"} or token[0].isalnum() or token[0] == "_")

    def unary(self) -> Expr:
        token = self.take() if self.peek() is not None else None
        if token == "!":
            result = Expr("not", (self.unary(),))
        elif token == "(":
            result = self.orexpr()
            if self.peek() != ")":
                raise ValueError(f"unbalanced parentheses in Liberty function {self.text!r}")
            self.take()
        elif token in {"0", "1"}:
            result = Expr("const", name=token)
        elif token is not None and (token[0].isalpha() or token[0] == "_"):
            result = Expr("pin", name=token)
        else:
            raise ValueError(f"unexpected {token!r} in Liberty function {self.text!r}")
        while self.peek() == "'":
            self.take()
            result = Expr("not", (result,))
        return result


def parse_function(text: str) -> Expr:
    parser = _Parser(text)
    expr = parser.orexpr()
    if parser.peek() is not None:
        raise ValueError(f"trailing {parser.peek()!r} in Liberty function {text!r}")
    return expr


# Verilog's bitwise operators on one-bit operands, tightest first: ~ (prefix), &, ^, |; constants 1'b0 and 1'b1.
_VERILOG_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|1'b[01]|[()~&^|])")
_VERILOG_BINARY = (("or", "|"), ("xor", "^"), ("and", "&"))  # loosest first


def parse_verilog_expression(text: str) -> Expr:
    """A Verilog expression of one-bit pins, 1'b0/1'b1 and ~ & ^ |, with Verilog's precedence (what Expr.verilog
    writes); anything else is a ValueError naming the text."""
    tokens, position = [], 0
    while position < len(text.rstrip()):
        match = _VERILOG_TOKEN.match(text, position)
        if not match:
            raise ValueError(f"cannot read Verilog expression {text!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    at = 0

    def peek() -> str | None:
        return tokens[at] if at < len(tokens) else None

    def take() -> str | None:
        nonlocal at
        at += 1
        return tokens[at - 1] if at <= len(tokens) else None

    def binary(level: int) -> Expr:
        if level == len(_VERILOG_BINARY):
            return unary()
        op, symbol = _VERILOG_BINARY[level]
        args = [binary(level + 1)]
        while peek() == symbol:
            take()
            args.append(binary(level + 1))
        return args[0] if len(args) == 1 else Expr(op, tuple(args))

    def unary() -> Expr:
        token = take()
        if token == "~":
            return Expr("not", (unary(),))
        if token == "(":
            inner = binary(0)
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in Verilog expression {text!r}")
            return inner
        if token is not None and token.startswith("1'b"):
            return Expr("const", name=token[-1])
        if token is not None and (token[0].isalpha() or token[0] == "_"):
            return Expr("pin", name=token)
        raise ValueError(f"unexpected {token!r} in Verilog expression {text!r}")

    expr = binary(0)
    if peek() is not None:
        raise ValueError(f"trailing {peek()!r} in Verilog expression {text!r}")
    return expr


def truth_table(expr: Expr, pins: tuple[str, ...]) -> tuple[bool, ...]:
    """Outputs for every input combination, pins[0] the most significant; compares functions by value."""
    return tuple(expr.evaluate(dict(zip(pins, bits))) for bits in itertools.product((False, True), repeat=len(pins)))


def sensitising_states(function: str, inputs: tuple[str, ...], related_pin: str) -> list[tuple[dict[str, bool], str]]:
    """Every assignment of the other inputs (all high first) under which the output follows `related_pin`, each
    with the Liberty timing_sense it gives there."""
    expr = parse_function(function)
    others = [p for p in inputs if p != related_pin]
    states = []
    for combo in itertools.product((True, False), repeat=len(others)):
        side = dict(zip(others, combo))
        high, low = expr.evaluate({**side, related_pin: True}), expr.evaluate({**side, related_pin: False})
        if high != low:
            states.append((side, "positive_unate" if high else "negative_unate"))
    return states


@dataclass(frozen=True)
class FunctionArc:
    """An arc a function gives: the output follows `related_pin` in `state` (the other inputs' values) with `sense`."""
    output_pin: str
    related_pin: str
    state: dict[str, bool]
    sense: str  # positive_unate or negative_unate


def function_arcs(cell: str, functions: dict[str, str], inputs: tuple[str, ...]) -> list[FunctionArc]:
    """Every (output, input) pair whose output depends on the input, outputs in the given order and inputs in
    `inputs`' order, each at its first sensitising state (the other inputs all high first). An input whose states give
    both senses (a non-unate arc) is refused by name: one timing group per sense is not built yet."""
    arcs = []
    for output, function in functions.items():
        for pin in inputs:
            states = sensitising_states(function, inputs, pin)
            senses = sorted({sense for _, sense in states})
            if len(senses) > 1:
                raise ValueError(f"{cell} {pin} -> {output}: non-unate ({', '.join(senses)} in different states of "
                                 f"{function!r}); one timing group per sense is not built yet")
            if states:
                arcs.append(FunctionArc(output, pin, states[0][0], states[0][1]))
    return arcs


def state_name(state: dict[str, bool]) -> str:
    """A sensitising state as reports and errors name it: "A1=1 A2=0", pins in the state's order."""
    return " ".join(f"{pin}={int(high)}" for pin, high in state.items())
