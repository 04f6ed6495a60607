"""Dummy pieces around the unary array"""

import klayout.db as db

from rumgrid.cells import draw, npn
from rumgrid.cells.current_cell import (DEVICES, HEAD, RESISTOR_TOP, RESISTOR_WIDTH, SEGMENT,
                                        SEGMENT_PITCH, SEGMENT_WIDTH, SEGMENTS, bridge_implants,
                                        draw_resistor, head_rows)
from rumgrid.cells.switch_pair import OFFSET
from rumgrid.cells.unary_cell import (CASCODE_X, IMPLANT_SPACE, LEGS, SWITCH_X, UPPER, outline,
                                      unary_cell)

# Each edge cell must see the front-end layers of an inner cell within this
# distance of its outline: one leg pitch across, one npn row up and down.
NEIGHBOURHOOD = 7.0

# dummy npn tie: strap inside the ring, right of the device
TIE_STRAP = (1.6, 1.9)

# Emitter resistor of a dummy npn13G2 row that has no leg below it: one short
# straight segment, hung under the row beyond the neighbourhood of the grid
ROW_TIE_LENGTH = 2.0
ROW_TIE = {"w": f"{SEGMENT_WIDTH}u", "l": f"{ROW_TIE_LENGTH}u", "b": 0}
# lower head's drop to the ring rail, right of the segment
ROW_TIE_DROP = (0.65, 0.95)

# pieces by their place beside the grid, as (column step, row step)
SIDES = {
    "left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1),
    "bottom_left": (-1, -1), "bottom_right": (1, -1),
    "top_left": (-1, 1), "top_right": (1, 1),
}


def devices():
    """Every device of a unary cell as (kind, x, y), in the cell's own frame."""
    found = []
    for index in range(LEGS):
        x = npn.PITCH / 2 + index * npn.PITCH
        found.append(("resistor", x, 0.0))
        found.extend(("npn", x, row * npn.ROW_HEIGHT) for row in range(DEVICES))
    found.append(("npn", CASCODE_X, UPPER))
    found.extend(("npn", SWITCH_X + offset, UPPER) for offset in (-OFFSET, OFFSET))
    return found


def footprint(layout, kind, x, y):
    """Box that a device's front-end layers take, drawn once in a scratch cell."""
    scratch = layout.create_cell("footprint")
    if kind == "npn":
        draw.place(scratch, draw.pcell(layout, "npn13G2", Nx=1, le="0.9u", we="0.07u"), 0.0, 0.0)
    else:
        draw_segments(scratch, 0.0, 0.0)
    extent = scratch.dbbox()
    layout.delete_cell(scratch.cell_index())
    return extent.moved(db.DVector(x, y))


def footprints(layout):
    """(kind, x, y, box) of every device of the unary cell, boxes in database units."""
    boxes = {kind: footprint(layout, kind, 0.0, 0.0) for kind in ("npn", "resistor")}
    return [(kind, x, y, boxes[kind].moved(db.DVector(x, y)).to_itype(layout.dbu))
            for kind, x, y in devices()]


def band(slot, column_step, row_step, distance):
    """Part of a neighbouring slot within `distance` of the slot, in the neighbour's frame."""
    x_ranges = {-1: (slot.right - distance, slot.right), 0: (slot.left, slot.right),
                1: (slot.left, slot.left + distance)}
    y_ranges = {-1: (slot.top - distance, slot.top), 0: (slot.bottom, slot.top),
                1: (slot.bottom, slot.bottom + distance)}
    (x1, x2), (y1, y2) = x_ranges[column_step], y_ranges[row_step]
    return db.Box(x1, y1, x2, y2)


