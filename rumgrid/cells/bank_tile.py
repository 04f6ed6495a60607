"""3 x 3 tile: the binary bank among eight unary cells"""

from rumgrid.cells import draw, npn
from rumgrid.cells.binary_bank import binary_bank, label_bank
from rumgrid.cells.switch_pair import label_switches
from rumgrid.cells.unary_cell import SWITCH_X, UPPER, outline, unary_cell

SIDE = 3
BANK = "8"


@draw.once
def bank_tile(cell):
    layout = cell.layout()
    child = unary_cell(layout)
    bank = binary_bank(layout)
    box = outline(child)

    # cells at the outline's pitch, unary ones numbered along rows from the bottom left
    number = 0
    for row in range(SIDE):
        for column in range(SIDE):
            x = column * box.width() - box.left
            y = row * box.height() - box.bottom
            if (row, column) == (SIDE // 2, SIDE // 2):
                draw.place(cell, bank, x, y)
                label_bank(cell, x, y, BANK)
                continue
            draw.place(cell, child, x, y)
            label_switches(cell, x + SWITCH_X, y + UPPER, str(number))
            number += 1

    # shared nets, labelled once on the first cell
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
