"""2 x 2 tile of abutting unary cells"""

from rumgrid.cells import draw, npn
from rumgrid.cells.switch_pair import label_switches
from rumgrid.cells.unary_cell import SWITCH_X, UPPER, outline, unary_cell

COLUMNS = 2
ROWS = 2


@draw.once
def unary_tile(cell):
    child = unary_cell(cell.layout())
    box = outline(child)

    # cells at the outline's pitch, numbered along rows from the bottom left
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = column * box.width() - box.left
            y = row * box.height() - box.bottom
            draw.place(cell, child, x, y)
            label_switches(cell, x + SWITCH_X, y + UPPER, str(row * COLUMNS + column))

    label_shared_nets(cell, box)


def label_shared_nets(cell, box):
    """Label VB0, VBCAS and AVSS once, on the bars of the cell at the bottom left."""
    edge = 0.5
    x = -box.left
    y = -box.bottom
    bars = {
        "VB0": (y + npn.BASE_BAR[1], y + npn.BASE_BAR[3]),
        "VBCAS": (y + UPPER + npn.BASE_BAR[1], y + UPPER + npn.BASE_BAR[3]),
        "AVSS": (y + npn.RING_OUTER[1], y + npn.RING_OUTER[1] + npn.RING_WIDTH),
    }
    for net, (bottom, top) in bars.items():
        draw.pin(cell, "Metal1", x, bottom, x + edge, top, net)
