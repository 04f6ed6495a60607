"""sg13_lv_nmos bias mirror with end dummies"""

from rumgrid.cells import draw

# nmos PCell with W = L = 2 um per finger, Activ from y = 0 up to HEIGHT (um)
SINGLE = {"w": "2u", "l": "2u", "ng": 1}
PAIR = {"w": "4u", "l": "2u", "ng": 2}
SINGLE_WIDTH = 2.68
PAIR_WIDTH = 5.06
HEIGHT = 2.0
FINGER_PITCH = 2.38
COLUMN = (0.07, 0.23)
GATE = (0.34, 2.34)
GATE_END = 0.18

# row, ptap strip below it, gate bar above it
GAP = 0.5
MR_X = PAIR_WIDTH + GAP
RIGHT_X = MR_X + SINGLE_WIDTH + GAP
ROW_WIDTH = RIGHT_X + PAIR_WIDTH
TAP = (-1.3, -0.9)
IMPLANT = 0.1
DUMMY_PAD = (-0.39, -0.09)
GATE_BAR = (2.2, 2.52)
P_Y = 1.0
MARGIN = 0.3

# The dummy and the outer mirror device share an AVSS column in one two-finger
# PCell. MR stands alone because its drain is G while both neighbours' drains are P.
DEVICES = [
    (0.0, PAIR, ["AVSS", "AVSS", "P"], ["DUMMY", "G"]),
    (MR_X, SINGLE, ["AVSS", "G"], ["G"]),
    (RIGHT_X, PAIR, ["P", "AVSS", "AVSS"], ["G", "DUMMY"]),
]


def column(x, index):
    left = x + COLUMN[0] + index * FINGER_PITCH
    return left, x + COLUMN[1] + index * FINGER_PITCH


def gate(x, index):
    left = x + GATE[0] + index * FINGER_PITCH
    return left, x + GATE[1] + index * FINGER_PITCH


@draw.once
def bias_mirror(cell):
    layout = cell.layout()
    left, right = -MARGIN, ROW_WIDTH + MARGIN
    gate_spans = []

    # place the devices and wire their source/drain columns
    for x, params, columns, gates in DEVICES:
        draw.place(cell, draw.pcell(layout, "nmos", **params), x, 0.0)
        for index, net in enumerate(columns):
            x1, x2 = column(x, index)
            if net == "AVSS":
                draw.box(cell, "Metal1", x1, TAP[1], x2, 0.0)
            elif net == "P":
                draw.via(cell, (x1 + x2) / 2, P_Y, "Metal1", "Metal2")
            else:
                draw.box(cell, "Metal1", x1, HEIGHT, x2, GATE_BAR[0])
        for index, net in enumerate(gates):
            x1, x2 = gate(x, index)
            if net == "G":
                gate_spans.append((x1, x2))
                continue

            # tie the dummy gate down to the ptap strip between its AVSS columns
            draw.box(cell, "GatPoly", x1, DUMMY_PAD[0], x2, -GATE_END)
            draw.contact_row(cell, x1, x2, *DUMMY_PAD)
            draw.box(cell, "Metal1", column(x, index)[0], TAP[1],
                     column(x, index + 1)[1], DUMMY_PAD[1])

    # lay the ptap strip on AVSS
    draw.box(cell, "Activ", 0.0, TAP[0], ROW_WIDTH, TAP[1])
    draw.box(cell, "pSD", -IMPLANT, TAP[0] - IMPLANT, ROW_WIDTH + IMPLANT, TAP[1] + IMPLANT)
    draw.contact_row(cell, 0.0, ROW_WIDTH, *TAP)

    # join the gates of M0A, MR and M0B in a bar that the MR drain meets
    bar_left = min(span[0] for span in gate_spans)
    bar_right = max(span[1] for span in gate_spans)
    draw.box(cell, "GatPoly", bar_left, HEIGHT + GATE_END, bar_right, GATE_BAR[1])
    draw.contact_row(cell, bar_left, bar_right, *GATE_BAR)

    # carry G and P across the cell in Metal2
    bar_y = sum(GATE_BAR) / 2
    mr_gate = gate(MR_X, 0)
    draw.via(cell, sum(mr_gate) / 2, bar_y, "Metal1", "Metal2")
    half = draw.CUT / 2 + draw.CUT_ENCLOSURE
    for y in (bar_y, P_Y):
        draw.box(cell, "Metal2", left, y - half, right, y + half)

    # draw the outline and label the ports
    bottom = TAP[0] - IMPLANT - MARGIN
    draw.box(cell, "prBoundary", left, bottom, right, GATE_BAR[1] + MARGIN)
    edge = 0.5
    draw.pin(cell, "Metal2", left, bar_y - half, left + edge, bar_y + half, "G")
    draw.pin(cell, "Metal2", left, P_Y - half, left + edge, P_Y + half, "P")
    draw.pin(cell, "Metal1", 0.0, TAP[0], edge, TAP[1], "AVSS")
