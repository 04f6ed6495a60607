"""Unary cell: six legs, cascode and switch pair"""

from rumgrid.cells import draw, npn
from rumgrid.cells.current_cell import DEVICES, GROUND_STRAP_X, STRAP_X, current_cell
from rumgrid.cells.switch_pair import COMMON_HALF, HALF_WIDTH, label_switches, switch_pair

LEGS = 6
WIDTH = LEGS * npn.PITCH
CASCODE_X = 7.0
SWITCH_X = 25.5


@draw.once
def unary_cell(cell):
    layout = cell.layout()
    leg = current_cell(layout)
    pair = switch_pair(layout)
    upper = DEVICES * npn.ROW_HEIGHT

    # legs in a row, rails abutting
    for index in range(LEGS):
        draw.place(cell, leg, npn.PITCH / 2 + index * npn.PITCH, 0.0)

    # cascode and switch pair above
    npn.npn13g2(cell, CASCODE_X, upper)
    draw.place(cell, pair, SWITCH_X, upper)
    ring_bottom = upper + npn.RING_OUTER[1]
    draw.box(cell, "Metal1", 0.0, ring_bottom, WIDTH, ring_bottom + npn.RING_WIDTH)

    # cascode emitter onto the first leg's collector strap
    strap_x = npn.PITCH / 2 + STRAP_X
    draw.via(cell, strap_x, upper, "Metal2", "Metal3")
    draw.box(cell, "Metal3", strap_x - 0.145, npn.collector_y(upper - npn.ROW_HEIGHT),
             strap_x + 0.145, upper)

    # cascode base out to the left edge
    base = (upper + npn.BASE_BAR[1], upper + npn.BASE_BAR[3])
    draw.box(cell, "Metal1", 0.0, base[0], CASCODE_X, base[1])

    # cascode collector over to the common emitters
    collector = (upper + npn.COLLECTOR_BAR[1], upper + npn.COLLECTOR_BAR[3])
    turn_x = SWITCH_X - HALF_WIDTH - 2.0
    draw.box(cell, "Metal1", CASCODE_X, collector[0], turn_x + 0.2, collector[1])
    draw.via(cell, turn_x, (collector[0] + collector[1]) / 2, "Metal1", "Metal2")
    draw.box(cell, "Metal2", turn_x - 0.15, upper - COMMON_HALF, turn_x + 0.15, collector[1])
    draw.box(cell, "Metal2", turn_x - 0.15, upper - COMMON_HALF,
             SWITCH_X - HALF_WIDTH + 0.1, upper + COMMON_HALF)

    # ground strap of the first leg up to the upper ring rail
    strap_x = npn.PITCH / 2 + GROUND_STRAP_X
    draw.via(cell, strap_x, npn.ring_y(upper), "Metal1", "Metal3")
    draw.box(cell, "Metal3", strap_x - 0.145, npn.ring_y(upper - npn.ROW_HEIGHT),
             strap_x + 0.145, npn.ring_y(upper))

    # ports
    edge = 0.5
    draw.pin(cell, "Metal1", 0.0, npn.BASE_BAR[1], edge, npn.BASE_BAR[3], "VB0")
    draw.pin(cell, "Metal1", 0.0, base[0], edge, base[1], "VBCAS")
    draw.pin(cell, "Metal1", 0.0, npn.RING_OUTER[1], edge,
             npn.RING_OUTER[1] + npn.RING_WIDTH, "AVSS")
    label_switches(cell, SWITCH_X, upper)
