"""Typed dataclasses to JSON and back: the model file holds nothing else (floats, strings, tuples, dicts)."""
from __future__ import annotations

import dataclasses
import types
import typing
from functools import cache


@cache
def _hints(cls) -> dict:
    return typing.get_type_hints(cls)


def from_plain(kind, value):
    """`value` as read from JSON, rebuilt as `kind` (a dataclass, tuple[...], dict[str, ...] or a scalar)."""
    if dataclasses.is_dataclass(kind):
        hints = _hints(kind)
        fields = {f.name for f in dataclasses.fields(kind) if f.init}
        return kind(**{name: from_plain(hints[name], value[name]) for name in fields})
    origin, args = typing.get_origin(kind), typing.get_args(kind)
    if origin is tuple:
        if len(args) == 2 and args[1] is Ellipsis:
            return tuple(from_plain(args[0], v) for v in value)
        return tuple(from_plain(a, v) for a, v in zip(args, value))
    if origin is dict:
        return {k: from_plain(args[1], v) for k, v in value.items()}
    if origin in (typing.Union, types.UnionType):
        return value
    if kind is typing.Any or kind is tuple:
        return _tuples(value)
    if kind is float:
        return float(value)
    if kind in (int, str, bool) and not isinstance(value, kind):
        raise TypeError(f"expected {kind.__name__}, got {type(value).__name__}")
    return value


def _tuples(value):
    return tuple(_tuples(v) for v in value) if isinstance(value, list) else value
