"""Bias cell: replica legs, followers and loop capacitor"""

from rumgrid.cells import draw, npn
from rumgrid.cells.bias_mirror import GATE_BAR, MARGIN, P_Y, ROW_WIDTH, TAP, bias_mirror
from rumgrid.cells.current_cell import (HEAD, RESISTOR_TOP, RESISTOR_WIDTH, SEGMENT,
                                        SEGMENT_PITCH, SEGMENT_WIDTH, STRAP_X,
                                        current_cell, head_rows, join_heads)
from rumgrid.cells.unary_cell import (AVSS_X, CASCODE_X, UPPER, WIDTH, drop_cascode_emitter,
                                      lift_ground_strap, place_legs)

# device row, on the cascode's place and pitch in the unary cell
QRC_X = CASCODE_X
QF0_X = QRC_X + npn.PITCH
QFB_X = QF0_X + npn.PITCH
QD_X = QFB_X + npn.PITCH
# Via stacks this far along a bar stay clear of the emitter's Metal2
BAR_VIA = 1.5
DIODE_STRAP = (1.4, 1.7)

# isolation resistor XRISO right of QD
ISOLATION = {"w": "0.5u", "l": "2u", "b": 0}
ISOLATION_LENGTH = 2.0
ISOLATION_X = QD_X + 4.2
# The lower head sits at the foot of the QD emitter so that its Metal2 passes under the XD via
ISOLATION_Y = UPPER - 0.35

# resistor chains, each as nets and segment counts from the first segment on
CHAINS = (("P", 2, "VB0", 7, "G"), ("AVDD", 3, "N", 5, "XD"))
CHAIN_LEFT = WIDTH + (npn.PITCH - RESISTOR_WIDTH) / 2
CHAIN_SEGMENTS = sum(sum(chain[1::2]) for chain in CHAINS)

# Metal4 tracks across the device row
TRACK_HALF = 0.15
N_TRACK = npn.base_y(UPPER)
XD_TRACK = UPPER
AVDD_TRACK = npn.collector_y(UPPER)
VBCAS_TRACK = 23.3

# capacitor, with its TopMetal1 tab over a Metal5 island on IREF
CAP_SIDE = 36.5
CAP_X = (WIDTH - CAP_SIDE) / 2
# The bottom plate ends 0.34 um under the IREF island
CAP_Y = -15.7
CAP_TOPMETAL = 0.02
IREF_Y = 22.05
TOP_VIA = 0.42
TOP_VIA_METAL5 = 0.1
TOPMETAL_WIDTH = 1.64
TOPMETAL_ENCLOSURE = 0.42
TOPMETAL_OVERLAP = 0.3


@draw.once
def bias(cell):
    layout = cell.layout()
    draw_legs(cell)
    taps, chains_right = draw_chains(cell)

    # place the device row and the mirror on one ring rail
    for x in (QRC_X, QF0_X, QFB_X, QD_X):
        npn.npn13g2(cell, x, UPPER)
    mirror_x = chains_right - ROW_WIDTH - MARGIN
    mirror_y = UPPER + npn.RING_OUTER[1] - TAP[0]
    draw.place(cell, bias_mirror(layout), mirror_x, mirror_y)
    ring_bottom = UPPER + npn.RING_OUTER[1]
    draw.box(cell, "Metal1", 0.0, ring_bottom, mirror_x + 0.5, ring_bottom + npn.RING_WIDTH)

    draw_device_row(cell)
    draw_isolation(cell)
    right = draw_chain_routes(cell, taps, mirror_x, mirror_y)
    draw_capacitor(cell)

    # draw the outline and label the ports
    extent = cell.dbbox()
    draw.box(cell, "prBoundary", extent.left, extent.bottom, extent.right, extent.top)
    edge = 0.5
    draw.pin(cell, "Metal1", 0.0, npn.BASE_BAR[1], edge, npn.BASE_BAR[3], "VB0")
    draw.pin(cell, "Metal1", 0.0, npn.RING_OUTER[1], edge,
             npn.RING_OUTER[1] + npn.RING_WIDTH, "AVSS")
    draw.pin(cell, "Metal4", right - edge, AVDD_TRACK - TRACK_HALF,
             right, AVDD_TRACK + TRACK_HALF, "AVDD")
    draw.pin(cell, "Metal4", right - edge, VBCAS_TRACK - TRACK_HALF,
             right, VBCAS_TRACK + TRACK_HALF, "VBCAS")
    draw.pin(cell, "TopMetal1", *iref_tab(), "IREF")


