"""Row-column switching order, the peer"""

import numpy as np


def centre_out(count):
    """Indices from the middle outwards, alternating sides: 3, 4, 2, 5, 1, 6, 0, 7."""
    middle = (count - 1) // 2
    indices = [middle]
    for offset in range(1, count):
        for index in (middle + offset, middle - offset):
            if 0 <= index < count and index not in indices:
                indices.append(index)
    return indices


def generate(outline):
    """Rows from the centre outwards, each row left to right, holes skipped.

    In a symmetric outline the sources are numbered through their lower-half slots.
    """
    sources = outline.sources
    position = {source[0]: index for index, source in enumerate(sources)}
    order = []
    for row in centre_out(outline.rows):
        for column in range(outline.columns):
            if (row, column) in position:
                order.append(position[(row, column)])
    return np.array(order, dtype=int)
