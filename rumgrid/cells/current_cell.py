"""Current leg: three npn13G2 over one rppd emitter resistor"""

from rumgrid.cells import draw, npn

LEG_RESISTOR = {"w": "0.5u", "l": "28.84u", "b": 9, "ps": "0.18u"}
RESISTOR_WIDTH = 10 * 0.5 + 9 * 0.18
RESISTOR_TOP = -4.46
PAD_X = 0.25
PAD = (0.02, 0.13, 0.48, 0.43)
DEVICES = 3
STRAP_X = 2.9
GROUND_STRAP_X = 1.6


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
        draw.box(cell, "Metal1", x - half, row_y + npn.COLLECTOR_BAR[1],
                 x + half, row_y + npn.COLLECTOR_BAR[3])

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
    """Hang the emitter resistor below the lowest npn and wire its heads."""
    layout = cell.layout()
    ring_bottom = y + npn.RING_OUTER[1]

    # resistor, mirrored so both heads face the transistors
    resistor = draw.pcell(layout, "rppd", **LEG_RESISTOR)
    left = x - RESISTOR_WIDTH / 2
    top = y + RESISTOR_TOP
    draw.place(cell, resistor, left, top, mirror=True)
    bridge_implants(cell, resistor, x, top)
    emitter_x = left + PAD_X
    ground_x = left + RESISTOR_WIDTH - PAD_X
    pad_bottom, pad_top = top + PAD[1], top + PAD[3]

    # ground head up to the ring rail
    draw.box(cell, "Metal1", ground_x - 0.23, pad_bottom, ground_x + 0.23, ring_bottom + 0.25)

    # emitter head over to the emitters in Metal2
    draw.via(cell, emitter_x, (pad_bottom + pad_top) / 2, "Metal1", "Metal2")
    jog = y - 2.0
    draw.box(cell, "Metal2", emitter_x - 0.15, pad_bottom, emitter_x + 0.15, jog + 0.15)
    draw.box(cell, "Metal2", emitter_x - 0.15, jog - 0.15, x + 0.25, jog + 0.15)
    draw.box(cell, "Metal2", x - 0.25, jog - 0.15, x + 0.25, y + npn.EMITTER_M2[1] + 0.1)


def bridge_implants(cell, resistor, x, top):
    """Carry the resistor's implant and block layers to the cell edges.

    Neighbouring legs sit 0.48 um apart in poly, closer than the pSD, EXTBlock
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
    draw.pin(cell, "Metal1", -half, npn.BASE_BAR[1], -half + 0.5, npn.BASE_BAR[3], "B")
    draw.pin(cell, "Metal1", -half, npn.COLLECTOR_BAR[1], -half + 0.5, npn.COLLECTOR_BAR[3], "C")
    ring_bottom = npn.RING_OUTER[1]
    draw.pin(cell, "Metal1", -half, ring_bottom, -half + 0.5, ring_bottom + npn.RING_WIDTH, "AVSS")
