"""Drawing primitives for SG13G2"""

import functools

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 4),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

CUT = 0.19
CUT_ENCLOSURE = 0.05
LANDING = 0.4
CONT = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07


def once(build):
    """Make a generator build its cell once per layout, named after the function."""
    @functools.wraps(build)
    def generator(layout):
        cell = layout.cell(build.__name__)
        if cell is None:
            cell = layout.create_cell(build.__name__)
            build(cell)
        return cell
    return generator


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, datatype=None):
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def layer_region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(layout, name, **params):
    """Place a SG13_dev PCell variant; the kit wants every value as a string."""
    variant = layout.create_cell(name, "SG13_dev",
                                 {key: str(value) for key, value in params.items()})
    if variant is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}; is KLAYOUT_PATH set?")
    return variant


def place(parent, child, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


def via(cell, x, y, bottom, top):
    """Stack single cuts from metal `bottom` to metal `top`, centred at (x, y).

    The landings between the ends are drawn larger to meet the minimum metal area.
    """
    first = METALS.index(bottom)
    last = METALS.index(top)
    for level in range(first, last + 1):
        half = CUT / 2 + CUT_ENCLOSURE if level in (first, last) else LANDING / 2
        box(cell, METALS[level], x - half, y - half, x + half, y + half)
    for level in range(first, last):
        box(cell, CUTS[level], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def contact_row(cell, x1, x2, y1, y2):
    """Fill an Activ strip with a row of contacts and cover it in Metal1."""
    pitch = CONT + CONT_SPACE
    usable = (x2 - x1) - 2 * CONT_ENCLOSURE
    count = int((usable + CONT_SPACE) // pitch + 1e-9)
    if count < 1:
        raise ValueError("strip too short for a contact")
    span = count * CONT + (count - 1) * CONT_SPACE
    start = x1 + ((x2 - x1) - span) / 2
    start = round(start * 200) / 200
    middle = (y1 + y2) / 2
    for index in range(count):
        left = start + index * pitch
        box(cell, "Cont", left, middle - CONT / 2, left + CONT, middle + CONT / 2)
    box(cell, "Metal1", x1, y1, x2, y2)


def pin(cell, metal, x1, y1, x2, y2, net):
    """Label a port: metal, pin shape and text, all in this cell."""
    layout = cell.layout()
    number, _ = LAYERS[metal]
    box(cell, metal, x1, y1, x2, y2)
    cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    cell.shapes(layout.layer(number, TEXT_DATATYPE)).insert(
        db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def write_gds(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
