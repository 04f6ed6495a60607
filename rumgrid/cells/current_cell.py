"""Current leg: three npn13G2 over one rppd emitter resistor"""

from rumgrid.cells import draw, npn

SEGMENTS = 10
SEGMENT_LENGTH = 29.25
SEGMENT_WIDTH = 0.5
SEGMENT = {"w": f"{SEGMENT_WIDTH}u", "l": f"{SEGMENT_LENGTH}u", "b": 0}
SEGMENT_PITCH = 0.68
RESISTOR_WIDTH = (SEGMENTS - 1) * SEGMENT_PITCH + SEGMENT_WIDTH
RESISTOR_TOP = -4.46
HEAD = (0.02, 0.13, 0.48, 0.43)
DEVICES = 3
STRAP_X = 2.9
GROUND_STRAP_X = 1.6
TAIL_GAP = 0.2


def draw_leg(cell, x, y):
    """Draw one leg with its lowest npn at (x, y); rails end at x +- PITCH/2."""
    half = npn.PITCH / 2
    rows = [y + index * npn.ROW_HEIGHT for index in range(DEVICES)]

    # transistors in a column, each row with its own rails
    for row_y in rows:
        npn.npn13g2(cell, x, row_y)
        ring_bottom = row_y + npn.RING_OUTER[1]
        draw.box(cell, "Metal1", x - half, ring_bottom, x + half, ring_bottom + npn.RING_WIDTH)
        draw.box(cell, "Metal1", x - half, row_y + npn.BASE_BAR[1],
                 x + half, row_y + npn.BASE_BAR[3])

        # The collector rail is the cell's tail, so it stops short of the leg's edges
        draw.box(cell, "Metal1", x - half + TAIL_GAP, row_y + npn.COLLECTOR_BAR[1],
                 x + half - TAIL_GAP, row_y + npn.COLLECTOR_BAR[3])

    # join the rows: emitters in Metal2, bases, collectors and ground in Metal3
    draw.box(cell, "Metal2", x - 0.25, rows[0] + npn.EMITTER_M2[1],
             x + 0.25, rows[-1] + npn.EMITTER_M2[3])
    straps = ((x - STRAP_X, npn.base_y), (x + STRAP_X, npn.collector_y),
              (x + GROUND_STRAP_X, npn.ring_y))
    for strap_x, rail_y in straps:
        for row_y in rows:
            draw.via(cell, strap_x, rail_y(row_y), "Metal1", "Metal3")
        draw.box(cell, "Metal3", strap_x - 0.145, rail_y(rows[0]),
                 strap_x + 0.145, rail_y(rows[-1]))

    draw_resistor(cell, x, y)


def draw_resistor(cell, x, y):
    """Hang the emitter resistor below the lowest npn as a chain of straight segments.

    The kit's LVS deck misreads the length of a bent rppd, so the resistor is
    drawn as straight PCells joined head to head in Metal1. With an even count
    both ends of the chain face the transistors.
    """
    layout = cell.layout()
    ring_bottom = y + npn.RING_OUTER[1]
    segment = draw.pcell(layout, "rppd", **SEGMENT)
    left = x - RESISTOR_WIDTH / 2
    top = y + RESISTOR_TOP

    # place the segments, mirrored so that each first head faces the transistors
    for index in range(SEGMENTS):
        draw.place(cell, segment, left + index * SEGMENT_PITCH, top, mirror=True)
    bridge_implants(cell, segment, x, top)

    join_heads(cell, left, top, SEGMENTS)
    upper, _ = head_rows(top)

    # ground head up to the ring rail
    emitter_x = left + SEGMENT_WIDTH / 2
    ground_x = left + RESISTOR_WIDTH - SEGMENT_WIDTH / 2
    draw.box(cell, "Metal1", ground_x - 0.23, upper[0], ground_x + 0.23, ring_bottom + 0.25)

    # emitter head over to the emitters in Metal2
    draw.via(cell, emitter_x, sum(upper) / 2, "Metal1", "Metal2")
    jog = y - 2.0
    draw.box(cell, "Metal2", emitter_x - 0.15, upper[0], emitter_x + 0.15, jog + 0.15)
    draw.box(cell, "Metal2", emitter_x - 0.15, jog - 0.15, x + 0.25, jog + 0.15)
    draw.box(cell, "Metal2", x - 0.25, jog - 0.15, x + 0.25, y + npn.EMITTER_M2[1] + 0.1)


def head_rows(top, length=SEGMENT_LENGTH):
    """Metal1 y ranges of the upper and lower heads of segments hung from `top`."""
    return ((top + HEAD[1], top + HEAD[3]),
            (top - length - HEAD[3], top - length - HEAD[1]))


def join_heads(cell, left, top, count):
    """Chain `count` segments from `left`: lower pairs from the first, upper from the second."""
    upper, lower = head_rows(top)
    for first in range(count - 1):
        rows = lower if first % 2 == 0 else upper
        start = left + first * SEGMENT_PITCH
        draw.box(cell, "Metal1", start + HEAD[0], rows[0],
                 start + SEGMENT_PITCH + HEAD[2], rows[1])


def bridge_implants(cell, resistor, x, top):
    """Carry the resistor's implant and block layers to the leg's side edges.

    Neighbouring segments and legs sit closer in poly than the pSD, EXTBlock
    and SalBlock spacing rules allow, so these layers are merged along the row.
    SalBlock stops at the body so that the heads keep their silicide.
    """
    half = npn.PITCH / 2
    dbu = cell.layout().dbu
    for name in ("pSD", "EXTBlock", "SalBlock"):
        extent = draw.layer_region(resistor, name).bbox()
        bottom = top - extent.top * dbu
        upper = top if name == "SalBlock" else top - extent.bottom * dbu
        draw.box(cell, name, x - half, bottom, x + half, upper)


@draw.once
def current_cell(cell):
    draw_leg(cell, 0.0, 0.0)
    half = npn.PITCH / 2
    left = -half + TAIL_GAP
    draw.pin(cell, "Metal1", -half, npn.BASE_BAR[1], -half + 0.5, npn.BASE_BAR[3], "B")
    draw.pin(cell, "Metal1", left, npn.COLLECTOR_BAR[1], left + 0.5, npn.COLLECTOR_BAR[3], "C")
    ring_bottom = npn.RING_OUTER[1]
    draw.pin(cell, "Metal1", -half, ring_bottom, -half + 0.5, ring_bottom + npn.RING_WIDTH, "AVSS")
