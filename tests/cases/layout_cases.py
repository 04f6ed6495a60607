"""Synthetic unary arrays for the layout check tests"""

import random

import klayout.db as db

DBU = 0.001
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
PR_BOUNDARY = (189, 4)
FRONT_END = (ACTIV, GATPOLY, PSD)

# Slot pitch, with the outline off the origin as in the real unary cell
WIDTH = 20.0
HEIGHT = 26.0
BOTTOM = -10.0
DUMMY = 8.0
SPACE = 2.0

# Guard ring in database units
RING = 640
CONTACT = 160
PITCH = 340
MARGIN = 70
GRID = 5


def units(value):
    return round(value / DBU)


def box(left, bottom, right, top):
    return db.Box(units(left), units(bottom), units(right), units(top))


def polygon(*points):
    return db.Polygon([db.Point(units(x), units(y)) for x, y in points])


def frame(outer, hole):
    return db.Region(outer) - db.Region(hole)


def draw(cell, layer, *shapes):
    target = cell.shapes(cell.layout().layer(*layer))
    for shape in shapes:
        target.insert(shape)


def npn(layout):
    """A device in its own small ptap ring."""
    cell = layout.create_cell("fake_npn")
    draw(cell, ACTIV, box(8.0, 1.0, 12.0, 3.0), frame(box(6.0, -2.0, 14.0, 6.0),
                                                      box(6.6, -1.4, 13.4, 5.4)))
    draw(cell, PSD, frame(box(5.9, -2.1, 14.1, 6.1), box(6.7, -1.3, 13.3, 5.3)))
    draw(cell, GATPOLY, box(9.0, 0.5, 11.0, 0.8))
    return cell


def unary_cell(layout):
    """Front-end shapes near every edge, none of them symmetric."""
    cell = layout.create_cell("unary_cell")
    cell.insert(db.CellInstArray(npn(layout).cell_index(), db.Trans()))
    draw(cell, PR_BOUNDARY, box(0.0, BOTTOM, WIDTH, BOTTOM + HEIGHT))
    draw(cell, ACTIV, box(1.0, -8.0, 2.0, 14.0), box(17.5, -9.0, 18.2, 15.0),
         box(3.0, -9.2, 16.0, -8.5), box(2.5, 14.6, 17.0, 15.3))
    draw(cell, GATPOLY, box(9.5, -9.6, 10.0, -3.0), box(0.3, 10.0, 19.7, 10.4),
         box(15.5, 11.0, 16.0, 13.5), box(14.0, -7.5, 16.5, -7.0), box(4.0, -6.0, 6.5, -5.6),
         polygon((3.0, 12.0), (6.0, 12.0), (6.0, 12.5), (3.5, 12.5), (3.5, 13.8), (3.0, 13.8)))
    draw(cell, PSD, box(0.2, -9.8, 3.0, 15.8), box(15.0, 12.0, 19.8, 15.8),
         box(12.0, -9.9, 19.9, -6.0))
    draw(cell, METAL1, box(0.0, 0.0, WIDTH, 1.0))
    return cell


def binary_bank(layout):
    cell = layout.create_cell("binary_bank")
    draw(cell, PR_BOUNDARY, box(0.0, BOTTOM, WIDTH, BOTTOM + HEIGHT))
    draw(cell, ACTIV, box(4.0, 0.0, 16.0, 8.0))
    draw(cell, GATPOLY, box(2.0, -8.0, 18.0, -7.5))
    draw(cell, PSD, box(1.0, -9.0, 19.0, 15.0))
    return cell


def facing(low, high, step, depth):
    if step < 0:
        return high - depth, high
    if step > 0:
        return low, low + depth
    return low, high


def dummy(layout, unary, direction, without=None):
    """The part of a unary cell that faces the grid from `direction`, flattened."""
    row_step, column_step = direction
    left, right = facing(0.0, WIDTH, column_step, DUMMY)
    bottom, top = facing(BOTTOM, BOTTOM + HEIGHT, row_step, DUMMY)
    name = f"dummy_{row_step + 1}{column_step + 1}" + (f"_no{without[0]}" if without else "")
    cell = layout.cell(name)
    if cell is not None:
        return cell
    cell = layout.create_cell(name)
    for layer in FRONT_END:
        if layer == without:
            continue
        shapes = db.Region(unary.begin_shapes_rec(layout.layer(*layer)))
        draw(cell, layer, shapes & db.Region(box(left, bottom, right, top)))
    return cell


def contact_series(low, high, gap=None):
    """Low edges of contacts from `low` that end by `high`, with a `gap` opened midway."""
    count = (high - low - CONTACT) // PITCH + 1
    edges = [low + number * PITCH for number in range(count)]
    if gap is None:
        return edges
    middle = count // 2
    start = edges[middle - 1] + CONTACT + gap
    return edges[:middle] + list(range(start, high - CONTACT + 1, PITCH))


def ring_strips(outer, hole):
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        "top": db.Box(outer.left, hole.top, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, hole.left, outer.top),
        "right": db.Box(hole.right, outer.bottom, outer.right, outer.top),
    }


def across(outer, hole, side, width):
    """A cut of `width` across the middle of one side of the frame."""
    if side in ("bottom", "top"):
        middle = (outer.left + outer.right) // 2
        low, high = (outer.bottom, hole.bottom) if side == "bottom" else (hole.top, outer.top)
        return db.Box(middle, low - 100, middle + width, high + 100)
    middle = (outer.bottom + outer.top) // 2
    low, high = (outer.left, hole.left) if side == "left" else (hole.right, outer.right)
    return db.Box(low - 100, middle, high + 100, middle + width)


