"""Balanced switching order, Steps I to III"""

from dataclasses import dataclass, replace
from itertools import permutations

import numpy as np

from rumgrid.sequence import fields

MARGINS = ("error", "x", "y", "xy")


class MarginsExhausted(RuntimeError):
    """Step II found no cells within its margins after the last widening."""


@dataclass(frozen=True)
class Margins:
    """Delta, Delta x, Delta y and Delta xy, in the units of the error and of x and y."""

    error: float
    x: float = 0.0
    y: float = 0.0
    xy: float = 0.0

    def widened(self, name, step):
        return replace(self, **{name: getattr(self, name) + getattr(step, name)})


@dataclass(frozen=True)
class Settings:
    """Fixed limits of the search; margins are fractions of B, BX, BY and BXY at Step I."""

    pick: int = 2
    start: Margins = Margins(0.02, 0.0, 0.0, 0.0)
    step: Margins = Margins(0.02, 0.25, 0.25, 0.25)
    widenings: int = 100
    candidates: int = 12


@dataclass(frozen=True)
class Order:
    """Sources in switching order, with the margins of the step that placed each."""

    order: np.ndarray
    margins: tuple
    steps: int
    widenings: int
    symmetric: bool
    start: Margins
    step: Margins

    def sequence_numbers(self):
        numbers = np.empty(self.order.size, dtype=int)
        numbers[self.order] = np.arange(1, self.order.size + 1)
        return numbers


def generate(outline, seed=0, settings=Settings(), error=None):
    """Balanced order of an outline's sources under a quadratic field centred on the array.

    A symmetric outline balances the error alone (Section 2.3); a non-symmetric
    one also holds the x and y sums of the placed cells (Section 2.4).
    """
    if settings.pick < 0 or settings.widenings < 0 or settings.candidates < 1:
        raise ValueError(f"settings out of range: {settings}")
    error = error or fields.quadratic()
    errors = fields.source_errors(outline, error)
    x, y = outline.source_centres()
    x = x - x.mean()
    y = y - y.mean()
    return balance(errors, x, y, symmetric=outline.symmetric, seed=seed, settings=settings)


def half_span(values):
    return float(max(values.max() / 2, -values.min() / 2, 0.0))


