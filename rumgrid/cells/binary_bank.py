"""Binary bank: 1, 2, 4 and 8 LSB cells in one unary slot"""

import klayout.db as db

from rumgrid.cells import draw, npn
from rumgrid.cells.current_cell import (GROUND_STRAP_X, HEAD, SEGMENT_PITCH, SEGMENT_WIDTH,
                                        STRAP_X, TAIL_GAP, current_cell)
from rumgrid.cells.switch_pair import HALF_WIDTH, switch_pair
from rumgrid.cells.unary_cell import (IMPLANT_SPACE, UPPER, VBCAS_RAIL, VBCAS_X, WIDTH,
                                      draw_bias_rails, lift_ground_strap, outline, unary_cell)

# columns right of the dummy leg
LEFT = npn.PITCH
COLUMNS = 5
# pSD enclosure of the npn ring (npnG2.c)
TIE_IMPLANT = 0.2
# At this pitch the pSD rings of neighbouring columns meet, and the outer
# columns keep 1.0 um from the leg resistors' implants at both sides.
COLUMN_PITCH = npn.RING_OUTER[2] - npn.RING_OUTER[0] + 2 * TIE_IMPLANT
FIRST_COLUMN = LEFT + (WIDTH - LEFT - (COLUMNS - 1) * COLUMN_PITCH) / 2

# device rows, switch pairs on top so that the top edge matches a unary cell's
CASCODE_ROW = UPPER - 2 * npn.ROW_HEIGHT
LEG_ROWS = (0.0, -npn.ROW_HEIGHT, -2 * npn.ROW_HEIGHT)

# bit of each leg device, rows from the top, columns from the left
LEG_BITS = (
    (2, 2, 3, 3, 3),
    (1, 2, 3, 3, 3),
    (1, 2, 0, 3, 3),
)
# column of each bit's cascode, tail strap and emitter lane
TAIL_COLUMN = {0: 2, 1: 0, 2: 1, 3: 3}
EMITTER_COLUMN = {0: 2, 1: 0, 2: 1, 3: 4}
# switch pair of each bit as row and place, 0 on the left and 1 on the right
PAIRS = {1: (UPPER - npn.ROW_HEIGHT, 0), 3: (UPPER - npn.ROW_HEIGHT, 1),
         2: (UPPER, 0), 0: (UPPER, 1)}
# two pairs side by side, 1.0 um between their rail ends
PAIR_PITCH = 2 * HALF_WIDTH + 1.0
PAIR_X = ((LEFT + WIDTH - PAIR_PITCH) / 2, (LEFT + WIDTH + PAIR_PITCH) / 2)

# IOUTP and IOUTN run between the pair rows in Metal2 and up and down in Metal3
OUTPUT_STRAP_X = HALF_WIDTH - 1.0
OUTPUT_TRACKS = {"IOUTP": UPPER - 4.8, "IOUTN": UPPER - 4.2}
VBCAS_RISER_X = LEFT + 0.5
TRACK_HALF = 0.15
EMITTER_HALF = 0.25
# dummy's diode tie, right of its npn
DIODE_STRAP = (2.0, 2.3)

# resistor block: straight rppd lying across the slot below the legs
SEGMENTS = 16
SEGMENT_LENGTH = 33.8
SEGMENT = {"w": f"{SEGMENT_WIDTH}u", "l": f"{SEGMENT_LENGTH}u", "b": 0}
# chains from the top segment down: first net, segments, last net, side of the first net
CHAINS = (("AVSS", 1, "Z", "right"), ("E3", 1, "Z", "right"), ("E2", 2, "Z", "left"),
          ("E1", 4, "Z", "left"), ("E0", 8, "Z", "left"))
Z_LANE_X = LEFT + 1.3
AVSS_LANE_X = WIDTH - 1.7
STUB_HALF = 0.15


def column_x(index):
    return FIRST_COLUMN + index * COLUMN_PITCH


def boundary_x(index):
    """Edge between column index - 1 and column index; the block's edges at the ends."""
    if index == 0:
        return LEFT
    if index == COLUMNS:
        return WIDTH
    return column_x(index) - COLUMN_PITCH / 2


def bar(row_y, shape):
    return row_y + shape[1], row_y + shape[3]


def rail(cell, row_y, shape, x1, x2):
    bottom, top = bar(row_y, shape)
    draw.box(cell, "Metal1", x1, bottom, x2, top)


def ring_rail(cell, row_y, x1, x2):
    bottom = row_y + npn.RING_OUTER[1]
    draw.box(cell, "Metal1", x1, bottom, x2, bottom + npn.RING_WIDTH)


