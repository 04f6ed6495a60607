"""Unary cell: six legs, cascode and switch pair"""

from rumgrid.cells import draw, npn
from rumgrid.cells.current_cell import DEVICES, GROUND_STRAP_X, STRAP_X, TAIL_GAP, current_cell
from rumgrid.cells.switch_pair import COMMON_HALF, HALF_WIDTH, label_switches, switch_pair

LEGS = 6
WIDTH = LEGS * npn.PITCH
CASCODE_X = 7.0
SWITCH_X = 25.5
UPPER = DEVICES * npn.ROW_HEIGHT
IMPLANT_SPACE = 0.31
VB0_X = npn.PITCH / 2 - STRAP_X
AVSS_X = npn.PITCH / 2 + GROUND_STRAP_X
VBCAS_X = 2.0
VBCAS_RAIL = (23.4, 23.7)
STRAP_HALF = 0.15


@draw.once
def unary_cell(cell):
    layout = cell.layout()
    leg = current_cell(layout)
    pair = switch_pair(layout)

    place_legs(cell, leg)

    # cascode and switch pair above
    npn.npn13g2(cell, CASCODE_X, UPPER)
    draw.place(cell, pair, SWITCH_X, UPPER)
    ring_bottom = UPPER + npn.RING_OUTER[1]
    draw.box(cell, "Metal1", 0.0, ring_bottom, WIDTH, ring_bottom + npn.RING_WIDTH)

    drop_cascode_emitter(cell)

    # cascode base out to the left edge
    base = (UPPER + npn.BASE_BAR[1], UPPER + npn.BASE_BAR[3])
    draw.box(cell, "Metal1", 0.0, base[0], CASCODE_X, base[1])

    # cascode collector over to the common emitters
    collector = (UPPER + npn.COLLECTOR_BAR[1], UPPER + npn.COLLECTOR_BAR[3])
    turn_x = SWITCH_X - HALF_WIDTH - 2.0
    draw.box(cell, "Metal1", CASCODE_X, collector[0], turn_x + 0.2, collector[1])
    draw.via(cell, turn_x, (collector[0] + collector[1]) / 2, "Metal1", "Metal2")
    draw.box(cell, "Metal2", turn_x - 0.15, UPPER - COMMON_HALF, turn_x + 0.15, collector[1])
    draw.box(cell, "Metal2", turn_x - 0.15, UPPER - COMMON_HALF,
             SWITCH_X - HALF_WIDTH + 0.1, UPPER + COMMON_HALF)

    lift_ground_strap(cell)

    # abutment box, with the resistor's implants IMPLANT_SPACE above its bottom edge
    extent = cell.dbbox()
    bottom = extent.bottom - IMPLANT_SPACE
    draw_bias_rails(cell, bottom, extent.top)
    draw.box(cell, "prBoundary", 0.0, bottom, WIDTH, extent.top)

    # ports
    edge = 0.5
    draw.pin(cell, "Metal1", 0.0, npn.BASE_BAR[1], edge, npn.BASE_BAR[3], "VB0")
    draw.pin(cell, "Metal1", 0.0, base[0], edge, base[1], "VBCAS")
    draw.pin(cell, "Metal1", 0.0, npn.RING_OUTER[1], edge,
             npn.RING_OUTER[1] + npn.RING_WIDTH, "AVSS")
    label_switches(cell, SWITCH_X, UPPER)


def place_legs(cell, leg):
    """Lay the legs in a row, rails abutting, tail rails joined short of the row's ends."""
    for index in range(LEGS):
        draw.place(cell, leg, npn.PITCH / 2 + index * npn.PITCH, 0.0)
    for row in range(DEVICES):
        row_y = row * npn.ROW_HEIGHT
        draw.box(cell, "Metal1", TAIL_GAP, row_y + npn.COLLECTOR_BAR[1],
                 WIDTH - TAIL_GAP, row_y + npn.COLLECTOR_BAR[3])


def drop_cascode_emitter(cell):
    """Bring the emitter of a cascode at (CASCODE_X, UPPER) onto the first leg's collector strap."""
    strap_x = npn.PITCH / 2 + STRAP_X
    draw.via(cell, strap_x, UPPER, "Metal2", "Metal3")
    draw.box(cell, "Metal3", strap_x - 0.145, npn.collector_y(UPPER - npn.ROW_HEIGHT),
             strap_x + 0.145, UPPER)


def lift_ground_strap(cell):
    """Carry the first leg's ground strap up to the ring rail of the row at UPPER."""
    draw.via(cell, AVSS_X, npn.ring_y(UPPER), "Metal1", "Metal3")
    draw.box(cell, "Metal3", AVSS_X - 0.145, npn.ring_y(UPPER - npn.ROW_HEIGHT),
             AVSS_X + 0.145, npn.ring_y(UPPER))


def draw_bias_rails(cell, bottom, top):
    """Bring VB0, VBCAS and AVSS to all four edges, so that abutting cells share them.

    VB0 and AVSS already cross the cell on the legs' rails. VBCAS gets a Metal3
    rail across the top of the cell, clear of the switch inputs so that their
    edges do not couple into it, and all three get a Metal4 strap from the
    bottom edge to the top edge. The cell below has the npn pSD at its top
    edge, which is why the bottom edge sits IMPLANT_SPACE below the resistor.
    """
    # VBCAS up and down in Metal4 and across the top in Metal3
    draw.via(cell, VBCAS_X, npn.base_y(UPPER), "Metal1", "Metal4")
    draw.box(cell, "Metal3", 0.0, VBCAS_RAIL[0], WIDTH, VBCAS_RAIL[1])
    draw.via(cell, VBCAS_X, sum(VBCAS_RAIL) / 2, "Metal3", "Metal4")
    draw.box(cell, "Metal4", VBCAS_X - STRAP_HALF, bottom, VBCAS_X + STRAP_HALF, top)

    # VB0 and AVSS from the first leg's straps up and down in Metal4
    for row in range(DEVICES):
        draw.via(cell, VB0_X, npn.base_y(row * npn.ROW_HEIGHT), "Metal3", "Metal4")
    for row in range(DEVICES + 1):
        draw.via(cell, AVSS_X, npn.ring_y(row * npn.ROW_HEIGHT), "Metal3", "Metal4")
    for strap_x in (VB0_X, AVSS_X):
        draw.box(cell, "Metal4", strap_x - STRAP_HALF, bottom, strap_x + STRAP_HALF, top)


def outline(cell):
    """The cell's abutment box, from its prBoundary."""
    region = draw.layer_region(cell, "prBoundary")
    if region.is_empty():
        raise ValueError(f"{cell.name} has no prBoundary")
    return region.bbox().to_dtype(cell.layout().dbu)
