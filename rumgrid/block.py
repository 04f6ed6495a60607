"""dac10_msb: the routed array with its bias block and decoupling"""

import klayout.db as db

from rumgrid.cells import draw
from rumgrid.cells.bias import bias
from rumgrid.cells.decoupling import decoupling
from rumgrid.cells.unary_cell import VB0_X, VBCAS_X, outline, unary_cell
from rumgrid.place import PLACEMENT, read_placement
from rumgrid.route import BAND, TOPVIA2_A, TOPVIA2_ENCLOSURE, routed_array, stack, wire

# The bias block sits left of the array's ground strap with the decoupling
# above it, both right-aligned GAP from the strap.
GAP = 4.0
BIAS_Y = 80.0
DECOUPLING_GAP = 10.0
# Metal5 feeds into column 0's VB0 and VBCAS straps, at heights clear of the
# AVSS bands and their tie stacks; stacks stand this far right of the cells
FEED_WIDTH = 0.3
STACK_OFFSET = 2.0
VB0_FEED_Y = 20.0
# heights in the decoupling's own frame where its plates are taken out
DECOUPLING_TAPS = {"VB0": 24.0, "VBCAS": 202.27, "AVSS": 100.0}
# the bias block's AVSS goes down beside it in TopMetal1 to the first band
AVSS_DROP_X = 3.8
TOPMETAL1_WIDTH = 2.0
# a run that meets a band next to its stack covers the stack's 2.1 um landing
BAND_RUN_WIDTH = 2.2
# AVSS returns through a TopMetal2 strap on each side of the array, joined to
# both ends of every band, and a TopMetal1 run below the array to the pin
STRAP_WIDTH = 20.0
STRAP_GAP = 2.0
RUN_WIDTH = 20.0
RUN_GAP = 2.0
AVSS_PIN = 4.0
# TopVia2 arrays at the joins (TV2.a, TV2.b, TV2.c, TV2.d)
TOPVIA2_SPACE = 1.06
GRID = 0.005
# VB0 runs along row 0 in Metal5 onto every column's strap. The bank's diode
# leg draws 5.2 uA from VB0 in row 3, so VB0 also rises in Metal5 up every
# column but the first, where the VBCAS feeds cross.
VB0_RUN_WIDTH = 6.0
VB0_RISER_WIDTH = 2.0
# VB0's drop from the bias block is as wide as the AVSS stack beside it allows
VB0_DROP_WIDTH = 1.0


def pin_box(cell, layer, name):
    """The box of a cell's pin shape (layer/2) under the text `name`."""
    layout = cell.layout()
    number, _ = draw.LAYERS[layer]
    labels = layout.find_layer(number, draw.TEXT_DATATYPE)
    pins = layout.find_layer(number, draw.PIN_DATATYPE)
    for text in cell.shapes(labels).each():
        if not text.is_text() or text.text.string != name:
            continue
        for shape in cell.shapes(pins).each():
            if shape.bbox().contains(text.text.trans.disp):
                return shape.bbox().to_dtype(layout.dbu)
    raise ValueError(f"{cell.name} has no {name} pin on {layer}")


def texts(cell, layer):
    """Names of the texts on a metal's text layer in a cell itself."""
    layout = cell.layout()
    index = layout.find_layer(draw.LAYERS[layer][0], draw.TEXT_DATATYPE)
    if index is None:
        return set()
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}


def relabel(cell, child, origin, layer, name):
    """Label a child's pin again in `cell`, moved by `origin`."""
    box = pin_box(child, layer, name).moved(db.DVector(*origin))
    draw.pin(cell, layer, box.left, box.bottom, box.right, box.top, name)
    return box


@draw.once
def dac10_msb(cell):
    layout = cell.layout()
    array = routed_array(layout)
    draw.place(cell, array, 0.0, 0.0)
    extent = array.dbbox()
    bands = band_rows(array)
    left, right, run = ground_return(extent, bands)

    # bias block and decoupling left of the strap
    block = bias(layout)
    capacitors = decoupling(layout)
    bias_box = block.dbbox()
    bias_origin = (left.left - GAP - bias_box.right, BIAS_Y)
    draw.place(cell, block, *bias_origin)
    top_of_bias = BIAS_Y + bias_box.top
    capacitor_origin = (left.left - GAP - capacitors.dbbox().right,
                        top_of_bias + DECOUPLING_GAP - capacitors.dbbox().bottom)
    draw.place(cell, capacitors, *capacitor_origin)

    # ports of the array, the outputs carried down to the block's edge
    for name in sorted(texts(array, "Metal5")):
        relabel(cell, array, (0.0, 0.0), "Metal5", name)
    for name in sorted(texts(array, "TopMetal2")):
        carry_output(cell, array, name, run.bottom)

    # ports of the bias block
    relabel(cell, block, bias_origin, "Metal4", "AVDD")
    relabel(cell, block, bias_origin, "TopMetal1", "IREF")

    draw_ground(cell, extent, bands, (left, right), run)
    feed_bias(cell, block, bias_origin, left)
    feed_decoupling(cell, capacitors, capacitor_origin, left)
    draw.box(cell, "prBoundary", *corners(cell.dbbox()))


