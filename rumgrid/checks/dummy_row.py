"""Dummy ring around the edge slots"""

import argparse
import math
import sys
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from rumgrid.checks import gds

PROGRAM = "dummy_row"
DISTANCE = 7.0
UNARY = "unary_cell"
ACTIVE = ("unary_cell", "binary_bank")

DIRECTIONS = {
    (-1, 0): "down",
    (1, 0): "up",
    (0, -1): "left",
    (0, 1): "right",
    (-1, -1): "down left",
    (-1, 1): "down right",
    (1, -1): "up left",
    (1, 1): "up right",
}
SIDES = ("below", "above", "left", "right", "lower left corner", "lower right corner",
         "upper left corner", "upper right corner", "inside")
STRAIGHT = {"below": ((-1, 0), "row"), "above": ((1, 0), "row"),
            "left": ((0, -1), "column"), "right": ((0, 1), "column")}


@dataclass
class Band:
    row: int
    column: int
    direction: tuple
    side: str
    box: db.Box
    shift: db.Vector
    layers: list = field(default_factory=list)
    area: int = 0

    @property
    def matches(self):
        return not self.layers


@dataclass
class Result:
    top: str
    dbu: float
    slots: list
    bands: list
    missing: list

    @property
    def passed(self):
        return all(band.matches for band in self.bands)

    @property
    def edge_slots(self):
        return len({(band.row, band.column) for band in self.bands})

    @property
    def failed(self):
        return [band for band in self.bands if not band.matches]

    def verdict(self):
        if self.passed:
            return (f"{PROGRAM}: PASS, {len(self.bands)} edge bands of {self.edge_slots} slots "
                    f"match")
        sides = Counter(band.side for band in self.failed)
        summary = ", ".join(f"{side} {sides[side]}" for side in SIDES if side in sides)
        text = (f"{PROGRAM}: FAIL, {len(self.failed)} of {len(self.bands)} edge bands differ "
                f"({summary})")
        for side in self.missing:
            text += f"; the whole dummy {STRAIGHT[side][1]} {side} the grid is missing"
        return text


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def span(low, high, step, reach):
    """Part of the neighbour position, along one axis, within reach of the slot."""
    if step < 0:
        return low - reach, low
    if step > 0:
        return high, high + reach
    return low, high


def facing(low, high, step, reach):
    """Part of a cell's own outline that faces a slot lying the other way of `step`."""
    if step < 0:
        return high - reach, high
    if step > 0:
        return low, low + reach
    return low, high


def side_of(row, column, rows, columns):
    """Where an empty grid position lies relative to the grid."""
    vertical = "below" if row < 0 else "above" if row >= rows else ""
    horizontal = "left" if column < 0 else "right" if column >= columns else ""
    if vertical and horizontal:
        return f"{'lower' if row < 0 else 'upper'} {horizontal} corner"
    return vertical or horizontal or "inside"


