"""Outlines, fields and INL curves"""

import numpy as np
import pytest

from rumgrid.sequence import fields, inl


def test_six_bit_coordinates_and_weights():
    outline = fields.square("grid", 8, 2.0)
    x, y = outline.source_centres()
    print("x centres:", sorted(set(x.tolist())))
    assert sorted(set(x.tolist())) == [-7, -5, -3, -1, 1, 3, 5, 7]
    assert outline.area == 4.0
    errors = fields.source_errors(outline, fields.linear(0.1, 0.0), zero_average=False)
    assert errors.max() == pytest.approx(4 * 0.7)


def test_hole_leaves_slot_out():
    outline = fields.square("holed", 8, 2.0, holes=[(3, 4)])
    assert len(outline.sources) == 63
    assert (3, 4) not in outline.slots
    assert not outline.contains(3, 4) and outline.contains(3, 3)
    assert outline.centre(3, 4) == (1.0, -1.0)


def test_symmetric_halves():
    outline = fields.symmetric_square("sym", 16, 32)
    assert len(outline.sources) == 256
    for first, second in outline.sources:
        assert outline.mirror(*first) == second
    errors = fields.source_errors(outline, fields.quadratic(), zero_average=False)
    x, y = outline.source_centres()
    assert errors == pytest.approx(0.01 * (x ** 2 + y ** 2))


@pytest.mark.parametrize("arguments", [
    dict(name="empty", rows=0, columns=4),
    dict(name="flat", rows=4, columns=4, width=0.0),
    dict(name="off", rows=4, columns=4, holes=frozenset({(4, 0)})),
    dict(name="lonely", rows=4, columns=4, holes=frozenset({(0, 0)}), symmetric=True),
    dict(name="odd", rows=3, columns=3, symmetric=True),
])
def test_bad_outline(arguments):
    with pytest.raises(fields.OutlineError):
        fields.Outline(**arguments)


def test_quadratic_centre_moves():
    error = fields.quadratic(0.01, 0.02, 1.0, -2.0)
    assert error(1.0, -2.0) == 0.0
    assert error(3.0, 0.0) == pytest.approx(0.01 * 4 + 0.02 * 4)


def test_curve_is_endpoint_inl():
    errors = np.array([3.0, 1.0, -1.0, 1.0])
    curve = inl.curve(errors, [0, 1, 2, 3])
    assert curve == pytest.approx([2.0, 2.0, 0.0, 0.0])


# The worst is the largest magnitude, positive or negative peak
@pytest.mark.parametrize("errors, expected", [([2.0, -1.0, -1.0, 0.0], 2.0),
                                              ([-2.0, 1.0, 1.0, 0.0], 2.0),
                                              ([1.0, 2.0, -1.0, -2.0], 3.0),
                                              ([-1.0, -2.0, 1.0, 2.0], 3.0)])
def test_worst_either_sign(errors, expected):
    assert inl.worst(errors, [0, 1, 2, 3]) == pytest.approx(expected)


@pytest.mark.parametrize("order", [[0, 1, 2], [0, 1, 2, 2], [0, 1, 2, 4], [[0, 1], [2, 3]]])
def test_order_must_be_permutation(order):
    with pytest.raises(inl.OrderError):
        inl.curve([1.0, -1.0, 1.0, -1.0], order)


# Summary picks the greatest ratio and the greatest INL, in either order
@pytest.mark.parametrize("rows", [
    [("a", 3.0, 2.0), ("b", 2.0, 1.0)],
    [("b", 2.0, 1.0), ("a", 3.0, 2.0)],
])
def test_summary_picks_worst(rows):
    result = inl.summary(rows)
    assert result["ratio"] == 2.0 and result["at"] == "b"
    assert result["greatest"] == 3.0
    assert result["average"] == 2.5 and result["bound"] == 1.5


def test_summary_refuses_empty():
    with pytest.raises(ValueError):
        inl.summary([])


def test_summary_zero_bound():
    assert inl.summary([("flat", 0.0, 0.0), ("b", 1.0, 1.0)])["ratio"] == 1.0
    assert inl.summary([("flat", 0.5, 0.0)])["ratio"] == float("inf")
