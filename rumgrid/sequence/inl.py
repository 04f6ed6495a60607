"""INL of a switching order under gradient fields"""

import numpy as np

from rumgrid.sequence import fields
from rumgrid.sequence.bound import simple

PAPER_SWEEP = np.linspace(-0.1, 0.1, 9)


class OrderError(ValueError):
    """An order that is not a permutation of the sources."""


def check_order(order, count):
    order = np.asarray(order)
    if order.ndim != 1 or order.size != count or not np.array_equal(np.sort(order), np.arange(count)):
        raise OrderError(f"order is not a permutation of {count} sources")
    return order


def curve(errors, order):
    """INL(k) for k = 1 .. N, errors zero-averaged: endpoint INL."""
    errors = np.asarray(errors, dtype=float)
    order = check_order(order, errors.size)
    return np.cumsum(errors[order] - errors.mean())


def worst(errors, order):
    return float(np.abs(curve(errors, order)).max())


def linear_fields(coefficients=PAPER_SWEEP):
    return [((float(a11), float(a12)), fields.linear(a11, a12))
            for a11 in coefficients for a12 in coefficients]


def cell_centre_grid(outline):
    """Centres at every slot centre of the full grid, holes included."""
    columns = [outline.centre(0, column)[0] for column in range(outline.columns)]
    rows = [outline.centre(row, 0)[1] for row in range(outline.rows)]
    return [(x0, y0) for x0 in columns for y0 in rows]


def index_grid(outline):
    """Centres on the grid of slot indices from the middle, one unit a slot."""
    columns = np.arange(outline.columns) - (outline.columns - 1) / 2
    rows = np.arange(outline.rows) - (outline.rows - 1) / 2
    return [(float(x0), float(y0)) for x0 in columns for y0 in rows]


def quadratic_fields(centres, a21=0.01, a22=0.01):
    return [((x0, y0), fields.quadratic(a21, a22, x0, y0)) for x0, y0 in centres]


def sweep(outline, order, sweep_fields):
    """Worst INL and equation 2 for each field of a sweep."""
    rows = []
    for key, error in sweep_fields:
        errors = fields.source_errors(outline, error)
        rows.append((key, worst(errors, order), simple(errors)))
    return rows


def summary(rows):
    """Average and greatest INL, average bound and greatest ratio to it over a sweep."""
    if not rows:
        raise ValueError("empty sweep")
    inl = np.array([row[1] for row in rows])
    bounds = np.array([row[2] for row in rows])
    ratios = np.where(bounds > 0, inl / np.where(bounds > 0, bounds, 1), np.where(inl > 0, np.inf, 1.0))
    at = int(np.argmax(ratios))
    return {
        "average": float(inl.mean()),
        "greatest": float(inl.max()),
        "bound": float(bounds.mean()),
        "ratio": float(ratios[at]),
        "at": rows[at][0],
    }