def corners(box):
    return box.left, box.bottom, box.right, box.top


def band_rows(array):
    """Bottom and top of every AVSS band, from the array's TopMetal1 AVSS pins."""
    layout = array.layout()
    labels = layout.find_layer(draw.LAYERS["TopMetal1"][0], draw.TEXT_DATATYPE)
    pins = layout.find_layer(draw.LAYERS["TopMetal1"][0], draw.PIN_DATATYPE)
    if labels is None or pins is None:
        raise ValueError(f"{array.name} has no TopMetal1 pins")
    points = [shape.text.trans.disp for shape in array.shapes(labels).each()
              if shape.is_text() and shape.text.string == "AVSS"]
    rows = set()
    for shape in array.shapes(pins).each():
        if any(shape.bbox().contains(point) for point in points):
            box = shape.bbox().to_dtype(layout.dbu)
            rows.add((box.bottom, box.top))
    if not rows:
        raise ValueError(f"{array.name} has no AVSS band pins")
    return sorted(rows)


def ground_return(extent, bands):
    """Boxes of the left strap, the right strap and the run below the array."""
    run = db.DBox(extent.left - STRAP_GAP - STRAP_WIDTH, extent.bottom - RUN_GAP - RUN_WIDTH,
                  extent.right + STRAP_GAP + STRAP_WIDTH, extent.bottom - RUN_GAP)
    top = max(band_top for _, band_top in bands)
    left = db.DBox(run.left, run.bottom, run.left + STRAP_WIDTH, top)
    right = db.DBox(run.right - STRAP_WIDTH, run.bottom, run.right, top)
    return left, right, run


def topvia2_array(cell, box):
    """Fill `box` with TopVia2 cuts at TV2.b, TV2.c and TV2.d; return the cut count."""
    pitch = TOPVIA2_A + TOPVIA2_SPACE
    counts = [int((side - 2 * TOPVIA2_ENCLOSURE + TOPVIA2_SPACE) / pitch + 1e-9)
              for side in (box.width(), box.height())]
    if min(counts) < 1:
        raise ValueError(f"{box} is too small for a TopVia2 cut")
    # snap the first cut only, so that the pitch between cuts stays exact
    centre = box.center()
    first_x = round((centre.x - (counts[0] - 1) / 2 * pitch - TOPVIA2_A / 2) / GRID) * GRID
    first_y = round((centre.y - (counts[1] - 1) / 2 * pitch - TOPVIA2_A / 2) / GRID) * GRID
    for column in range(counts[0]):
        for row in range(counts[1]):
            x, y = first_x + column * pitch, first_y + row * pitch
            draw.box(cell, "TopVia2", x, y, x + TOPVIA2_A, y + TOPVIA2_A)
    return counts[0] * counts[1]


def draw_ground(cell, extent, bands, straps, run):
    """Straps, band joins, the run below the array and the block's AVSS pin."""
    left, right = straps
    for strap in straps:
        draw.box(cell, "TopMetal2", *corners(strap))

    # join both ends of every band to its strap
    for bottom, top in bands:
        for strap, edge in ((left, extent.left), (right, extent.right)):
            draw.box(cell, "TopMetal1", min(strap.left, edge), bottom, max(strap.right, edge), top)
            topvia2_array(cell, db.DBox(strap.left, bottom, strap.right, top))

    # run between the straps' feet, pinned at its centre
    draw.box(cell, "TopMetal1", *corners(run))
    for strap in straps:
        topvia2_array(cell, db.DBox(strap.left, run.bottom, strap.right, run.top))
    middle = run.center().x
    draw.pin(cell, "TopMetal1", middle - AVSS_PIN / 2, run.bottom, middle + AVSS_PIN / 2,
             run.bottom + AVSS_PIN, "AVSS")