def draw_legs(cell):
    """Lay the six replica legs exactly as the unary cell does, with the cascode's links."""
    place_legs(cell, current_cell(cell.layout()))
    drop_cascode_emitter(cell)
    lift_ground_strap(cell)


def draw_chains(cell):
    """Continue the legs' resistor row with the bias chains.

    Every chain is one run of straight segments, joined head to head as in a
    leg, and its inner nets are taken off the joins. A net after an odd number
    of segments lands on a lower join. Returns where each net lands and the
    row's right edge.
    """
    layout = cell.layout()
    segment = draw.pcell(layout, "rppd", **SEGMENT)
    top = RESISTOR_TOP
    upper, lower = head_rows(top)
    taps = {}

    # place the segments, mirrored as in the legs
    for index in range(CHAIN_SEGMENTS):
        draw.place(cell, segment, CHAIN_LEFT + index * SEGMENT_PITCH, top, mirror=True)
    last = CHAIN_LEFT + (CHAIN_SEGMENTS - 1) * SEGMENT_PITCH
    right = bridge_implants(cell, segment, WIDTH, last, top)

    # join each chain and note its nets
    first = 0
    for chain in CHAINS:
        nets, counts = chain[0::2], chain[1::2]
        length = sum(counts)
        start = CHAIN_LEFT + first * SEGMENT_PITCH
        join_heads(cell, start, top, length)
        taps[nets[0]] = (start + SEGMENT_WIDTH / 2, sum(upper) / 2)
        position = 0
        for net, count in zip(nets[1:], counts):
            position += count
            rows = lower if position % 2 == 1 else upper
            segment_left = start + (position - 1) * SEGMENT_PITCH
            if position == length:
                x = segment_left + SEGMENT_WIDTH / 2
            else:
                x = segment_left + (HEAD[0] + SEGMENT_PITCH + HEAD[2]) / 2
            taps[net] = (x, sum(rows) / 2)
        first += length
    return taps, right


def bridge_implants(cell, resistor, left, last, top):
    """Carry the segments' implant and block layers from `left` over the last segment.

    This meets the legs' bridged layers at the row's edge, as in current_cell.
    """
    dbu = cell.layout().dbu
    right = left
    for name in ("pSD", "EXTBlock", "SalBlock"):
        extent = draw.layer_region(resistor, name).bbox()
        bottom = top - extent.top * dbu
        upper = top if name == "SalBlock" else top - extent.bottom * dbu
        edge = last + extent.right * dbu
        draw.box(cell, name, left, bottom, edge, upper)
        right = max(right, edge)
    return right


