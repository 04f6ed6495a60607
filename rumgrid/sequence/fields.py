"""Outlines, coordinates and gradient fields"""

from dataclasses import dataclass, field

import numpy as np


class OutlineError(ValueError):
    """An outline that cannot hold a unary array."""


@dataclass(frozen=True)
class Outline:
    """A grid of slots, some left out, each slot `width` x `height` 8-bit unit cells.

    Rows count upwards from the bottom and columns rightwards from the left.
    In a symmetric outline each source is two half cells placed point-symmetrically
    about the array centre; otherwise each slot is a source.
    """

    name: str
    rows: int
    columns: int
    width: float = 1.0
    height: float = 1.0
    holes: frozenset = field(default_factory=frozenset)
    symmetric: bool = False

    def __post_init__(self):
        if self.rows < 1 or self.columns < 1:
            raise OutlineError(f"{self.name}: {self.rows} x {self.columns} slots")
        if self.width <= 0 or self.height <= 0:
            raise OutlineError(f"{self.name}: slot {self.width} x {self.height}")
        object.__setattr__(self, "holes", frozenset(tuple(hole) for hole in self.holes))
        for row, column in self.holes:
            if not (0 <= row < self.rows and 0 <= column < self.columns):
                raise OutlineError(f"{self.name}: hole ({row}, {column}) is off the grid")
        if self.symmetric:
            for row, column in self.holes:
                if self.mirror(row, column) not in self.holes:
                    raise OutlineError(f"{self.name}: hole ({row}, {column}) has no mirror hole")
            if (self.rows * self.columns) % 2:
                raise OutlineError(f"{self.name}: odd slot count cannot pair point-symmetrically")

    def mirror(self, row, column):
        return self.rows - 1 - row, self.columns - 1 - column

    @property
    def slots(self):
        return [(row, column) for row in range(self.rows) for column in range(self.columns)
                if (row, column) not in self.holes]

    def contains(self, row, column):
        return 0 <= row < self.rows and 0 <= column < self.columns \
            and (row, column) not in self.holes

    def centre(self, row, column):
        x = (column - (self.columns - 1) / 2) * self.width
        y = (row - (self.rows - 1) / 2) * self.height
        return x, y

    @property
    def area(self):
        return self.width * self.height

    @property
    def sources(self):
        """Slot lists, one per source: the lower-half slot first in a symmetric outline."""
        slots = self.slots
        if not self.symmetric:
            return [[slot] for slot in slots]
        pairs = []
        for row, column in slots:
            mate = self.mirror(row, column)
            if (row, column) < mate:
                pairs.append([(row, column), mate])
        return pairs

    def source_centres(self):
        """x and y of each source's first slot."""
        x, y = self.slot_centres()
        return x[:, 0], y[:, 0]

    def slot_centres(self):
        """x and y of every slot of every source, one row a source."""
        points = np.array([[self.centre(*slot) for slot in source] for source in self.sources],
                          dtype=float)
        return points[..., 0], points[..., 1]


def square(name, cells, size=1.0, holes=()):
    """A non-symmetric square of cells x cells slots, each size x size unit cells."""
    return Outline(name, cells, cells, size, size, frozenset(holes))


def symmetric_square(name, columns, half_rows):
    """A square of unit cells split into half cells one unit wide and half a unit tall."""
    return Outline(name, half_rows, columns, 1.0, 0.5, frozenset(), symmetric=True)


def linear(a11, a12):
    """Equation 13."""
    def error(x, y):
        return a11 * np.asarray(x) + a12 * np.asarray(y)
    return error


def quadratic(a21=0.01, a22=0.01, x0=0.0, y0=0.0):
    """Equation 14, with its centre at (x0, y0)."""
    def error(x, y):
        return a21 * (np.asarray(x) - x0) ** 2 + a22 * (np.asarray(y) - y0) ** 2
    return error


def combined(*fields):
    def error(x, y):
        return sum(each(x, y) for each in fields)
    return error


def source_errors(outline, error, zero_average=True):
    """Each source's error: the field at each of its slots times the slot's area."""
    x, y = outline.slot_centres()
    values = outline.area * np.asarray(error(x, y), dtype=float).sum(axis=1)
    if zero_average:
        values = values - values.mean()
    return values