def guard_ring(top, grid, gap=None, notch=False, contacts_off=None, contact_gap=None,
               metal_gap=None):
    """A ptap frame SPACE outside the dummies, with two rows of contacts under Metal1."""
    hole = grid.enlarged(units(DUMMY + SPACE), units(DUMMY + SPACE))
    outer = hole.enlarged(RING, RING)
    activ = frame(outer, hole)
    psd = frame(outer.enlarged(30, 30), hole.enlarged(-30, -30))
    metal = frame(outer, hole)

    # Cut or notch the ptap
    if gap:
        cut = db.Region(across(outer, hole, gap, GRID))
        activ -= cut
        psd -= cut
    if notch:
        middle = (hole.bottom + hole.top) // 2
        tab = db.Box(hole.left, middle - 1000, hole.left + 1000, middle + 1000)
        activ += db.Region(tab)
        psd += db.Region(tab.enlarged(30, 30))
    if metal_gap:
        metal -= db.Region(across(outer, hole, metal_gap, 3000))

    # Lay two rows of contacts along each side
    gaps = {side: None for side in ("bottom", "top", "left", "right")}
    if contact_gap:
        gaps[contact_gap[0]] = contact_gap[1]
    rows = {
        "bottom": ("x", (outer.bottom + MARGIN, outer.bottom + MARGIN + PITCH),
                   contact_series(outer.left + MARGIN, outer.right - MARGIN, gaps["bottom"])),
        "top": ("x", (outer.top - MARGIN - CONTACT, outer.top - MARGIN - CONTACT - PITCH),
                contact_series(outer.left + MARGIN, outer.right - MARGIN, gaps["top"])),
        "left": ("y", (outer.left + MARGIN, outer.left + MARGIN + PITCH),
                 contact_series(outer.bottom + MARGIN + 2 * PITCH, hole.top - 110,
                                gaps["left"])),
        "right": ("y", (outer.right - MARGIN - CONTACT, outer.right - MARGIN - CONTACT - PITCH),
                  contact_series(outer.bottom + MARGIN + 2 * PITCH, hole.top - 110,
                                 gaps["right"])),
    }
    contacts = []
    for axis, fixed, edges in rows.values():
        for cross in fixed:
            for edge in edges:
                x, y = (edge, cross) if axis == "x" else (cross, edge)
                contacts.append(db.Box(x, y, x + CONTACT, y + CONTACT))
    if contacts_off:
        strip = ring_strips(outer, hole)[contacts_off]
        contacts = [contact for contact in contacts if not strip.contains(contact.center())]

    draw(top, ACTIV, activ)
    draw(top, PSD, psd)
    draw(top, METAL1, metal)
    draw(top, CONT, *contacts)
    return outer, hole


def write_array(path, rows=3, columns=3, slots=True, binary=(), slot_shift=None, skip=(),
                dummy_shift=None, dummy_without=None, ring=True, ring_gap=None, notch=False,
                contacts_off=None, contact_gap=None, metal_gap=None, outside_device=False):
    """Write a fake unary_array with one ring of dummy pieces and a guard ring.

    Shifts are in um, contact_gap is (side, database units), and dummies are
    named by the grid position they fill (row -1 is the dummy row below).
    Without slots, unary_cell and binary_bank stay behind as extra top cells.
    """
    layout = db.Layout()
    layout.dbu = DBU
    unary = unary_cell(layout)
    bank = binary_bank(layout) if binary or not slots else None
    top = layout.create_cell("unary_array")

    # Place the slots
    for row in range(rows if slots else 0):
        for column in range(columns):
            cell = bank if (row, column) in binary else unary
            dx, dy = (slot_shift or {}).get((row, column), (0.0, 0.0))
            place = db.Trans(units(column * WIDTH + dx), units(row * HEIGHT + dy))
            top.insert(db.CellInstArray(cell.cell_index(), place))

    # Place one ring of dummies
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            inner = 0 <= row < rows and 0 <= column < columns
            if inner or (row, column) in skip:
                continue
            direction = (-1 if row < 0 else 1 if row >= rows else 0,
                         -1 if column < 0 else 1 if column >= columns else 0)
            without = (dummy_without or {}).get((row, column))
            cell = dummy(layout, unary, direction, without)
            dx, dy = (dummy_shift or {}).get((row, column), (0.0, 0.0))
            place = db.Trans(units(column * WIDTH + dx), units(row * HEIGHT + dy))
            top.insert(db.CellInstArray(cell.cell_index(), place))

    # Draw the guard ring and any stray device
    grid = box(0.0, BOTTOM, columns * WIDTH, BOTTOM + rows * HEIGHT)
    if ring:
        outer, _ = guard_ring(top, grid, ring_gap, notch, contacts_off, contact_gap, metal_gap)
        if outside_device:
            middle = (outer.bottom + outer.top) // 2
            stray = db.Box(outer.left - 6000, middle - 1000, outer.left - 5000, middle + 1000)
            draw(top, ACTIV, stray)
            draw(top, GATPOLY, stray.enlarged(-200, 300))

    layout.write(str(path))
    return path


def write_garbled(path, size=4096, seed=1):
    path.write_bytes(random.Random(seed).randbytes(size))
    return path