def draw_device_row(cell):
    """Wire QRC, QF0, QFB and QD among themselves and down to the legs."""
    base = (UPPER + npn.BASE_BAR[1], UPPER + npn.BASE_BAR[3])
    collector = (UPPER + npn.COLLECTOR_BAR[1], UPPER + npn.COLLECTOR_BAR[3])
    base_y = sum(base) / 2
    collector_y = sum(collector) / 2

    # join the QRC collector to the QF0 base (IREF) in Metal1 through the gap between them
    gap_x = (QRC_X + QF0_X) / 2
    draw.box(cell, "Metal1", QRC_X, collector[0], gap_x + 0.15, collector[1])
    draw.box(cell, "Metal1", gap_x - 0.15, base[0], gap_x + 0.15, collector[1])
    draw.box(cell, "Metal1", gap_x - 0.15, base[0], QF0_X, base[1])

    # drop the QD emitter (VB0) onto the base strap of leg 4
    strap_x = npn.PITCH / 2 + 4 * npn.PITCH - STRAP_X
    draw.via(cell, strap_x, UPPER, "Metal2", "Metal3")
    draw.box(cell, "Metal3", strap_x - 0.145, npn.base_y(UPPER - npn.ROW_HEIGHT),
             strap_x + 0.145, UPPER)

    # take the QF0 collector (VBCAS) to the QFB emitter and up to its track
    gap_x = (QF0_X + QFB_X) / 2
    draw.box(cell, "Metal1", QF0_X, collector[0], gap_x + 0.145, collector[1])
    draw.via(cell, gap_x, collector_y, "Metal1", "Metal4")
    draw.box(cell, "Metal2", gap_x - 0.15, UPPER - 0.15, gap_x + 0.15, collector_y)
    draw.box(cell, "Metal2", gap_x - 0.15, UPPER - 0.15, QFB_X, UPPER + 0.15)
    draw.box(cell, "Metal4", gap_x - TRACK_HALF, collector_y, gap_x + TRACK_HALF,
             VBCAS_TRACK + TRACK_HALF)

    # lift the QFB base (N) and collector (AVDD) to their tracks
    tap_x = QFB_X + BAR_VIA
    draw.box(cell, "Metal1", QFB_X, base[0], tap_x + 0.145, base[1])
    draw.box(cell, "Metal1", QFB_X, collector[0], tap_x + 0.145, collector[1])
    draw.via(cell, tap_x, base_y, "Metal1", "Metal4")
    draw.via(cell, tap_x, collector_y, "Metal1", "Metal4")

    # tie QD as a diode and lift it and the QRC base (XD) to the XD track
    strap = (QD_X + DIODE_STRAP[0], QD_X + DIODE_STRAP[1])
    draw.box(cell, "Metal1", QD_X, base[0], strap[1], base[1])
    draw.box(cell, "Metal1", QD_X, collector[0], strap[1], collector[1])
    draw.box(cell, "Metal1", strap[0], base[0], strap[1], collector[1])
    draw.via(cell, sum(strap) / 2, XD_TRACK, "Metal1", "Metal4")
    tap_x = QRC_X + BAR_VIA
    draw.box(cell, "Metal1", QRC_X, base[0], tap_x + 0.145, base[1])
    draw.via(cell, tap_x, base_y, "Metal1", "Metal4")
    draw.box(cell, "Metal4", tap_x - TRACK_HALF, base_y, tap_x + TRACK_HALF,
             XD_TRACK + TRACK_HALF)


def draw_isolation(cell):
    """Lay XRISO right of QD, between the QF0 emitter (VF) and VB0.

    The npn of the device row stand too close for a resistor between them, so
    XRISO takes the free place before the mirror. There its EXTBlock keeps at
    least 0.31 um from the npn pSD (EXTB.c) and its SalBlock at least 0.9 um
    from the QD TRANS (npnG2.d2). VF runs back to QF0 in Metal2 above the emitters.
    """
    resistor = draw.pcell(cell.layout(), "rppd", **ISOLATION)
    draw.place(cell, resistor, ISOLATION_X, ISOLATION_Y)
    head_x = ISOLATION_X + (HEAD[0] + HEAD[2]) / 2
    head_offset = (HEAD[1] + HEAD[3]) / 2
    lower_y = ISOLATION_Y - head_offset
    upper_y = ISOLATION_Y + ISOLATION_LENGTH + head_offset

    # tie the lower head to the QD emitter (VB0)
    draw.via(cell, head_x, lower_y, "Metal1", "Metal2")
    draw.box(cell, "Metal2", QD_X, lower_y - 0.15, head_x + 0.15, lower_y + 0.15)

    # run the upper head back to the QF0 emitter (VF)
    draw.via(cell, head_x, upper_y, "Metal1", "Metal2")
    draw.box(cell, "Metal2", QF0_X - 0.15, UPPER, QF0_X + 0.15, upper_y + 0.15)
    draw.box(cell, "Metal2", QF0_X - 0.15, upper_y - 0.15, head_x + 0.15, upper_y + 0.15)


