"""Equation 2 and the exact bound"""

from collections import Counter
from fractions import Fraction
from itertools import permutations

import numpy as np
import pytest

from rumgrid.sequence import bound


def brute_force(values):
    return min(max(abs(sum(order[:k])) for k in range(len(order) + 1))
               for order in permutations(values))


def test_paper_example():
    print("exact {-1, -3, 4} =", bound.exact([-1, -3, 4]), "; equation 2 =", bound.simple([-1, -3, 4]))
    assert bound.exact([-1, -3, 4]) == 3
    assert bound.simple([-1, -3, 4]) == 2


# Equation 2 picks the larger of emax / 2 and -emin / 2, either way round
@pytest.mark.parametrize("errors, expected", [([4, -1, -3], 2.0), ([-4, 1, 3], 2.0),
                                              ([3, 1, -4], 2.0), ([6, -2, -4], 3.0),
                                              ([-6, 2, 4], 3.0)])
def test_simple_picks_larger_side(errors, expected):
    assert bound.simple(errors) == expected


def test_simple_zero_averages():
    assert bound.simple([5, 5, 5]) == 0.0
    assert bound.simple([11, 9, 7]) == pytest.approx(1.0)


@pytest.mark.parametrize("errors", [[], [1.0, float("nan")], [float("inf"), -1.0]])
def test_simple_refuses_garbled(errors):
    with pytest.raises(ValueError):
        bound.simple(errors)


# Both programmes against every order of small fixed sets
CASES = [[2, -1, -1], [-1, -3, 4], [5, -2, -2, -1], [3, 3, -2, -2, -2], [1, -1, 1, -1, 2, -2],
         [7, -3, -3, 2, -3], [4, 4, -4, -4, 1, -1], [0, 0, 0], [6]]


@pytest.mark.parametrize("values", CASES)
def test_programmes_match_brute_force(values):
    expected = brute_force(values)
    assert bound._over_subsets(values) == expected
    assert bound._over_counts(Counter(values)) == expected


def test_repeated_values_use_counts():
    values = [3] * 10 + [-1] * 30
    print("states by subset:", 1 << 40, "; by count:", 11 * 31)
    assert bound.exact(values) == 2


def test_scaled_floats():
    assert bound.exact([0.5, -0.25, -0.25], scale=4) == Fraction(1, 4)
    assert bound.exact([Fraction(1, 3), Fraction(-2, 3), Fraction(1, 3)], scale=3) == Fraction(1, 3)


def test_unscalable_float_raises():
    with pytest.raises(bound.BoundUnscalable, match="not an integer"):
        bound.exact([0.1, -0.1], scale=10)
    with pytest.raises(bound.BoundUnscalable):
        bound.exact([1.5, -1.5])
    with pytest.raises(bound.BoundUnscalable):
        bound.exact([float("nan"), 1.0])
    with pytest.raises(bound.BoundUnscalable):
        bound.exact([True, -1])
    with pytest.raises(bound.BoundUnscalable, match="not a number"):
        bound.exact(["1", -1])


@pytest.mark.parametrize("scale", [0, -2, 0.5, "4"])
def test_bad_scale_raises(scale):
    with pytest.raises(bound.BoundUnscalable, match="scale"):
        bound.exact([1, -1], scale=scale)


def test_state_limit_raises():
    rng = np.random.default_rng(4)
    values = [int(value) for value in rng.integers(-500, 500, 40)]
    with pytest.raises(bound.BoundUndecided, match="over the limit"):
        bound.exact(values)


def test_state_limit_is_exact():
    values = [1, -1, 2, -2]
    assert bound.exact(values, state_limit=16) == 1
    with pytest.raises(bound.BoundUndecided):
        bound.exact(values, state_limit=15)


def test_overflow_raises():
    with pytest.raises(bound.BoundUnscalable, match="overflow"):
        bound.exact([1 << 62, -(1 << 62)])


def test_empty_raises():
    with pytest.raises(ValueError):
        bound.exact([])