def balance(errors, x, y, symmetric=False, seed=0, settings=Settings()):
    """Steps I to III on zero-averaged errors and coordinates of the sources."""
    errors = np.asarray(errors, dtype=float)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (errors.shape == x.shape == y.shape) or errors.ndim != 1 or errors.size == 0:
        raise ValueError("errors, x and y must be equal, non-empty vectors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("errors, x and y must be finite")
    rng = np.random.default_rng(seed)

    # Step I: constants and margins in absolute units
    bound_x = half_span(x)
    bound_y = half_span(y)
    scale = Margins(half_span(errors) or 1.0, bound_x or 1.0, bound_y or 1.0,
                    (bound_x + bound_y) or 1.0)
    start = Margins(*(getattr(settings.start, name) * getattr(scale, name) for name in MARGINS))
    step = Margins(*(getattr(settings.step, name) * getattr(scale, name) for name in MARGINS))
    state = _State(errors, x, y, bound_x, bound_y, symmetric)

    order, used, total_widenings, steps = [], [], 0, 0
    while state.remaining.any():
        steps += 1

        # Step II: widen the margin that failed until some cells fit
        margins = start
        for widening in range(settings.widenings + 1):
            chosen, failed = _step_two(state, margins, settings, rng)
            if chosen is not None:
                break
            if widening == settings.widenings:
                raise MarginsExhausted(
                    f"step {steps}: no cells within {margins} after {settings.widenings} "
                    f"widenings; {failed} failed last")
            margins = margins.widened(failed, step)
            total_widenings += 1

        # Step III: number the cells and refresh the sums
        for cell in chosen:
            state.place(cell)
            order.append(cell)
            used.append(margins)

    return Order(np.array(order, dtype=int), tuple(used), steps, total_widenings, symmetric,
                 start, step)


class _State:
    def __init__(self, errors, x, y, bound_x, bound_y, symmetric):
        self.errors, self.x, self.y = errors, x, y
        self.bound_x, self.bound_y = bound_x, bound_y
        self.symmetric = symmetric
        self.remaining = np.ones(errors.size, dtype=bool)
        self.total = 0.0
        self.sum_x = 0.0
        self.sum_y = 0.0

    def place(self, cell):
        self.remaining[cell] = False
        self.total += self.errors[cell]
        self.sum_x += self.x[cell]
        self.sum_y += self.y[cell]

    def bound(self):
        return half_span(self.errors[self.remaining])


def _step_two(state, margins, settings, rng):
    """Cells a_1 .. a_p, a_p+1, a_p+2 in placing order, or None and the margin that failed."""
    cells = np.flatnonzero(state.remaining)
    errors = state.errors
    bound = state.bound()
    target = -bound if state.total <= 0 else bound
    survivors = dict.fromkeys(MARGINS, 0)

    for size in range(min(settings.pick, cells.size) + 1):
        heads = _heads(cells, size, state, bound, target, margins)
        if len(heads) == 0:
            continue
        sequences = _with_pair(heads, cells, state, margins, settings.candidates, rng)
        if sequences.size == 0:
            continue
        checks = _checks(sequences, state, margins)
        passed = np.ones(len(sequences), dtype=bool)
        for name in MARGINS:
            passed &= checks[name]
            survivors[name] += int(passed.sum())
        if passed.any():
            return _pick(sequences[passed], size, errors, rng), None

    failed = next((name for name in MARGINS if survivors[name] == 0), MARGINS[0])
    return None, failed


def _heads(cells, size, state, bound, target, margins):
    """Ordered tuples of `size` cells meeting equations 4 to 6."""
    if size == 0:
        ok = abs(state.total - target) <= margins.error
        return np.zeros((1 if ok else 0, 0), dtype=int)
    if size == 1:
        heads = cells[:, None]
    elif size == 2:
        first, second = np.meshgrid(cells, cells, indexing="ij")
        keep = first != second
        heads = np.stack([first[keep], second[keep]], axis=1)
    else:
        heads = np.array(list(permutations(cells, size)), dtype=int)
    partial = state.total + np.cumsum(state.errors[heads], axis=1)
    ok = np.all(np.abs(partial) <= bound + margins.error, axis=1)
    ok &= np.abs(partial[:, -1] - target) <= margins.error
    return heads[ok]


def _with_pair(heads, cells, state, margins, candidates, rng):
    """Each head followed by its most positive and most negative cells, within Delta."""
    errors = state.errors
    width = heads.shape[1] + 2
    rows = []
    shuffled = rng.permutation(cells)
    for head in heads:
        rest = shuffled[~np.isin(shuffled, head)]
        if rest.size == 0:
            rows.append(np.asarray(head))
            continue
        total = state.total + errors[head].sum()
        rising = total <= 0
        first = _extremes(rest, errors, rising, margins.error, candidates)
        pairs = []
        for cell in first:
            after = rest[rest != cell]
            if after.size == 0:
                pairs.append([cell])
                continue
            for mate in _extremes(after, errors, not rising, margins.error, candidates):
                pairs.append([cell, mate])
        rows.extend(np.concatenate([head, pair]) for pair in pairs)
    if not rows:
        return np.zeros((0, width), dtype=int)
    length = max(len(row) for row in rows)
    rows = [row for row in rows if len(row) == length]
    return np.array(rows, dtype=int)


def _extremes(cells, errors, positive, margin, candidates):
    """Cells within `margin` of the most positive (or negative) error, most extreme first."""
    values = errors[cells] if positive else -errors[cells]
    near = cells[values >= values.max() - margin]
    ranked = near[np.argsort(-(errors[near] if positive else -errors[near]), kind="stable")]
    return ranked[:candidates]


def _checks(sequences, state, margins):
    """Equations 10 to 12 at every prefix; equations 4 to 6 hold already."""
    sum_x = state.sum_x + np.cumsum(state.x[sequences], axis=1)
    sum_y = state.sum_y + np.cumsum(state.y[sequences], axis=1)
    ok = np.ones(len(sequences), dtype=bool)
    if state.symmetric:
        return {"error": ok, "x": ok, "y": ok, "xy": ok}
    near_x = np.all(np.abs(sum_x) <= state.bound_x + margins.x, axis=1)
    near_y = np.all(np.abs(sum_y) <= state.bound_y + margins.y, axis=1)
    spread = np.abs(np.abs(sum_x) + np.abs(sum_y) - (state.bound_x + state.bound_y))
    balanced = np.all(spread <= margins.xy, axis=1)
    return {"error": ok, "x": near_x, "y": near_y, "xy": balanced}


def _pick(sequences, size, errors, rng):
    """The most extreme pair, then a random head among the equals."""
    if sequences.shape[1] > size:
        swing = np.abs(errors[sequences[:, size:]]).sum(axis=1)
        sequences = sequences[swing >= swing.max() - 1e-12 * max(1.0, swing.max())]
    return [int(cell) for cell in sequences[rng.integers(len(sequences))]]
