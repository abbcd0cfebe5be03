from __future__ import annotations

from typing import Hashable, Mapping


def worst(values: Mapping[Hashable, float]) -> tuple[Hashable, float]:
    """The largest value and its label; among equal values, the first label in sorted order, so the pick
    does not hang on the order in which the values came."""
    if not values:
        raise ValueError("no values to pick from")
    label = min(values, key=lambda key: (-values[key], repr(key)))
    return label, values[label]


def least(values: Mapping[Hashable, float]) -> tuple[Hashable, float]:
    if not values:
        raise ValueError("no values to pick from")
    label = min(values, key=lambda key: (values[key], repr(key)))
    return label, values[label]
