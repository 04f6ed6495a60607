"""Balanced orders against equation 2 and row-column order"""

import numpy as np
import pytest

from rumgrid.sequence import balanced, bound, cases, fields, inl, placement, rowcol
from rumgrid.sequence.balanced import Margins, Settings

PLACEMENT = "designs/dac10_msb/placement.csv"
SYMMETRIC_LIMIT = 1.1
PLACEMENT_LIMIT = 2.0


def centre_grid(outline, points=9):
    """A fixed grid of centres from edge to edge of the array."""
    half_x = outline.columns * outline.width / 2
    half_y = outline.rows * outline.height / 2
    return [(float(x0), float(y0)) for x0 in np.linspace(-half_x, half_x, points)
            for y0 in np.linspace(-half_y, half_y, points)]


def worst_ratio(outline, order, sweep_fields):
    """Greatest INL / equation 2 over a sweep, with the field where it occurs."""
    rows = inl.sweep(outline, order, sweep_fields)
    ratios = [(worst / limit, key, worst, limit) for key, worst, limit in rows]
    return max(ratios, key=lambda item: item[0])


# Symmetric scheme within 1.1 x equation 2 at every centre (review F6)
def test_symmetric_within_bound():
    outline = cases.CASES["sym8_square"].outline
    result = balanced.generate(outline, seed=0)
    ratio, centre, worst, limit = worst_ratio(
        outline, result.order, inl.quadratic_fields(centre_grid(outline)))
    print(f"sym8_square seed 0: worst INL {worst:.4f}, equation 2 {limit:.4f}, "
          f"ratio {ratio:.4f} at centre {centre}")
    assert ratio <= SYMMETRIC_LIMIT, \
        f"INL {worst:.4f} is {ratio:.3f} x equation 2 at centre {centre}, over {SYMMETRIC_LIMIT}"


def test_symmetric_cancels_linear():
    outline = cases.CASES["sym8_square"].outline
    errors = fields.source_errors(outline, fields.linear(0.1, -0.07))
    print(f"largest source error under a linear field: {np.abs(errors).max():.2e}")
    assert np.abs(errors).max() < 1e-12


# Non-symmetric 63-slot order against row-column order
def test_placement_half_of_rowcol():
    placed = placement.read(PLACEMENT)
    outline = placed.outline
    ours = inl.summary(inl.sweep(outline, placed.order(), inl.linear_fields()))["average"]
    peer = inl.summary(inl.sweep(outline, rowcol.generate(outline), inl.linear_fields()))["average"]
    print(f"average INL under linear errors: balanced {ours:.3f}, row-column {peer:.3f}, "
          f"ratio {ours / peer:.3f}")
    assert ours <= 0.5 * peer


def test_placement_is_generated():
    placed = placement.read(PLACEMENT)
    case = cases.CASES["dac10_msb"]
    assert placed.outline == case.outline
    result = balanced.generate(case.outline, seed=placed.seed)
    print(f"seed {placed.seed}: {result.steps} steps, {result.widenings} widenings")
    assert np.array_equal(result.order, placed.order())


# Quadratic fields on the committed order (second review, case 1)
@pytest.mark.parametrize("label, sweep", [
    ("centre at every slot", lambda outline: inl.quadratic_fields(inl.cell_centre_grid(outline))),
    ("centre on a 9 x 9 grid edge to edge",
     lambda outline: inl.quadratic_fields(centre_grid(outline))),
    ("linear plus centred quadratic", lambda outline: [
        (key, fields.combined(error, fields.quadratic())) for key, error in inl.linear_fields()]),
])
def test_placement_quadratic(label, sweep):
    placed = placement.read(PLACEMENT)
    ratio, key, worst, limit = worst_ratio(placed.outline, placed.order(), sweep(placed.outline))
    print(f"{label}: worst INL {worst:.3f}, equation 2 {limit:.3f}, ratio {ratio:.3f} at {key}")
    assert ratio <= PLACEMENT_LIMIT