@draw.once
def binary_bank(cell):
    layout = cell.layout()
    slot = outline(unary_cell(layout))

    # dummy leg where a unary cell has its first leg, tied as a diode on VB0
    draw.place(cell, current_cell(layout), npn.PITCH / 2, 0.0)
    x1, x2 = npn.PITCH / 2 + DIODE_STRAP[0], npn.PITCH / 2 + DIODE_STRAP[1]
    draw.box(cell, "Metal1", x1, npn.BASE_BAR[1], x2, npn.COLLECTOR_BAR[3])

    draw_legs(cell)
    draw_cascodes(cell)
    draw_pairs(cell)
    draw_outputs(cell)
    draw_resistors(cell, slot.bottom)

    lift_ground_strap(cell)

    # land VBCAS on Metal1 at the left edge where a unary cell has its cascode base
    base = bar(UPPER, npn.BASE_BAR)
    draw.box(cell, "Metal1", 0.0, base[0], VBCAS_X + 0.5, base[1])

    # bias straps and the abutment box of a unary cell
    draw_bias_rails(cell, slot.bottom, slot.top)
    draw.box(cell, "prBoundary", slot.left, slot.bottom, slot.right, slot.top)

    # ports
    edge = 0.5
    draw.pin(cell, "Metal1", 0.0, npn.BASE_BAR[1], edge, npn.BASE_BAR[3], "VB0")
    draw.pin(cell, "Metal1", 0.0, base[0], edge, base[1], "VBCAS")
    draw.pin(cell, "Metal1", 0.0, npn.RING_OUTER[1], edge,
             npn.RING_OUTER[1] + npn.RING_WIDTH, "AVSS")
    label_bank(cell, 0.0, 0.0)


def groups(bits):
    """Runs of equal bits along a row, as (bit, first column, last column)."""
    runs = []
    for index, bit in enumerate(bits):
        if runs and runs[-1][0] == bit:
            runs[-1][2] = index
        else:
            runs.append([bit, index, index])
    return [tuple(run) for run in runs]


def draw_legs(cell):
    """Lay the 15 leg devices in three rows, each with its own rails."""
    inner = (LEFT + TAIL_GAP, WIDTH - TAIL_GAP)

    # devices and rails; the top row's ring and base rails meet the dummy and the right edge
    for row, row_y in enumerate(LEG_ROWS):
        for column in range(COLUMNS):
            npn.npn13g2(cell, column_x(column), row_y)
        ends = (LEFT, WIDTH) if row == 0 else inner
        ring_rail(cell, row_y, *ends)
        rail(cell, row_y, npn.BASE_BAR, *ends)

        # collector rails split where the bit changes
        for _, first, last in groups(LEG_BITS[row]):
            rail(cell, row_y, npn.COLLECTOR_BAR, boundary_x(first) + TAIL_GAP,
                 boundary_x(last + 1) - TAIL_GAP)

    # join the lower rows' base and ring rails to the top row's
    straps = ((column_x(0) - STRAP_X, npn.base_y), (column_x(0) + GROUND_STRAP_X, npn.ring_y))
    for strap_x, rail_y in straps:
        for row_y in LEG_ROWS:
            draw.via(cell, strap_x, rail_y(row_y), "Metal1", "Metal3")
        draw.box(cell, "Metal3", strap_x - 0.145, rail_y(LEG_ROWS[-1]),
                 strap_x + 0.145, rail_y(LEG_ROWS[0]))

    # emitters in Metal2, down each column while the bit holds
    join_y = (npn.ring_y(LEG_ROWS[0]) + npn.collector_y(LEG_ROWS[1])) / 2
    joined = {}
    for column in range(COLUMNS):
        x = column_x(column)
        bits = [LEG_BITS[row][column] for row in range(len(LEG_ROWS))]
        for bit, first, last in groups(bits):
            top = LEG_ROWS[first] + npn.EMITTER_M2[3]
            bottom = LEG_ROWS[last] + npn.EMITTER_M2[1]
            if first == 0:
                bottom = min(bottom, join_y - TRACK_HALF)
                joined.setdefault(bit, []).append(x)
            draw.box(cell, "Metal2", x - EMITTER_HALF, bottom, x + EMITTER_HALF, top)

    # join the columns of a bit across the gap under the top row
    for xs in joined.values():
        if len(xs) > 1:
            draw.box(cell, "Metal2", min(xs), join_y - TRACK_HALF, max(xs), join_y + TRACK_HALF)