def window(layout, column_step, row_step, distance=NEIGHBOURHOOD):
    """Outline of a dummy piece and the devices that it holds.

    A piece holds every device of the unary cell that reaches into the band
    next to the grid. Its outline spans the band grown to hold those devices
    whole, so that pieces in a row or a column abut.
    """
    slot = outline(unary_cell(layout)).to_itype(layout.dbu)
    reach = round(distance / layout.dbu)
    placed = footprints(layout)

    def span(steps):
        box = band(slot, *steps, reach)
        for _, _, _, extent in placed:
            if extent.overlaps(box):
                box += extent
        return box & slot

    columns = span((column_step, 0)) if column_step else slot
    rows = span((0, row_step)) if row_step else slot
    piece = db.Box(columns.left, rows.bottom, columns.right, rows.top)

    # below the grid the pieces grow away from it to hold the row tie
    if row_step < 0:
        bottom = row_tie_box(layout).to_itype(layout.dbu).bottom
        piece = db.Box(piece.left, min(piece.bottom, bottom), piece.right, piece.top)

    near = band(slot, column_step, row_step, reach)
    held = []
    for kind, x, y, extent in placed:
        if not extent.overlaps(near):
            continue
        if piece + extent != piece:
            raise ValueError(f"{kind} at ({x}, {y}) does not fit the dummy outline {piece}")
        held.append((kind, x, y))
    return piece.to_dtype(layout.dbu), held


def dummy_piece(layout, side):
    """Draw the dummy piece for one side of the grid, in a unary cell's frame."""
    name = f"dummy_{side}"
    cell = layout.cell(name)
    if cell is not None:
        return cell
    cell = layout.create_cell(name)
    box, held = window(layout, *SIDES[side])

    transistors = [(x, y) for kind, x, y in held if kind == "npn"]
    resistors = [(x, y) for kind, x, y in held if kind == "resistor"]
    legs = [place for place in resistors if place in transistors]

    # transistors off, base and collector on AVSS
    for x, y in transistors:
        dummy_npn(cell, x, y)

    # Base and emitter must not share a net: the kit's HBT model then returns a NaN
    # temperature in ngspice's first Newton steps and the operating point falls
    # back to gmin stepping. The emitters go to AVSS through rppd instead.
    leg_columns = [x for x, _ in legs]
    for index, (x, y) in enumerate(legs):
        others = [] if index else [place for place in transistors if place[0] not in leg_columns]
        tie_leg(cell, x, y, others)
    if transistors and not legs:
        tie_row(cell, transistors)

    # resistors without transistors above keep every head on AVSS
    for x, y in resistors:
        if (x, y) not in legs:
            dummy_resistor(cell, x, y)

    # AVSS ring rails across the piece where the unary cell has them
    rails = [row * npn.ROW_HEIGHT for row in range(DEVICES)] + [UPPER]
    for row_y in rails:
        bottom = row_y + npn.RING_OUTER[1]
        if box.bottom <= bottom and bottom + npn.RING_WIDTH <= box.top:
            draw.box(cell, "Metal1", box.left, bottom, box.right, bottom + npn.RING_WIDTH)

    # head rail across a piece that holds only resistors
    if held and all(kind == "resistor" for kind, _, _ in held):
        upper, _ = head_rows(RESISTOR_TOP)
        draw.box(cell, "Metal1", box.left, upper[0], box.right, upper[1])

    draw.box(cell, "prBoundary", box.left, box.bottom, box.right, box.top)
    return cell


def dummy_npn(cell, x, y):
    """An npn13G2 of the unary cell with base and collector on its ring rail."""
    npn.npn13g2(cell, x, y)
    strap = (x + TIE_STRAP[0], x + TIE_STRAP[1])
    ring_bottom = y + npn.RING_OUTER[1]

    # base and collector bars out to a strap that drops to the ring rail
    draw.box(cell, "Metal1", x + npn.BASE_BAR[2], y + npn.BASE_BAR[1], strap[1],
             y + npn.BASE_BAR[3])
    draw.box(cell, "Metal1", x + npn.COLLECTOR_BAR[2], y + npn.COLLECTOR_BAR[1], strap[1],
             y + npn.COLLECTOR_BAR[3])
    draw.box(cell, "Metal1", strap[0], ring_bottom, strap[1], y + npn.COLLECTOR_BAR[3])


