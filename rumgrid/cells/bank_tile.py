"""3 x 3 tile: the binary bank among eight unary cells"""

from rumgrid.cells import draw
from rumgrid.cells.binary_bank import binary_bank, label_bank
from rumgrid.cells.switch_pair import label_switches
from rumgrid.cells.unary_cell import SWITCH_X, UPPER, outline, unary_cell
from rumgrid.cells.unary_tile import label_shared_nets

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

    label_shared_nets(cell, box)
