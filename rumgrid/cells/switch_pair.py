"""HBT differential switch pair"""

from rumgrid.cells import draw, npn

OFFSET = 4.0
HALF_WIDTH = 8.0
COMMON_HALF = 0.3


@draw.once
def switch_pair(cell):
    # devices, D side on the left
    for x in (-OFFSET, OFFSET):
        npn.npn13g2(cell, x, 0.0)
    ring_bottom = npn.RING_OUTER[1]
    draw.box(cell, "Metal1", -HALF_WIDTH, ring_bottom, HALF_WIDTH, ring_bottom + npn.RING_WIDTH)

    # common emitters in Metal2
    draw.box(cell, "Metal2", -HALF_WIDTH, -COMMON_HALF, HALF_WIDTH, COMMON_HALF)

    # bases and collectors out to the sides
    base = npn.BASE_BAR[1], npn.BASE_BAR[3]
    collector = npn.COLLECTOR_BAR[1], npn.COLLECTOR_BAR[3]
    draw.box(cell, "Metal1", -HALF_WIDTH, base[0], -OFFSET, base[1])
    draw.box(cell, "Metal1", HALF_WIDTH, base[0], OFFSET, base[1])
    draw.box(cell, "Metal1", -HALF_WIDTH, collector[0], -OFFSET, collector[1])
    draw.box(cell, "Metal1", HALF_WIDTH, collector[0], OFFSET, collector[1])

    # ports
    label_switches(cell, 0.0, 0.0)
    edge = 0.5
    draw.pin(cell, "Metal2", HALF_WIDTH - edge, -COMMON_HALF, HALF_WIDTH, COMMON_HALF, "COM")
    ring_bottom = npn.RING_OUTER[1]
    draw.pin(cell, "Metal1", HALF_WIDTH - edge, ring_bottom,
             HALF_WIDTH, ring_bottom + npn.RING_WIDTH, "AVSS")


def label_switches(cell, x, y, suffix="", outputs=None, label_outputs=True):
    """Label D, DB, IOUTP and IOUTN at the outer ends of a pair placed at (x, y).

    `suffix` goes on every name, or only on D and DB when `outputs` gives the
    outputs' own suffix. Without `label_outputs` only D and DB are labelled.
    """
    if outputs is None:
        outputs = suffix
    edge = 0.5
    left, right = x - HALF_WIDTH, x + HALF_WIDTH
    base = (y + npn.BASE_BAR[1], y + npn.BASE_BAR[3])
    collector = (y + npn.COLLECTOR_BAR[1], y + npn.COLLECTOR_BAR[3])
    draw.pin(cell, "Metal1", left, base[0], left + edge, base[1], "D" + suffix)
    draw.pin(cell, "Metal1", right - edge, base[0], right, base[1], "DB" + suffix)
    if not label_outputs:
        return
    draw.pin(cell, "Metal1", left, collector[0], left + edge, collector[1], "IOUTP" + outputs)
    draw.pin(cell, "Metal1", right - edge, collector[0], right, collector[1], "IOUTN" + outputs)
