"""Unary array placer: slots in switching order, dummies and guard ring"""

import csv
import re

import klayout.db as db

from rumgrid.cells import draw
from rumgrid.cells.binary_bank import binary_bank, label_bank
from rumgrid.cells.dummy import SIDES, dummy_piece
from rumgrid.cells.switch_pair import label_switches
from rumgrid.cells.unary_cell import SWITCH_X, UPPER, outline, unary_cell
from rumgrid.cells.unary_tile import label_shared_nets

PLACEMENT = "designs/dac10_msb/placement.csv"

# guard ring from the kit's contact rules (Cnt.a, Cnt.b, Cnt.c, pSD.c1)
CNT_A = 0.16
CNT_B = 0.18
CNT_C = 0.07
PSD_C1 = 0.03
GUARD_ROWS = 2
GUARD_WIDTH = GUARD_ROWS * CNT_A + (GUARD_ROWS - 1) * CNT_B + 2 * CNT_C
GUARD_PITCH = CNT_A + CNT_B
# Activ of the ring to the dummies' outline
GUARD_SPACE = 1.0

BLOCK_LIMIT_MM2 = 0.3


class PlacementError(ValueError):
    pass


def read_placement(path):
    """Grid size, hole slots and {sequence: (row, column)} from a placement file."""
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    header = " ".join(line for line in lines if line.startswith("#"))
    sizes = {key: int(value) for key, value in re.findall(r"\b(rows|columns)=(\d+)", header)}
    if set(sizes) != {"rows", "columns"}:
        raise PlacementError(f"{path}: no rows= and columns= in its header")
    holes = set()
    match = re.search(r"\bholes=(\S+)", header)
    if match:
        for pair in match.group(1).split(","):
            row, column = pair.split(":")
            holes.add((int(row), int(column)))

    order = {}
    taken = set()
    for record in csv.DictReader(line for line in lines if not line.startswith("#")):
        try:
            sequence = int(record["sequence"])
            slot = (int(record["row"]), int(record["column"]))
        except (KeyError, TypeError, ValueError):
            raise PlacementError(f"{path}: unreadable record {record}") from None
        if not (0 <= slot[0] < sizes["rows"] and 0 <= slot[1] < sizes["columns"]):
            raise PlacementError(f"{path}: slot {slot} is outside the grid")
        if sequence in order or slot in taken or slot in holes:
            raise PlacementError(f"{path}: sequence {sequence} or slot {slot} appears twice")
        order[sequence] = slot
        taken.add(slot)
    if sorted(order) != list(range(1, len(order) + 1)):
        raise PlacementError(f"{path}: sequence numbers are not 1 to {len(order)}")
    if len(order) + len(holes) != sizes["rows"] * sizes["columns"]:
        raise PlacementError(f"{path}: {len(order)} slots and {len(holes)} holes do not fill "
                             f"{sizes['rows']} x {sizes['columns']}")
    return sizes["rows"], sizes["columns"], holes, order


@draw.once
def unary_array(cell, placement=PLACEMENT):
    draw_array(cell, placement)
    draw.box(cell, "prBoundary", *box_corners(cell.dbbox()))


def draw_array(cell, placement=PLACEMENT, outputs=True, switches=True):
    """Draw the slots in switching order, the dummies and the guard ring.

    Returns the rows, columns, holes and order read from the placement.
    Without `outputs` the cells' IOUTP and IOUTN are left unlabelled, and
    without `switches` their switch inputs, for a level above that wires them.
    """
    layout = cell.layout()
    unit = unary_cell(layout)
    bank = binary_bank(layout)
    slot = outline(unit)
    rows, columns, holes, order = read_placement(placement)
    if len(holes) != 1:
        raise PlacementError(f"{placement}: the bank needs exactly one hole, got {len(holes)}")

    def origin(row, column):
        return column * slot.width() - slot.left, row * slot.height() - slot.bottom

    # unary cells in their slots, switch inputs named by sequence number
    for sequence, (row, column) in sorted(order.items()):
        x, y = origin(row, column)
        draw.place(cell, unit, x, y)
        if switches:
            label_switches(cell, x + SWITCH_X, y + UPPER, str(sequence),
                           outputs="" if outputs else None, label_outputs=outputs)

    # bank in the hole
    for row, column in holes:
        x, y = origin(row, column)
        draw.place(cell, bank, x, y)
        label_bank(cell, x, y, label_outputs=outputs, label_bases=switches)
    label_shared_nets(cell, slot)

    # one ring of dummy pieces
    for side, (column_step, row_step) in SIDES.items():
        piece = dummy_piece(layout, side)
        for row in beside(rows, row_step):
            for column in beside(columns, column_step):
                draw.place(cell, piece, *origin(row, column))

    inner = cell.dbbox()
    guard_ring(cell, inner.enlarged(GUARD_SPACE, GUARD_SPACE))
    tie_dummies(cell, inner)
    return rows, columns, holes, order


