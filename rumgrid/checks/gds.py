"""GDS reading shared by the layout checks"""

import math
import argparse
import os
from dataclasses import dataclass

import klayout.db as db

PR_BOUNDARY = (189, 4)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
TEXT_DATATYPE = 25
PIN_DATATYPE = 2

# wiring layer numbers, any datatype: Metal1 to TopMetal2, their vias, prBoundary
WIRING = {8, 10, 30, 50, 67, 126, 134, 19, 29, 49, 66, 125, 133, 189}


class CheckError(Exception):
    """An input that a check cannot judge; the check fails."""


@dataclass(frozen=True)
class Slot:
    row: int
    column: int
    name: str
    box: db.Box


def load(path, cell_name=None):
    """Read a GDS and return its layout and the named cell, or its only top cell."""
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}); name one")
    return layout, tops[0]


def region(cell, layer, recursive=True):
    """Merged region of one layer (number, datatype) under a cell, in database units."""
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    if recursive:
        shapes = db.Region(cell.begin_shapes_rec(index))
    else:
        shapes = db.Region(cell.shapes(index))
    return shapes.merged()


def clipped(cell, index, box):
    """Merged shapes of one layer index under a cell (recursive), cut to a box."""
    shapes = db.Region(cell.begin_shapes_rec_touching(index, box))
    return shapes & db.Region(box)


def microns(value, dbu, power=1):
    """A length (power 1) or an area (power 2) in database units as micrometres, unpadded."""
    places = power * max(0, math.ceil(-math.log10(dbu) - 1e-9))
    text = f"{value * dbu ** power:.{places}f}"
    return text.rstrip("0").rstrip(".") if places else text


def outline(cell):
    """Bounding box of a cell's prBoundary."""
    boundary = region(cell, PR_BOUNDARY)
    if boundary.is_empty():
        raise CheckError(f"cell {cell.name} has no prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}")
    return boundary.bbox()


def slots(top, names):
    """Instances of the named cells directly under `top`, on the grid of their outlines.

    Every outline must have the same size, and every instance must sit a whole
    number of pitches from the lowest and leftmost one; row 0 is at the bottom.
    """
    layout = top.layout()
    placed = []
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        if child.name not in names:
            continue
        if instance.is_regular_array():
            raise CheckError(f"{child.name} is placed as an array; place each slot alone")
        placed.append((child.name, outline(child).transformed(instance.cplx_trans)))
    if not placed:
        raise CheckError(f"{top.name} places none of {', '.join(sorted(names))}")

    sizes = {(box.width(), box.height()) for _, box in placed}
    if len(sizes) != 1:
        raise CheckError(f"slot outlines differ in size: {sorted(sizes)} (database units)")
    width, height = sizes.pop()
    left = min(box.left for _, box in placed)
    bottom = min(box.bottom for _, box in placed)

    found = []
    taken = {}
    for name, box in placed:
        column, x_rest = divmod(box.left - left, width)
        row, y_rest = divmod(box.bottom - bottom, height)
        if x_rest or y_rest:
            raise CheckError(f"{name} at ({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}) "
                             f"is off the {width * layout.dbu:g} x {height * layout.dbu:g} grid")
        if (row, column) in taken:
            raise CheckError(f"slot row {row} column {column} holds both {taken[row, column]} "
                             f"and {name}")
        taken[row, column] = name
        found.append(Slot(row, column, name, box))
    return sorted(found, key=lambda slot: (slot.row, slot.column))


def texts(cell, datatype=TEXT_DATATYPE):
    """(string, position) of every text on a text datatype in the cell itself, in database units."""
    layout = cell.layout()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != datatype:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.append((text.string, db.Point(text.x, text.y)))
    return found


def placement_main(program, description, read_placement, check, argv=None):
    """Command line of a check that holds a GDS to a placement file: 0 pass, 1 fail, 2 can't check."""
    parser = argparse.ArgumentParser(prog=f"python3 -m rumgrid.checks.{program}",
                                     description=description)
    parser.add_argument("gds", help="GDS file of the array")
    parser.add_argument("--placement", required=True, help="placement.csv with the order")
    parser.add_argument("--cell", help="top cell; the file's only top cell when left out")
    options = parser.parse_args(argv)

    try:
        placement = read_placement(options.placement)
        report = check(options.gds, placement, options.cell)
    except CheckError as error:
        print(f"{program}: FAIL, cannot check: {error}", flush=True)
        return 2
    for problem in report.problems:
        print(problem)
    print(report.verdict(), flush=True)
    return 0 if report.passed else 1