def draw_chain_routes(cell, taps, mirror_x, mirror_y):
    """Bring the chain nets to the legs, the mirror and the device row.

    Nets on the upper heads leave through a via stack on the head, and those
    on the lower heads run up over the segments in Metal3. The nets pass the
    mirror in Metal3, since its G and P rails are Metal2. Returns the cell's
    right edge, which the mirror sets.
    """
    right = mirror_x + ROW_WIDTH + MARGIN

    # run VB0 from its join up to the legs' base rail
    x, y = taps["VB0"]
    head_half = (HEAD[2] - HEAD[0]) / 2
    draw.box(cell, "Metal1", WIDTH, npn.BASE_BAR[1], x + head_half, npn.BASE_BAR[3])
    draw.box(cell, "Metal1", x - head_half, y, x + head_half, npn.BASE_BAR[3])

    # run P straight up in Metal2 to the mirror's P rail
    x, y = taps["P"]
    draw.via(cell, x, y, "Metal1", "Metal2")
    draw.box(cell, "Metal2", x - 0.15, y, x + 0.15, mirror_y + P_Y)

    # run G up in Metal3 and down onto the mirror's gate rail
    x, y = taps["G"]
    gate_y = mirror_y + sum(GATE_BAR) / 2
    draw.via(cell, x, y, "Metal1", "Metal3")
    draw.box(cell, "Metal3", x - 0.15, y, x + 0.15, gate_y)
    draw.via(cell, x, gate_y, "Metal2", "Metal3")

    # run AVDD, N and XD up in Metal3 and along the device row in Metal4
    tracks = (("AVDD", AVDD_TRACK, QFB_X + BAR_VIA),
              ("N", N_TRACK, QFB_X + BAR_VIA),
              ("XD", XD_TRACK, QRC_X + BAR_VIA))
    for net, track_y, start in tracks:
        x, y = taps[net]
        draw.via(cell, x, y, "Metal1", "Metal3")
        draw.box(cell, "Metal3", x - 0.15, y, x + 0.15, track_y)
        draw.via(cell, x, track_y, "Metal3", "Metal4")
        end = right if net == "AVDD" else x + TRACK_HALF
        draw.box(cell, "Metal4", start - TRACK_HALF, track_y - TRACK_HALF,
                 end, track_y + TRACK_HALF)

    # run VBCAS out to the right edge beside AVDD
    gap_x = (QF0_X + QFB_X) / 2
    draw.box(cell, "Metal4", gap_x - TRACK_HALF, VBCAS_TRACK - TRACK_HALF,
             right, VBCAS_TRACK + TRACK_HALF)
    return right


def iref_tab():
    """TopMetal1 from the top plate over the island, as x1, y1, x2, y2."""
    x = (QRC_X + QF0_X) / 2
    half = TOPMETAL_WIDTH / 2
    plate_top = CAP_Y + CAP_SIDE + CAP_TOPMETAL
    return (x - half, plate_top - TOPMETAL_OVERLAP, x + half,
            IREF_Y + TOP_VIA / 2 + TOPMETAL_ENCLOSURE)


def draw_capacitor(cell):
    """Lay the MIM over the legs, bottom plate on AVSS, top plate tabbed out to IREF.

    The tab leaves the top plate upwards to a TopVia1 on a Metal5 island that
    stands clear of the bottom plate, over the IREF wire between QRC and QF0.
    """
    layout = cell.layout()
    capacitor = draw.pcell(layout, "cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    draw.place(cell, capacitor, CAP_X, CAP_Y)

    # tie the bottom plate to the first leg's ground strap
    draw.via(cell, AVSS_X, npn.ring_y(npn.ROW_HEIGHT), "Metal3", "Metal5")

    # lift IREF from its Metal1 wire to the island and TopVia1
    x = (QRC_X + QF0_X) / 2
    draw.via(cell, x, IREF_Y, "Metal1", "Metal5")
    island = TOP_VIA / 2 + TOP_VIA_METAL5
    draw.box(cell, "Metal5", x - island, IREF_Y - island, x + island, IREF_Y + island)
    half = TOP_VIA / 2
    draw.box(cell, "TopVia1", x - half, IREF_Y - half, x + half, IREF_Y + half)