def draw_cascodes(cell):
    """Put each bit's cascode over its tail strap and take its emitter down to the tail."""
    row_y = CASCODE_ROW
    for bit, column in TAIL_COLUMN.items():
        x = column_x(column)
        npn.npn13g2(cell, x, row_y)
        strap_x = x + STRAP_X

        # emitter across to the strap in Metal2
        draw.box(cell, "Metal2", x, row_y - TRACK_HALF, strap_x + TRACK_HALF, row_y + TRACK_HALF)
        draw.via(cell, strap_x, row_y, "Metal2", "Metal3")

        # tail strap down through the leg rows, landing where the column holds this bit
        rows = [row for row in range(len(LEG_ROWS)) if LEG_BITS[row][column] == bit]
        for row in rows:
            draw.via(cell, strap_x, npn.collector_y(LEG_ROWS[row]), "Metal1", "Metal3")
        draw.box(cell, "Metal3", strap_x - 0.145, npn.collector_y(LEG_ROWS[rows[-1]]),
                 strap_x + 0.145, row_y)

        # collector out to the strap's line for the riser to the switch pair
        collector = bar(row_y, npn.COLLECTOR_BAR)
        draw.box(cell, "Metal1", x, collector[0], strap_x + 0.145, collector[1])

    # ring rail to the dummy and the right edge, bases on VBCAS up to the top rail
    ring_rail(cell, row_y, LEFT, WIDTH)
    last = column_x(max(TAIL_COLUMN.values()))
    rail(cell, row_y, npn.BASE_BAR, LEFT + TAIL_GAP, last)
    draw.via(cell, VBCAS_RISER_X, npn.base_y(row_y), "Metal1", "Metal3")
    draw.box(cell, "Metal3", VBCAS_RISER_X - 0.145, npn.base_y(row_y),
             VBCAS_RISER_X + 0.145, VBCAS_RAIL[1])


def draw_pairs(cell):
    """Place the four switch pairs on the top two rows and feed each from its cascode."""
    pair = switch_pair(cell.layout())
    for row_y in sorted({row_y for row_y, _ in PAIRS.values()}):
        start = 0.0 if row_y == UPPER else LEFT
        ring_rail(cell, row_y, start, WIDTH)

    # riser from the cascode collector onto the pair's common emitters
    for bit, (row_y, place) in PAIRS.items():
        draw.place(cell, pair, PAIR_X[place], row_y)
        riser_x = column_x(TAIL_COLUMN[bit]) + STRAP_X
        draw.via(cell, riser_x, npn.collector_y(CASCODE_ROW), "Metal1", "Metal3")
        draw.box(cell, "Metal3", riser_x - 0.145, npn.collector_y(CASCODE_ROW),
                 riser_x + 0.145, row_y)
        draw.via(cell, riser_x, row_y, "Metal2", "Metal3")


def draw_outputs(cell):
    """Join the pairs' collectors: Metal3 between the pair rows, Metal2 along between them."""
    rows = sorted({row_y for row_y, _ in PAIRS.values()})
    ends = {"IOUTP": [x - OUTPUT_STRAP_X for x in PAIR_X],
            "IOUTN": [x + OUTPUT_STRAP_X for x in PAIR_X]}
    for net, xs in ends.items():
        track_y = OUTPUT_TRACKS[net]
        for x in xs:
            for row_y in rows:
                draw.via(cell, x, npn.collector_y(row_y), "Metal1", "Metal3")
            draw.box(cell, "Metal3", x - 0.145, npn.collector_y(rows[0]),
                     x + 0.145, npn.collector_y(rows[-1]))
            draw.via(cell, x, track_y, "Metal2", "Metal3")
        draw.box(cell, "Metal2", min(xs) - TRACK_HALF, track_y - TRACK_HALF,
                 max(xs) + TRACK_HALF, track_y + TRACK_HALF)


