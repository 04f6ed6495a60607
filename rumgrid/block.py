"""dac10_msb: the routed array with its bias block and decoupling"""

import klayout.db as db

from rumgrid.cells import draw
from rumgrid.cells.bias import bias
from rumgrid.cells.decoupling import decoupling
from rumgrid.cells.unary_cell import VB0_X, VBCAS_X
from rumgrid.route import BAND, routed_array, stack, wire

# The bias block sits left of the array with the decoupling above it, both
# outside the guard ring and right-aligned GAP from it.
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
    block = bias(layout)
    capacitors = decoupling(layout)
    bias_box = block.dbbox()
    bias_origin = (extent.left - GAP - bias_box.right, BIAS_Y)
    draw.place(cell, block, *bias_origin)
    top_of_bias = BIAS_Y + bias_box.top
    capacitor_origin = (extent.left - GAP - capacitors.dbbox().right,
                        top_of_bias + DECOUPLING_GAP - capacitors.dbbox().bottom)
    draw.place(cell, capacitors, *capacitor_origin)

    # ports of the array, again in the top cell
    for layer in ("TopMetal2", "Metal5"):
        for name in sorted(texts(array, layer)):
            relabel(cell, array, (0.0, 0.0), layer, name)
    label_bands(cell, array)

    # ports of the bias block
    relabel(cell, block, bias_origin, "Metal4", "AVDD")
    relabel(cell, block, bias_origin, "TopMetal1", "IREF")

    feed_bias(cell, block, bias_origin, extent)
    feed_decoupling(cell, capacitors, capacitor_origin, extent)
    draw.box(cell, "prBoundary", *corners(cell.dbbox()))


def corners(box):
    return box.left, box.bottom, box.right, box.top


def label_bands(cell, array):
    """Label AVSS at both ends of every TopMetal1 band of the array."""
    layout = cell.layout()
    labels = layout.find_layer(draw.LAYERS["TopMetal1"][0], draw.TEXT_DATATYPE)
    pins = layout.find_layer(draw.LAYERS["TopMetal1"][0], draw.PIN_DATATYPE)
    points = [shape.text.trans.disp for shape in array.shapes(labels).each()
              if shape.is_text() and shape.text.string == "AVSS"]
    for shape in array.shapes(pins).each():
        if any(shape.bbox().contains(point) for point in points):
            box = shape.bbox().to_dtype(layout.dbu)
            draw.pin(cell, "TopMetal1", box.left, box.bottom, box.right, box.top, "AVSS")


def feed(cell, start, y, strap_x):
    """Metal5 from a stack at `start` along `y` to a Via4 on column 0's strap at `strap_x`."""
    x, _ = start
    wire(cell, "Metal5", x, y, strap_x, y, FEED_WIDTH)
    stack(cell, strap_x, y, "Metal4", "Metal5")


def feed_bias(cell, block, origin, extent):
    """Join the bias block's VB0, VBCAS and AVSS to the array."""
    # VB0 leaves the bias on its left edge: out, up to Metal5, down and under it
    vb0 = pin_box(block, "Metal1", "VB0").moved(db.DVector(*origin))
    x = vb0.left - STACK_OFFSET
    y = vb0.center().y
    wire(cell, "Metal1", vb0.left, y, x, y, vb0.height())
    stack(cell, x, y, "Metal1", "Metal5")
    wire(cell, "Metal5", x, y, x, VB0_FEED_Y, FEED_WIDTH)
    feed(cell, (x, VB0_FEED_Y), VB0_FEED_Y, VB0_X)

    # VBCAS leaves on the right edge in Metal4, up to Metal5 and into the array
    vbcas = pin_box(block, "Metal4", "VBCAS").moved(db.DVector(*origin))
    x = vbcas.right + STACK_OFFSET / 2
    y = vbcas.center().y
    wire(cell, "Metal4", vbcas.right, y, x, y, vbcas.height())
    stack(cell, x, y, "Metal4", "Metal5")
    feed(cell, (x, y), y, VBCAS_X)

    # AVSS leaves on the left edge, up to TopMetal1 and down to the first band
    avss = pin_box(block, "Metal1", "AVSS").moved(db.DVector(*origin))
    x = avss.left - AVSS_DROP_X
    y = avss.center().y
    wire(cell, "Metal1", avss.left, y, x, y, avss.height())
    stack(cell, x, y, "Metal1", "TopMetal1")
    band_y = (BAND[0] + BAND[1]) / 2
    wire(cell, "TopMetal1", x, y, x, band_y, TOPMETAL1_WIDTH)
    wire(cell, "TopMetal1", x, band_y, extent.left, band_y, TOPMETAL1_WIDTH)


def feed_decoupling(cell, capacitors, origin, extent):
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

    # the bottom plates' Metal5 sheet out to a stack and a TopMetal1 run to a band
    y = origin[1] + DECOUPLING_TAPS["AVSS"]
    x = right + STACK_OFFSET
    wire(cell, "Metal5", right - 1.0, y, x, y, 1.0)
    stack(cell, x, y, "Metal5", "TopMetal1")
    wire(cell, "TopMetal1", x, y, extent.left, y, BAND_RUN_WIDTH)