def tie_leg(cell, x, y, others):
    """Join a dummy leg's emitters on its chain to AVSS, as in the unary cell.

    The emitters of `others` join the leg's over the top of its column.
    """
    rows = [y + index * npn.ROW_HEIGHT for index in range(DEVICES)]
    draw.box(cell, "Metal2", x - 0.25, rows[0] + npn.EMITTER_M2[1],
             x + 0.25, rows[-1] + npn.EMITTER_M2[3])
    draw_resistor(cell, x, y)

    # other emitters up the column and across
    for other_x, other_y in others:
        draw.box(cell, "Metal2", x - 0.25, rows[-1], x + 0.25, other_y + 0.15)
        draw.box(cell, "Metal2", min(x, other_x) - 0.25, other_y - 0.15,
                 max(x, other_x) + 0.25, other_y + 0.15)


def row_tie(layout):
    """The row tie's rppd and the y that it hangs from, in a unary cell's frame.

    Its implants stop IMPLANT_SPACE below those of the npn13G2 row at UPPER.
    """
    resistor = draw.pcell(layout, "rppd", **ROW_TIE)
    transistor = footprint(layout, "npn", 0.0, UPPER)
    # mirrored, the PCell's lowest point comes on top
    return resistor, transistor.bottom - IMPLANT_SPACE + resistor.dbbox().bottom


def row_tie_box(layout):
    """Box of the row tie hung under an npn13G2 at (0, UPPER), in um."""
    resistor, top = row_tie(layout)
    extent = resistor.dbbox()
    left = -SEGMENT_WIDTH / 2
    return db.DBox(left + extent.left, top - extent.top, left + extent.right, top - extent.bottom)


def tie_row(cell, transistors):
    """Take the emitters of a row of dummy npn13G2 to AVSS through one short segment.

    The segment hangs under the leftmost device, beyond the neighbourhood of the
    grid. Its upper head meets the emitters on a Metal2 bus and its lower head
    rises to the row's ring rail in Metal1.
    """
    resistor, top = row_tie(cell.layout())
    places = sorted(transistors)
    x, y = places[0]
    left = x - SEGMENT_WIDTH / 2
    draw.place(cell, resistor, left, top, mirror=True)
    upper, lower = head_rows(top, ROW_TIE_LENGTH)
    middle = sum(upper) / 2

    # emitters down to a bus on the upper head
    draw.via(cell, x, middle, "Metal1", "Metal2")
    draw.box(cell, "Metal2", x - 0.15, middle - 0.15, places[-1][0] + 0.15, middle + 0.15)
    for device_x, device_y in places:
        draw.box(cell, "Metal2", device_x - 0.15, middle - 0.15,
                 device_x + 0.15, device_y + npn.EMITTER_M2[1] + 0.1)

    # lower head over and up to the ring rail
    ring_bottom = y + npn.RING_OUTER[1]
    draw.box(cell, "Metal1", left + HEAD[0], lower[0], x + ROW_TIE_DROP[1], lower[1])
    draw.box(cell, "Metal1", x + ROW_TIE_DROP[0], lower[0], x + ROW_TIE_DROP[1],
             ring_bottom + 0.25)


def draw_segments(cell, x, y):
    """The leg resistor's straight segments and implants, hung as in the unary cell."""
    segment = draw.pcell(cell.layout(), "rppd", **SEGMENT)
    left = x - RESISTOR_WIDTH / 2
    top = y + RESISTOR_TOP
    for index in range(SEGMENTS):
        draw.place(cell, segment, left + index * SEGMENT_PITCH, top, mirror=True)
    bridge_implants(cell, segment, x, top)


def dummy_resistor(cell, x, y):
    """A leg resistor with every head on AVSS.

    Each head row is shorted by one bar and the bars are joined in Metal2, so
    every segment has both ends on one net.
    """
    draw_segments(cell, x, y)
    top = y + RESISTOR_TOP
    left = x - RESISTOR_WIDTH / 2
    bar = (left + HEAD[0], left + (SEGMENTS - 1) * SEGMENT_PITCH + HEAD[2])
    upper, lower = head_rows(top)
    for rows in (upper, lower):
        draw.box(cell, "Metal1", bar[0], rows[0], bar[1], rows[1])
        draw.via(cell, x, sum(rows) / 2, "Metal1", "Metal2")
    draw.box(cell, "Metal2", x - 0.15, sum(lower) / 2, x + 0.15, sum(upper) / 2)
