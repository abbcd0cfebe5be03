from __future__ import annotations

import re
from dataclasses import dataclass

from ..errors import VolgaError

TOKEN = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()])")


def parse(text: str):
    """A Liberty function ('!(A & B)', 'A*B + C', "A'") as a tree: a pin name, 0 or 1, ('!', a), or
    (op, a, b) with op one of & | ^."""
    tokens, at = [], 0
    while at < len(text):
        if text[at:].strip() == "":
            break
        m = TOKEN.match(text, at)
        if not m:
            raise VolgaError(f"cannot read the function {text!r} at {text[at:].strip()!r}")
        tokens.append(m.group(1))
        at = m.end()
    tokens.reverse()

    def peek() -> str:
        return tokens[-1] if tokens else ""

    def atom():
        token = tokens.pop() if tokens else ""
        if token == "!":
            return ("!", atom())
        if token == "(":
            value = either()
            if peek() != ")":
                raise VolgaError(f"cannot read the function {text!r}: unbalanced parentheses")
            tokens.pop()
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            value = token
        else:
            raise VolgaError(f"cannot read the function {text!r}")
        while peek() == "'":
            tokens.pop()
            value = ("!", value)
        return value

    def unequal():
        value = atom()
        while peek() == "^":
            tokens.pop()
            value = ("^", value, atom())
        return value

    def both():
        value = unequal()
        while peek() not in ("", ")", "|", "+"):
            if peek() in ("&", "*"):
                tokens.pop()
            value = ("&", value, unequal())
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            tokens.pop()
            value = ("|", value, both())
        return value

    tree = either()
    if tokens:
        raise VolgaError(f"cannot read the function {text!r}")
    return tree


def names(tree) -> set[str]:
    if isinstance(tree, tuple):
        return set().union(*(names(part) for part in tree[1:]))
    return {tree} if isinstance(tree, str) else set()


def evaluate(tree, levels: dict[str, int]) -> int:
    if isinstance(tree, tuple):
        parts = [evaluate(part, levels) for part in tree[1:]]
        if tree[0] == "!":
            return 1 - parts[0]
        return {"&": min(parts), "|": max(parts), "^": sum(parts) % 2}[tree[0]]
    if isinstance(tree, str):
        if tree not in levels:
            raise VolgaError(f"the function names {tree}, which is no pin or state of the cell")
        return levels[tree]
    return tree


def literals(text: str) -> dict[str, int]:
    """A legal condition that is a conjunction of pins and negated pins ('SLEEP & PARK', '!TE'): the level
    that each pin is held at."""
    held: dict[str, int] = {}

    def walk(tree) -> None:
        if isinstance(tree, tuple) and tree[0] == "&":
            walk(tree[1])
            walk(tree[2])
        elif isinstance(tree, str):
            held[tree] = 1
        elif isinstance(tree, tuple) and tree[0] == "!" and isinstance(tree[1], str):
            held[tree[1]] = 0
        else:
            raise VolgaError(f"legal = {text!r}: only a conjunction of pins or negated pins can be characterised")

    walk(parse(text))
    return held


@dataclass(frozen=True)
class Flop:
    """An edge-triggered register: state (as Liberty names it), its clock pin and the next-state function."""
    state: str
    clocked_on: str
    next_state: str

    @property
    def inverse(self) -> str:
        return self.state + "N"