def beside(count, step):
    """Slot indices of a piece below or left (-1), along (0), or above or right (1) of the grid."""
    return {-1: [-1], 0: range(count), 1: [count]}[step]


def box_corners(box):
    return box.left, box.bottom, box.right, box.top


def frame(inner, outer):
    """Bottom, top, left and right boxes of the frame between two boxes."""
    return [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]


def guard_ring(cell, inner):
    """Draw a ptap frame around `inner`, contacted along every side."""
    outer = inner.enlarged(GUARD_WIDTH, GUARD_WIDTH)
    sides = frame(inner, outer)
    for side in sides:
        draw.box(cell, "Activ", *box_corners(side))
        draw.box(cell, "Metal1", *box_corners(side))
    for side in frame(inner.enlarged(-PSD_C1, -PSD_C1), outer.enlarged(PSD_C1, PSD_C1)):
        draw.box(cell, "pSD", *box_corners(side))

    # contact rows along x on the bottom and top, along y on the sides between
    clear = CNT_B - CNT_C
    for side in sides[:2]:
        contact_rows(cell, side, along_x=True, ends=(CNT_C, CNT_C))
    for side in sides[2:]:
        contact_rows(cell, side, along_x=False, ends=(clear, clear))


def contact_rows(cell, side, along_x, ends):
    """Fill one side of the ring with GUARD_ROWS rows of contacts at GUARD_PITCH."""
    start, stop = (side.left, side.right) if along_x else (side.bottom, side.top)
    low = side.bottom if along_x else side.left
    usable = (stop - start) - sum(ends)
    count = int((usable - CNT_A) // GUARD_PITCH + 1e-9) + 1
    span = (count - 1) * GUARD_PITCH + CNT_A
    first = round((start + ends[0] + (usable - span) / 2) * 200) / 200
    for row in range(GUARD_ROWS):
        across = low + CNT_C + row * GUARD_PITCH
        for index in range(count):
            along = first + index * GUARD_PITCH
            if along_x:
                draw.box(cell, "Cont", along, across, along + CNT_A, across + CNT_A)
            else:
                draw.box(cell, "Cont", across, along, across + CNT_A, along + CNT_A)


def tie_dummies(cell, inner):
    """Carry every dummy rail that reaches the outline out to the ring's Metal1."""
    layout = cell.layout()
    dbu = layout.dbu
    metal = db.Region(cell.begin_shapes_rec(draw.layer(layout, "Metal1")))
    box = inner.to_itype(dbu)
    reach = round((GUARD_SPACE + GUARD_WIDTH / 2) / dbu)
    edges = {
        "left": db.Box(box.left, box.bottom, box.left + 1, box.top),
        "right": db.Box(box.right - 1, box.bottom, box.right, box.top),
        "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + 1),
        "top": db.Box(box.left, box.top - 1, box.right, box.top),
    }
    shapes = cell.shapes(draw.layer(layout, "Metal1"))
    for side, edge in edges.items():
        for piece in (metal & db.Region(edge)).merged().each():
            touch = piece.bbox()
            if side == "left":
                stub = db.Box(touch.left - reach, touch.bottom, touch.right, touch.top)
            elif side == "right":
                stub = db.Box(touch.left, touch.bottom, touch.right + reach, touch.top)
            elif side == "bottom":
                stub = db.Box(touch.left, touch.bottom - reach, touch.right, touch.top)
            else:
                stub = db.Box(touch.left, touch.bottom, touch.right, touch.top + reach)
            shapes.insert(stub)


def area_report(array, bias, decoupling):
    """Lines giving the array's size and area, and the block's estimate against its limit."""
    box = array.dbbox()
    area = box.width() * box.height()
    parts = {"bias": outline(bias), "decoupling": outline(decoupling)}
    areas = {name: part.width() * part.height() for name, part in parts.items()}
    block = area + sum(areas.values())
    return [
        f"unary_array: {box.width():.2f} x {box.height():.2f} um, {area:,.0f} um2",
        f"block estimate: array {area:,.0f} + bias {areas['bias']:,.0f} + decoupling "
        f"{areas['decoupling']:,.0f} = {block:,.0f} um2 ({block / 1e6:.3f} mm2) against "
        f"{BLOCK_LIMIT_MM2} mm2",
    ]
