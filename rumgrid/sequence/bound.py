"""INL lower bounds of an error set"""

from collections import Counter
from fractions import Fraction

import numpy as np

SUBSET_VALUES = 22
STATE_LIMIT = 1 << 22


class BoundUndecided(RuntimeError):
    """The exact bound needs more states than the limit allows."""


class BoundUnscalable(ValueError):
    """A value that does not become an integer at the given scale."""


def simple(errors):
    """Equation 2: max(emax / 2, -emin / 2) of zero-averaged errors."""
    values = np.asarray(errors, dtype=float)
    if values.size == 0:
        raise ValueError("no errors")
    if not np.all(np.isfinite(values)):
        raise ValueError("errors hold a value that is not finite")
    values = values - values.mean()
    return float(max(values.max() / 2, -values.min() / 2))


def scaled(errors, scale=1):
    """Integers equal to errors x scale, or BoundUnscalable."""
    if not isinstance(scale, (int, np.integer, Fraction)) or isinstance(scale, bool) or scale <= 0:
        raise BoundUnscalable(f"scale {scale!r} is not a positive integer or fraction")
    integers = []
    for value in errors:
        if isinstance(value, (bool, np.bool_)) or not isinstance(
                value, (int, float, Fraction, np.integer, np.floating)):
            raise BoundUnscalable(f"{value!r} is not a number")
        if isinstance(value, (float, np.floating)) and not np.isfinite(value):
            raise BoundUnscalable(f"{value!r} is not finite")
        exact = Fraction(value) * Fraction(scale)
        if exact.denominator != 1:
            raise BoundUnscalable(f"{value!r} x {scale} is not an integer: "
                                  f"the value is exactly {Fraction(value)}")
        integers.append(int(exact))
    return integers


def exact(errors, scale=1, state_limit=STATE_LIMIT):
    """Least, over all orders, of the largest |partial sum|, in the units of errors.

    The errors are used as given, not zero-averaged: a set that does not sum to
    zero ends at its sum.
    """
    integers = scaled(errors, scale)
    if not integers:
        raise ValueError("no errors")
    if sum(abs(value) for value in integers) >= 1 << 62:
        raise BoundUnscalable(f"errors x {scale} overflow 64-bit sums")

    # Take the smaller of the two programmes
    counts = Counter(integers)
    by_counts = int(np.prod([count + 1 for count in counts.values()], dtype=object))
    by_subsets = 1 << len(integers) if len(integers) <= SUBSET_VALUES else None
    if by_subsets is not None and by_subsets <= by_counts:
        states, programme = by_subsets, lambda: _over_subsets(integers)
    else:
        states, programme = by_counts, lambda: _over_counts(counts)
    if states > state_limit:
        raise BoundUndecided(f"{len(integers)} values ({len(counts)} distinct) need "
                             f"{states} states, over the limit of {state_limit}")
    return Fraction(programme(), 1) / Fraction(scale)


def _walk(sums, predecessors, level):
    """Least worst |sum| to each state, reached one element at a time."""
    top = np.iinfo(np.int64).max
    best = np.full(sums.size, top, dtype=np.int64)
    best[0] = 0
    for size in range(1, int(level.max()) + 1):
        states = np.flatnonzero(level == size)
        reach = np.full(states.size, top, dtype=np.int64)
        for has, step in predecessors(states):
            reach[has] = np.minimum(reach[has], best[states[has] - step[has]])
        best[states] = np.maximum(reach, np.abs(sums[states]))
    return int(best[-1])


def _over_subsets(values):
    count = len(values)
    sums = np.zeros(1 << count, dtype=np.int64)
    level = np.zeros(1 << count, dtype=np.int64)
    for bit, value in enumerate(values):
        sums[1 << bit: 1 << (bit + 1)] = sums[: 1 << bit] + value
        level[1 << bit: 1 << (bit + 1)] = level[: 1 << bit] + 1

    def predecessors(states):
        for bit in range(count):
            has = (states >> bit) & 1 == 1
            yield has, np.full(states.size, 1 << bit, dtype=np.int64)
    return _walk(sums, predecessors, level)


def _over_counts(counts):
    values = sorted(counts)
    shape = [counts[value] + 1 for value in values]
    used = np.indices(shape).reshape(len(shape), -1)
    sums = (np.array(values, dtype=np.int64)[:, None] * used).sum(axis=0)
    level = used.sum(axis=0)
    strides = np.cumprod([1] + shape[:0:-1])[::-1]

    def predecessors(states):
        for dimension, stride in enumerate(strides):
            has = used[dimension, states] > 0
            yield has, np.full(states.size, stride, dtype=np.int64)
    return _walk(sums, predecessors, level)
