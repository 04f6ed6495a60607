"""MIM decoupling of VB0 and VBCAS"""

from rumgrid.cells import draw

# square cmim plates, bottom plate (Metal5) on AVSS, top plate (TopMetal1) on the bias net
SIDE = 47.0
COUNT = 3
# Metal5 enclosure of the MIM (MIM.c)
METAL5_ENCLOSURE = 0.6
# TopMetal1 width (TM1.a) of the strap joining a net's plates, and the space
# (TM1.b) between the plates' TopMetal1, which sets their pitch
STRAP = 1.64
TOP_SPACE = 1.64
NETS = ("VB0", "VBCAS")


@draw.once
def decoupling(cell):
    layout = cell.layout()
    plate = draw.pcell(layout, "cmim", w=f"{SIDE}u", l=f"{SIDE}u")
    top_plate = draw.layer_region(plate, "TopMetal1").bbox().to_dtype(layout.dbu)
    pitch = top_plate.height() + TOP_SPACE

    # one column of plates a net, VB0 below VBCAS
    middle = METAL5_ENCLOSURE + SIDE / 2
    for index, net in enumerate(NETS):
        first = (index * COUNT) * pitch + METAL5_ENCLOSURE
        for row in range(COUNT):
            draw.place(cell, plate, METAL5_ENCLOSURE, first + row * pitch)

        # join the top plates with a TopMetal1 strap and label the net on it
        low = first + top_plate.bottom
        high = first + (COUNT - 1) * pitch + top_plate.top
        draw.box(cell, "TopMetal1", middle - STRAP / 2, low, middle + STRAP / 2, high)
        draw.pin(cell, "TopMetal1", middle - STRAP / 2, low, middle + STRAP / 2, low + STRAP, net)

    # every bottom plate on one Metal5 sheet, labelled AVSS at its lower edge
    extent = cell.dbbox()
    draw.box(cell, "Metal5", extent.left, extent.bottom, extent.right, extent.top)
    draw.pin(cell, "Metal5", extent.left, extent.bottom, extent.right,
             extent.bottom + METAL5_ENCLOSURE, "AVSS")
    draw.box(cell, "prBoundary", extent.left, extent.bottom, extent.right, extent.top)