def carry_output(cell, array, name, edge):
    """Carry an output's TopMetal2 down from the array's pin to a pin at `edge`."""
    box = pin_box(array, "TopMetal2", name)
    draw.box(cell, "TopMetal2", box.left, edge, box.right, box.top)
    draw.pin(cell, "TopMetal2", box.left, edge, box.right, edge + box.height(), name)


def distribute_vb0(cell, start_x):
    """Run VB0 along row 0 onto every column's strap and up every column but the first."""
    rows, columns, _, _ = read_placement(PLACEMENT)
    slot = outline(unary_cell(cell.layout()))
    strap_x = [column * slot.width() - slot.left + VB0_X for column in range(columns)]
    wire(cell, "Metal5", start_x, VB0_FEED_Y, strap_x[-1], VB0_FEED_Y, VB0_RUN_WIDTH)
    stack(cell, strap_x[0], VB0_FEED_Y, "Metal4", "Metal5")
    top = (rows - 1) * slot.height() + VB0_FEED_Y
    for x in strap_x[1:]:
        wire(cell, "Metal5", x, VB0_FEED_Y, x, top, VB0_RISER_WIDTH)
        for row in range(rows):
            stack(cell, x, row * slot.height() + VB0_FEED_Y, "Metal4", "Metal5")


def feed(cell, start, y, strap_x):
    """Metal5 from a stack at `start` along `y` to a Via4 on column 0's strap at `strap_x`."""
    x, _ = start
    wire(cell, "Metal5", x, y, strap_x, y, FEED_WIDTH)
    stack(cell, strap_x, y, "Metal4", "Metal5")


def feed_bias(cell, block, origin, strap):
    """Join the bias block's VB0 and VBCAS to the array and its AVSS to the strap."""
    # VB0 leaves the bias on its left edge: out, up to Metal5, down and under it
    vb0 = pin_box(block, "Metal1", "VB0").moved(db.DVector(*origin))
    x = vb0.left - STACK_OFFSET
    y = vb0.center().y
    wire(cell, "Metal1", vb0.left, y, x, y, vb0.height())
    stack(cell, x, y, "Metal1", "Metal5")
    wire(cell, "Metal5", x, y, x, VB0_FEED_Y, VB0_DROP_WIDTH)
    distribute_vb0(cell, x)

    # VBCAS leaves on the right edge in Metal4, up to Metal5 and into the array
    vbcas = pin_box(block, "Metal4", "VBCAS").moved(db.DVector(*origin))
    x = vbcas.right + STACK_OFFSET / 2
    y = vbcas.center().y
    wire(cell, "Metal4", vbcas.right, y, x, y, vbcas.height())
    stack(cell, x, y, "Metal4", "Metal5")
    feed(cell, (x, y), y, VBCAS_X)

    # AVSS leaves on the left edge, up to TopMetal1 and down to the first band's join
    avss = pin_box(block, "Metal1", "AVSS").moved(db.DVector(*origin))
    x = avss.left - AVSS_DROP_X
    y = avss.center().y
    wire(cell, "Metal1", avss.left, y, x, y, avss.height())
    stack(cell, x, y, "Metal1", "TopMetal1")
    band_y = (BAND[0] + BAND[1]) / 2
    wire(cell, "TopMetal1", x, y, x, band_y, TOPMETAL1_WIDTH)
    wire(cell, "TopMetal1", x, band_y, strap.center().x, band_y, TOPMETAL1_WIDTH)


def feed_decoupling(cell, capacitors, origin, strap):
    """Take each plate set of the decoupling out to the right and into the array."""
    right = origin[0] + capacitors.dbbox().right
    strap_x = {"VB0": VB0_X, "VBCAS": VBCAS_X}
    middle = origin[0] + capacitors.dbbox().center().x
    for net in ("VB0", "VBCAS"):
        y = origin[1] + DECOUPLING_TAPS[net]
        x = right + STACK_OFFSET
        wire(cell, "TopMetal1", middle, y, x, y, TOPMETAL1_WIDTH)
        stack(cell, x, y, "Metal5", "TopMetal1")
        feed(cell, (x, y), y, strap_x[net])

    # the bottom plates' Metal5 sheet out to a stack and a TopMetal1 run to a band's join
    y = origin[1] + DECOUPLING_TAPS["AVSS"]
    x = right + STACK_OFFSET
    wire(cell, "Metal5", right - 1.0, y, x, y, 1.0)
    stack(cell, x, y, "Metal5", "TopMetal1")
    wire(cell, "TopMetal1", x, y, strap.center().x, y, BAND_RUN_WIDTH)