def front_end_layers(layout):
    """(index, name) of every layer whose number is not a wiring layer."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in gds.WIRING:
            found.append(((info.layer, info.datatype), index))
    return [(index, f"{number}/{datatype}") for (number, datatype), index in sorted(found)]


def check(path, cell=None, unary=UNARY, active=ACTIVE, distance=DISTANCE, say=print):
    """Compare every band beside an edge slot against the unary cell's own facing part."""
    layout, top = gds.load(path, cell)
    dbu = layout.dbu
    reach = round(distance / dbu) if math.isfinite(distance) else 0
    if reach < 1:
        raise gds.CheckError(f"distance {distance} um is under one database unit")

    # Take the pitch from the reference cell
    reference = layout.cell(unary)
    if reference is None:
        raise gds.CheckError(f"{path} has no reference cell {unary}")
    pitch = gds.outline(reference)
    width, height = pitch.width(), pitch.height()
    if reach > min(width, height):
        raise gds.CheckError(f"distance {distance} um exceeds the {gds.microns(width, dbu)} x "
                             f"{gds.microns(height, dbu)} um pitch of {unary}")

    # Place the active slots
    if not active:
        raise gds.CheckError("no active cell is named")
    placed = gds.slots(top, set(active))
    size = (placed[0].box.width(), placed[0].box.height())
    if size != (width, height):
        raise gds.CheckError(f"slot outlines are {gds.microns(size[0], dbu)} x "
                             f"{gds.microns(size[1], dbu)} um but {unary} is "
                             f"{gds.microns(width, dbu)} x {gds.microns(height, dbu)} um")
    taken = {(slot.row, slot.column) for slot in placed}
    rows = max(slot.row for slot in placed) + 1
    columns = max(slot.column for slot in placed) + 1
    kinds = Counter(slot.name for slot in placed)
    say(f"{PROGRAM}: {path}, top {top.name}")
    say(f"  {len(placed)} active slots ("
        + ", ".join(f"{kinds[name]} {name}" for name in sorted(kinds))
        + f") on a {rows} x {columns} grid, pitch {gds.microns(width, dbu)} x "
          f"{gds.microns(height, dbu)} um")

    # Cut the reference out of the unary cell once per direction
    layers = front_end_layers(layout)
    references = {}
    for direction in DIRECTIONS:
        row_step, column_step = direction
        left, right = facing(pitch.left, pitch.right, column_step, reach)
        bottom, top_edge = facing(pitch.bottom, pitch.top, row_step, reach)
        box = db.Box(left, bottom, right, top_edge)
        references[direction] = {index: gds.clipped(reference, index, box)
                                 for index, _ in layers}
    if all(db.Region(reference.begin_shapes_rec(index)).is_empty() for index, _ in layers):
        raise gds.CheckError(f"{unary} holds no front-end shapes to compare")
    say(f"  comparing {len(layers)} front-end layers within {gds.microns(reach, dbu)} um of "
        f"each edge slot: {' '.join(name for _, name in layers)}")

    # List the bands toward every empty neighbour position
    bands = []
    for slot in placed:
        for direction in DIRECTIONS:
            row_step, column_step = direction
            row, column = slot.row + row_step, slot.column + column_step
            if (row, column) in taken:
                continue
            left, right = span(slot.box.left, slot.box.right, column_step, reach)
            bottom, top_edge = span(slot.box.bottom, slot.box.top, row_step, reach)
            # Move the reference onto the neighbour position
            shift = db.Vector(slot.box.left + column_step * width - pitch.left,
                              slot.box.bottom + row_step * height - pitch.bottom)
            bands.append(Band(slot.row, slot.column, direction,
                              side_of(row, column, rows, columns),
                              db.Box(left, bottom, right, top_edge), shift))

    # Compare side by side
    missing = []
    for side in SIDES:
        group = [band for band in bands if band.side == side]
        if not group:
            continue
        for band in group:
            for index, name in layers:
                ours = gds.clipped(top, index, band.box)
                theirs = references[band.direction][index].moved(band.shift)
                difference = ours ^ theirs
                if not difference.is_empty():
                    band.layers.append(name)
                    band.area += difference.area()
        failed = [band for band in group if not band.matches]
        count = len({(band.row, band.column) for band in group})
        state = "all match" if not failed else f"{len(failed)} differ"
        say(f"  {side}: {plural(count, 'slot')}, {plural(len(group), 'band')}, {state}")
        for band in failed:
            say(f"    row {band.row} column {band.column} {DIRECTIONS[band.direction]}: "
                f"{' '.join(band.layers)} differ, XOR {gds.microns(band.area, dbu, 2)} um2")
        if side in STRAIGHT:
            direction, kind = STRAIGHT[side]
            straight = [band for band in group if band.direction == direction]
            if straight and all(not band.matches for band in straight):
                missing.append(side)
                say(f"    the whole dummy {kind} {side} the grid is missing")

    return Result(top.name, dbu, placed, bands, missing)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m rumgrid.checks.{PROGRAM}",
        description="Check that every edge slot sees the front-end layers an inner slot sees")
    parser.add_argument("gds", help="GDS file of the array")
    parser.add_argument("--cell", help="top cell; the file's only top cell when left out")
    parser.add_argument("--unary", default=UNARY, help=f"reference cell (default {UNARY})")
    parser.add_argument("--active", default=",".join(ACTIVE),
                        help=f"comma-separated cells that fill slots (default {','.join(ACTIVE)})")
    parser.add_argument("--distance", type=float, default=DISTANCE,
                        help=f"neighbourhood beside each edge slot in um (default {DISTANCE:g})")
    options = parser.parse_args(argv)

    active = [name.strip() for name in options.active.split(",") if name.strip()]
    try:
        result = check(options.gds, options.cell, options.unary, active, options.distance)
    except gds.CheckError as error:
        print(f"{PROGRAM}: FAIL, cannot check: {error}")
        return 2
    print(result.verdict())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