def test_placement_quadratic_in_micrometres():
    placed = placement.read(PLACEMENT)
    grid = placed.outline

    # Slots 42.6 x 59.41 um, in units of the 21.3 um half width
    outline = fields.Outline("dac10_msb_um", grid.rows, grid.columns, 42.6 / 21.3, 59.41 / 21.3,
                             grid.holes)
    ratio, key, worst, limit = worst_ratio(
        outline, placed.order(), inl.quadratic_fields(inl.cell_centre_grid(outline)))
    print(f"drawn pitch: worst INL {worst:.3f}, equation 2 {limit:.3f}, ratio {ratio:.3f} at {key}")
    assert ratio <= PLACEMENT_LIMIT


def test_corner_first_order_fails_quadratic():
    outline = cases.CASES["dac10_msb"].outline
    x, y = outline.source_centres()
    order = np.argsort(-(np.abs(x) + np.abs(y)), kind="stable")
    ratio, key, worst, limit = worst_ratio(
        outline, order, inl.quadratic_fields(inl.cell_centre_grid(outline)))
    print(f"corners first: ratio {ratio:.2f} at {key}")
    assert ratio > PLACEMENT_LIMIT


# Step II on the 8 x 8 grid with Delta xy = 0 ends (review F4)
def test_zero_xy_margin_ends():
    outline = fields.square("grid", 8, 2.0)
    settings = Settings(start=Margins(0.02, 0.0, 0.0, 0.0))
    result = balanced.generate(outline, seed=0, settings=settings)
    print(f"{result.steps} steps, {result.widenings} widenings, "
          f"largest Delta xy {max(used.xy for used in result.margins):.3f}")
    assert sorted(result.order) == list(range(64))
    assert result.start.xy == 0.0
    assert max(used.xy for used in result.margins) >= 1.0


def test_margins_exhausted():
    outline = fields.square("grid", 8, 2.0)
    settings = Settings(start=Margins(0.0, 0.0, 0.0, 0.0), widenings=0)
    with pytest.raises(balanced.MarginsExhausted, match="after 0 widenings"):
        balanced.generate(outline, seed=0, settings=settings)


def test_margins_are_recorded():
    outline = cases.CASES["dac10_msb"].outline
    result = balanced.generate(outline, seed=3)
    assert len(result.margins) == 63
    for used in result.margins:
        for name in balanced.MARGINS:
            assert getattr(used, name) >= getattr(result.start, name)


def test_seed_gives_one_order():
    outline = cases.CASES["dac10_msb"].outline
    first = balanced.generate(outline, seed=5).order
    again = balanced.generate(outline, seed=5).order
    other = balanced.generate(outline, seed=6).order
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_steps_follow_equations_5_and_6():
    errors = np.array([-3.0, -1.0, 1.0, 3.0])
    zero = np.zeros(4)
    result = balanced.balance(errors, zero, zero, symmetric=True, seed=0)
    partial = np.cumsum(errors[result.order])
    print(f"order {result.order.tolist()}, partial sums {partial.tolist()}")
    assert np.abs(partial).max() == pytest.approx(bound.exact([-3, -1, 1, 3]))


@pytest.mark.parametrize("errors, x", [
    ([1.0, np.nan], [0.0, 0.0]),
    ([1.0, -1.0], [0.0]),
    ([], []),
])
def test_garbled_inputs(errors, x):
    with pytest.raises(ValueError):
        balanced.balance(errors, x, x)


# Best seed: the least score, either order of unequal scores
@pytest.mark.parametrize("values", [(2.0, 1.0), (1.0, 2.0)])
def test_best_seed_takes_least(values, monkeypatch):
    outline = fields.square("tiny", 2, 1.0)
    scores = dict(zip((7, 8), values))
    monkeypatch.setattr(cases, "score", lambda outline, order: scores[current["seed"]])
    current = {}
    generate = balanced.generate

    def tracked(outline, seed=0, settings=Settings()):
        current["seed"] = seed
        return generate(outline, seed=seed, settings=settings)
    monkeypatch.setattr(balanced, "generate", tracked)
    seed, _ = cases.best_order(cases.Case(outline, (7, 8), "two seeds"))
    assert seed == (8 if values[0] > values[1] else 7)