def draw_resistors(cell, slot_bottom):
    """Lay the 16 segments across the slot and chain them head to head.

    The segments lie along x, their bodies centred between the dummy leg and
    the right edge. Their pSD and EXTBlock reach both sides, where they merge
    with the leg resistors' of the dummy and of the cell to the right, and stop
    IMPLANT_SPACE above the bottom edge. SalBlock stops at the bodies. Each
    chain end is stubbed in Metal1 along its own segment to a Metal2 lane.
    """
    layout = cell.layout()
    segment = draw.pcell(layout, "rppd", **SEGMENT)
    dbu = layout.dbu
    extents = {name: draw.layer_region(segment, name).bbox()
               for name in ("pSD", "EXTBlock", "SalBlock")}
    below = -min(extents[name].left for name in ("pSD", "EXTBlock")) * dbu
    above = max(extents[name].right for name in ("pSD", "EXTBlock")) * dbu
    implant_bottom = slot_bottom + IMPLANT_SPACE

    def segment_y(index):
        return implant_bottom + below + (SEGMENTS - 1 - index) * SEGMENT_PITCH

    body_right = WIDTH - (WIDTH - LEFT - SEGMENT_LENGTH) / 2
    body_left = body_right - SEGMENT_LENGTH

    # place the segments, each turned a quarter so its body runs along x
    for index in range(SEGMENTS):
        trans = db.DTrans(db.DTrans.R90, db.DVector(body_right, segment_y(index)))
        cell.insert(db.DCellInstArray(segment.cell_index(), trans))

    # merge the implants across the block
    implant_top = segment_y(0) + above
    for name in ("pSD", "EXTBlock"):
        draw.box(cell, name, LEFT, implant_bottom, WIDTH, implant_top)
    salblock = extents["SalBlock"]
    draw.box(cell, "SalBlock", body_left, segment_y(SEGMENTS - 1) + salblock.left * dbu,
             body_right, segment_y(0) + salblock.right * dbu)

    # heads: Metal1 x ranges at both ends
    heads = {"left": (body_left - HEAD[3], body_left - HEAD[1]),
             "right": (body_right + HEAD[1], body_right + HEAD[3])}
    other = {"left": "right", "right": "left"}
    lanes = {"Z": Z_LANE_X, "AVSS": AVSS_LANE_X}
    lanes.update({f"E{bit}": column_x(column) for bit, column in EMITTER_COLUMN.items()})
    ends = {}

    # walk each chain, joining exit to entry on alternate sides
    index = 0
    for first_net, count, last_net, side in CHAINS:
        ends.setdefault(first_net, []).append((index, side))
        for step in range(count - 1):
            exit_side = other[side] if step % 2 == 0 else side
            x1, x2 = heads[exit_side]
            lower = segment_y(index + step + 1)
            upper = segment_y(index + step)
            draw.box(cell, "Metal1", x1, lower + HEAD[0], x2, upper + HEAD[2])
        last_side = side if count % 2 == 0 else other[side]
        ends.setdefault(last_net, []).append((index + count - 1, last_side))
        index += count

    # stub each chain end along its segment to its net's lane and drop a via there
    for net, places in ends.items():
        lane_x = lanes[net]
        for index, side in places:
            middle = segment_y(index) + SEGMENT_WIDTH / 2
            head = heads[side]
            outer = head[0] if side == "left" else head[1]
            draw.box(cell, "Metal1", outer, middle - STUB_HALF,
                     lane_x + (0.145 if side == "left" else -0.145), middle + STUB_HALF)
            draw.via(cell, lane_x, middle, "Metal1", "Metal2")
        middles = [segment_y(index) + SEGMENT_WIDTH / 2 for index, _ in places]
        if net == "Z":
            draw.box(cell, "Metal2", lane_x - TRACK_HALF, min(middles),
                     lane_x + TRACK_HALF, max(middles))
        elif net == "AVSS":
            ring = npn.ring_y(LEG_ROWS[-1])
            draw.via(cell, lane_x, ring, "Metal1", "Metal2")
            draw.box(cell, "Metal2", lane_x - TRACK_HALF, min(middles),
                     lane_x + TRACK_HALF, ring)
        else:
            top = LEG_ROWS[-1] + npn.EMITTER_M2[1]
            draw.box(cell, "Metal2", lane_x - EMITTER_HALF, min(middles),
                     lane_x + EMITTER_HALF, top)


def label_bank(cell, x, y, suffix="", label_outputs=True, label_bases=True):
    """Label the bases and outputs of a bank placed at (x, y); `suffix` goes on IOUTP and IOUTN."""
    edge = 0.5
    for bit, (row_y, place) in PAIRS.items() if label_bases else ():
        left = x + PAIR_X[place] - HALF_WIDTH
        right = x + PAIR_X[place] + HALF_WIDTH
        base = bar(y + row_y, npn.BASE_BAR)
        draw.pin(cell, "Metal1", left, base[0], left + edge, base[1], f"B{bit}")
        draw.pin(cell, "Metal1", right - edge, base[0], right, base[1], f"BB{bit}")
    if not label_outputs:
        return
    row_y = UPPER - npn.ROW_HEIGHT
    collector = bar(y + row_y, npn.COLLECTOR_BAR)
    left = x + PAIR_X[0] - HALF_WIDTH
    right = x + PAIR_X[1] + HALF_WIDTH
    draw.pin(cell, "Metal1", left, collector[0], left + edge, collector[1], "IOUTP" + suffix)
    draw.pin(cell, "Metal1", right - edge, collector[0], right, collector[1], "IOUTN" + suffix)
