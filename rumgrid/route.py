"""Output trees, AVSS bands and the trunk report"""

import csv
import io
from dataclasses import dataclass, field

from rumgrid.cells import draw, npn
from rumgrid.cells.binary_bank import OUTPUT_STRAP_X, OUTPUT_TRACKS, PAIR_X, PAIRS
from rumgrid.cells.switch_pair import HALF_WIDTH, label_switches
from rumgrid.cells.unary_cell import AVSS_X, SWITCH_X, UPPER, outline, unary_cell
from rumgrid.cells.unary_tile import label_shared_nets
from rumgrid.place import PLACEMENT, box_corners, draw_array

GENERATOR = "rumgrid.route"

# via arrays from the kit's rules: Via1 to Via4 (V1.a, V1.b, V1.c1), TopVia1
# (TV1.a, TV1.b, TV1.c, TV1.d), TopVia2 (TV2.a, TV2.c, TV2.d)
VIA_A = 0.19
VIA_B = 0.22
VIA_ENCLOSURE = 0.05
VIA_ARRAY = 2
TOPVIA1_A = 0.42
TOPVIA1_B = 0.42
TOPVIA1_METAL5 = 0.1
TOPVIA1_TOPMETAL1 = 0.42
TOPVIA1_ARRAY = 2
TOPVIA2_A = 0.9
TOPVIA2_ENCLOSURE = 0.5
# wires: TopMetal1 in x and TopMetal2 in y at their kit minimums or above
# (TM1.a 1.64, TM2.a 2.0), TopMetal1 apart by TM1.b
TOPMETAL1_WIDTH = 2.0
TOPMETAL2_WIDTH = 2.0
TOPMETAL1_SPACE = 1.64
# The IOUTN tree is the IOUTP tree moved by the pins' distance in x and by
# one TopMetal1 pitch and some in y, so its x segments clear the IOUTP ones.
NEGATIVE_SHIFT_Y = 4.0
# bank leaf stubs in Metal5
STUB_WIDTH = 1.0
# AVSS: a TopMetal1 band over each row of slots, out to both side edges, tied
# to every slot's Metal4 AVSS strap by TopVia1 and Via4 stacks
BAND = (34.0, 54.0)
BAND_TIES = (38.0, 44.0, 50.0)
# Metal5 tracks left free for the switch lines, in each slot's frame
SWITCH_TRACKS = (18.6, 32.4)
# switch lines: Metal5 down the column at Mn.a width, a pitch that clears a
# neighbour's Via4 landing by Mn.b, single cuts down to the base bar with
# Metal2 and Metal3 landings of the minimum area (Mn.d); lines run beside the
# stacks by Mn.e, as both are wider than 0.195 um
LINE_WIDTH = 0.2
LINE_PITCH = 0.46
LINE_LANDING = VIA_A + 2 * VIA_ENCLOSURE
AREA_LANDING = 0.4
WIDE_SPACE = 0.25

# the kit's typical extraction table (Magic tech file): ohm per square and per
# cut, and aF/um2 and aF/um to the substrate
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
AREA_CAP = {"Metal1": 35.015, "Metal2": 18.180, "Metal3": 11.994, "Metal4": 8.948,
            "Metal5": 7.136, "TopMetal1": 5.649, "TopMetal2": 3.233}
PERIMETER_CAP = {"Metal1": 39.585, "Metal2": 34.798, "Metal3": 31.352, "Metal4": 29.083,
                 "Metal5": 27.527, "TopMetal1": 37.383, "TopMetal2": 31.175}
WIRES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


@dataclass
class Path:
    """What one leaf's path to its tree's pin is made of."""
    tree: str
    row: int
    column: int
    sequence: str
    leaf: tuple
    layer: str = "Metal1"
    lengths: dict = field(default_factory=lambda: dict.fromkeys(WIRES, 0.0))
    squares: dict = field(default_factory=lambda: dict.fromkeys(WIRES, 0.0))
    cuts: dict = field(default_factory=lambda: dict.fromkeys(CUTS, 0))
    vias: dict = field(default_factory=lambda: dict.fromkeys(CUTS, 0.0))
    capacitance: float = 0.0

    def wire(self, layer, length, width):
        self.lengths[layer] += length
        self.squares[layer] += length / width
        self.capacitance += wire_capacitance(layer, length, width)

    def via(self, layer, cuts):
        self.cuts[layer] += cuts
        self.vias[layer] += CUT[layer] / cuts

    @property
    def resistance(self):
        return (sum(SHEET[layer] * squares for layer, squares in self.squares.items())
                + sum(self.vias.values()))


# Drawing helpers

def square(cell, layer, x, y, side):
    draw.box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def cut_array(cell, layer, x, y, size, space, count):
    pitch = size + space
    first = -(count - 1) * pitch / 2
    for row in range(count):
        for column in range(count):
            cx, cy = x + first + column * pitch, y + first + row * pitch
            square(cell, layer, cx, cy, size)


def array_side(size, space, count):
    return count * size + (count - 1) * space


def stack(cell, x, y, bottom, top, path=None):
    """Via stack at (x, y) from metal `bottom` to `top`, with its landings."""
    first, last = WIRES.index(bottom), WIRES.index(top)
    lower_via = array_side(VIA_A, VIA_B, VIA_ARRAY) + 2 * VIA_ENCLOSURE
    top1 = array_side(TOPVIA1_A, TOPVIA1_B, TOPVIA1_ARRAY)
    landing = {
        "Metal1": lower_via, "Metal2": lower_via, "Metal3": lower_via, "Metal4": lower_via,
        "Metal5": max(lower_via, top1 + 2 * TOPVIA1_METAL5),
        "TopMetal1": max(top1 + 2 * TOPVIA1_TOPMETAL1, TOPVIA2_A + 2 * TOPVIA2_ENCLOSURE),
        "TopMetal2": max(TOPVIA2_A + 2 * TOPVIA2_ENCLOSURE, TOPMETAL2_WIDTH),
    }
    for level in range(first, last + 1):
        square(cell, WIRES[level], x, y, landing[WIRES[level]])
    for level in range(first, last):
        layer = CUTS[level]
        if level < 4:
            cut_array(cell, layer, x, y, VIA_A, VIA_B, VIA_ARRAY)
            cuts = VIA_ARRAY ** 2
        elif layer == "TopVia1":
            cut_array(cell, layer, x, y, TOPVIA1_A, TOPVIA1_B, TOPVIA1_ARRAY)
            cuts = TOPVIA1_ARRAY ** 2
        else:
            square(cell, layer, x, y, TOPVIA2_A)
            cuts = 1
        if path is not None:
            path.via(layer, cuts)


def wire(cell, layer, x1, y1, x2, y2, width):
    """A straight wire of `width` between two points on one axis."""
    half = width / 2
    if y1 == y2:
        draw.box(cell, layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    elif x1 == x2:
        draw.box(cell, layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        raise ValueError(f"wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")


# H-tree

def h_tree(columns, rows, pitch_x, pitch_y):
    """Segments of an H-tree over a grid of leaves at (column x pitch, row x pitch).

    Returns the root point and a dict from each leaf (column, row) to the list
    of (layer, from, to) steps from the leaf up to the root. The larger side
    of a block is split first, x when equal, so x splits run in TopMetal1 and
    y splits in TopMetal2, alternating.
    """
    for count in (columns, rows):
        if count < 1 or count & (count - 1):
            raise ValueError(f"an H-tree needs a power of two of columns and rows, not {count}")
    steps = {}

    def build(column, row, width, height):
        if width == 1 and height == 1:
            steps[column, row] = []
            return (column * pitch_x, row * pitch_y), [(column, row)]
        if width >= height:
            halves = [(column, row, width // 2, height), (column + width // 2, row, width // 2, height)]
            layer = "TopMetal1"
        else:
            halves = [(column, row, width, height // 2), (column, row + height // 2, width, height // 2)]
            layer = "TopMetal2"
        roots, leaves = [], []
        for half in halves:
            point, below = build(*half)
            roots.append(point)
            leaves.append(below)
        middle = ((roots[0][0] + roots[1][0]) / 2, (roots[0][1] + roots[1][1]) / 2)
        for point, below in zip(roots, leaves):
            for leaf in below:
                steps[leaf].append((layer, point, middle))
        return middle, leaves[0] + leaves[1]

    root, _ = build(0, 0, columns, rows)
    return root, steps


def wire_capacitance(layer, length, width):
    """Capacitance of a wire to the substrate in aF, by the kit's typical table."""
    return length * width * AREA_CAP[layer] + 2 * length * PERIMETER_CAP[layer]


def draw_tree(cell, name, columns, rows, origin, pitch, shift, pin_y, leaves, paths):
    """Draw one tree with its root run down to a pin at `pin_y`; return its wire capacitance in aF.

    `origin` is the first leaf's point, `shift` moves the whole tree, and
    `leaves` maps (column, row) to its (sequence, pin point, how it reaches the leaf).
    """
    root, steps = h_tree(columns, rows, *pitch)
    ox, oy = origin[0] + shift[0], origin[1] + shift[1]
    widths = {"TopMetal1": TOPMETAL1_WIDTH, "TopMetal2": TOPMETAL2_WIDTH}

    # each segment once; a TopVia2 where a level meets the next one
    segments = {}
    junctions = set()
    for leaf_steps in steps.values():
        for layer, start, end in leaf_steps:
            segments[layer, end] = (start, end)
        for (layer, _, end), (next_layer, _, _) in zip(leaf_steps, leaf_steps[1:]):
            if layer != next_layer:
                junctions.add(end)
    total = 0.0
    for (layer, _), (start, end) in segments.items():
        far = (2 * end[0] - start[0], 2 * end[1] - start[1])
        wire(cell, layer, ox + start[0], oy + start[1], ox + far[0], oy + far[1], widths[layer])
        total += wire_capacitance(layer, 2 * (abs(end[0] - start[0]) + abs(end[1] - start[1])),
                                  widths[layer])
    top_layer = next(iter(steps.values()))[-1][0]
    if top_layer != "TopMetal2":
        junctions.add(root)
    for point in junctions:
        stack(cell, ox + point[0], oy + point[1], "TopMetal1", "TopMetal2")

    # root run down to the pin
    rx, ry = ox + root[0], oy + root[1]
    run = ry - (pin_y + TOPMETAL2_WIDTH / 2)
    wire(cell, "TopMetal2", rx, ry, rx, pin_y + TOPMETAL2_WIDTH / 2, TOPMETAL2_WIDTH)
    draw.pin(cell, "TopMetal2", rx - TOPMETAL2_WIDTH / 2, pin_y, rx + TOPMETAL2_WIDTH / 2,
             pin_y + TOPMETAL2_WIDTH, name)
    total += wire_capacitance("TopMetal2", run, TOPMETAL2_WIDTH)

    # each leaf's path: its reach to the leaf, the tree's steps and the root run
    for (column, row), (sequence, pin, reach) in leaves.items():
        path = Path(name, row, column, sequence, pin)
        reach(cell, path, (ox + column * pitch[0], oy + row * pitch[1]))
        total += path.capacitance
        leaf_steps = steps[column, row]
        for layer, start, end in leaf_steps:
            path.wire(layer, abs(end[0] - start[0]) + abs(end[1] - start[1]), widths[layer])
        for (layer, _, _), (next_layer, _, _) in zip(leaf_steps, leaf_steps[1:]):
            if layer != next_layer:
                path.via("TopVia2", 1)
        if top_layer != "TopMetal2":
            path.via("TopVia2", 1)
        path.wire("TopMetal2", run, TOPMETAL2_WIDTH)
        paths.append(path)
    return total


# Reaches from a pin to its tree's leaf point

def straight_up(cell, path, leaf):
    """A unary IOUTP pin under its leaf: one stack from Metal1 to TopMetal2."""
    stack(cell, leaf[0], leaf[1], "Metal1", "TopMetal2", path)


def jog_up(shift):
    """A unary IOUTN pin `shift` below its leaf: a stack to TopMetal1, a jog, a TopVia2."""
    def reach(cell, path, leaf):
        x, y = leaf[0], leaf[1] - shift
        stack(cell, x, y, "Metal1", "TopMetal1", path)
        wire(cell, "TopMetal1", x, y, x, leaf[1], TOPMETAL1_WIDTH)
        path.wire("TopMetal1", shift, TOPMETAL1_WIDTH)
        stack(cell, x, leaf[1], "TopMetal1", "TopMetal2", path)
    return reach


def bank_stub(pin, jog):
    """The bank's output at `pin`: a stack from Metal3 to Metal5, an L in Metal5 to under the leaf, up from there."""
    def reach(cell, path, leaf):
        px, py = pin
        lx, ly = leaf[0], leaf[1] - jog
        path.layer = "Metal3"
        stack(cell, px, py, "Metal3", "Metal5", path)
        wire(cell, "Metal5", px, py, lx, py, STUB_WIDTH)
        wire(cell, "Metal5", lx, py, lx, ly, STUB_WIDTH)
        path.wire("Metal5", abs(lx - px) + abs(ly - py), STUB_WIDTH)
        if jog:
            stack(cell, lx, ly, "Metal5", "TopMetal1", path)
            wire(cell, "TopMetal1", lx, ly, lx, leaf[1], TOPMETAL1_WIDTH)
            path.wire("TopMetal1", jog, TOPMETAL1_WIDTH)
            stack(cell, lx, leaf[1], "TopMetal1", "TopMetal2", path)
        else:
            stack(cell, lx, ly, "Metal5", "TopMetal2", path)
    return reach


# Cells

def route(cell, rows, columns, order, holes, bank_pins):
    """Draw both trees and the AVSS bands over placed slots; return the leaves' paths."""
    layout = cell.layout()
    slot = outline(unary_cell(layout))
    pitch = (slot.width(), slot.height())
    pin_x = {"IOUTP": SWITCH_X - HALF_WIDTH + 0.25, "IOUTN": SWITCH_X + HALF_WIDTH - 0.25}
    pin_y = UPPER + (npn.COLLECTOR_BAR[1] + npn.COLLECTOR_BAR[3]) / 2
    check_clearances(pin_x.values())
    first = (pin_x["IOUTP"] - slot.left, pin_y - slot.bottom)
    shifts = {"IOUTP": (0.0, 0.0), "IOUTN": (pin_x["IOUTN"] - pin_x["IOUTP"], NEGATIVE_SHIFT_Y)}
    edge = cell.dbbox().bottom

    paths = []
    totals = {}
    for name, shift in shifts.items():
        leaves = {}
        for sequence, (row, column) in order.items():
            reach = straight_up if name == "IOUTP" else jog_up(NEGATIVE_SHIFT_Y)
            leaves[column, row] = (str(sequence), None, reach)
        for row, column in holes:
            bank_x = column * pitch[0] + bank_pins[name][0] - slot.left
            bank_y = row * pitch[1] + bank_pins[name][1] - slot.bottom
            leaves[column, row] = ("bank", (bank_x, bank_y), bank_stub((bank_x, bank_y), shift[1]))
        totals[name] = draw_tree(cell, name, columns, rows, first, pitch, shift, edge, leaves,
                                 paths)

    # pin points for the report: the Metal1 pin under each leaf
    for path in paths:
        if path.leaf is None:
            path.leaf = (path.column * pitch[0] + pin_x[path.tree] - slot.left,
                         path.row * pitch[1] + pin_y - slot.bottom)

    draw_avss(cell, rows, columns, slot)
    return paths, totals


def check_clearances(stack_x):
    """Refuse a layout whose stacks would block the switch lines or whose trees would touch."""
    landing = array_side(TOPVIA1_A, TOPVIA1_B, TOPVIA1_ARRAY) / 2 + TOPVIA1_METAL5
    for x in stack_x:
        if SWITCH_TRACKS[0] - landing < x < SWITCH_TRACKS[1] + landing:
            raise ValueError(f"a leaf stack at x = {x} um lands in the switch-line tracks "
                             f"{SWITCH_TRACKS}")
    if NEGATIVE_SHIFT_Y < TOPMETAL1_WIDTH + TOPMETAL1_SPACE:
        raise ValueError(f"the IOUTN tree's shift of {NEGATIVE_SHIFT_Y} um puts its TopMetal1 "
                         f"closer than {TOPMETAL1_SPACE} um to the IOUTP tree's")


def draw_avss(cell, rows, columns, slot):
    """TopMetal1 bands over each row, tied down to every slot's AVSS strap, pinned at both ends."""
    extent = cell.dbbox()
    for row in range(rows):
        bottom = row * slot.height() + BAND[0]
        top = row * slot.height() + BAND[1]
        draw.box(cell, "TopMetal1", extent.left, bottom, extent.right, top)
        draw.pin(cell, "TopMetal1", extent.left, bottom, extent.left + 1.0, top, "AVSS")
        draw.pin(cell, "TopMetal1", extent.right - 1.0, bottom, extent.right, top, "AVSS")
        for column in range(columns):
            x = column * slot.width() + AVSS_X
            for tie in BAND_TIES:
                stack(cell, x, row * slot.height() + tie, "Metal4", "TopMetal1")


def bank_pin_points():
    """Where the bank's IOUTP and IOUTN Metal3 straps meet their Metal2 tracks, in its frame.

    The bank's Metal1 pins have its own Metal2 beside them, so the stacks start
    on its output straps in Metal3.
    """
    return {"IOUTP": (PAIR_X[0] - OUTPUT_STRAP_X, OUTPUT_TRACKS["IOUTP"]),
            "IOUTN": (PAIR_X[1] + OUTPUT_STRAP_X, OUTPUT_TRACKS["IOUTN"])}


def report(paths, totals, command):
    """trunks.csv text: a row per leaf and each tree's total wire capacitance."""
    out = io.StringIO()
    out.write(f"# generated by {GENERATOR} in {command}\n")
    out.write("# lengths in um, resistance from the leaf to the tree's pin in ohm, path wire "
              "capacitance to the substrate in fF (the kit's typical table)\n")
    writer = csv.writer(out, lineterminator="\n")
    columns = (["tree", "row", "column", "sequence", "leaf_x_um", "leaf_y_um", "leaf_layer"]
               + [f"{layer.lower()}_um" for layer in WIRES]
               + [layer.lower() for layer in CUTS] + ["resistance_ohm", "capacitance_ff"])
    writer.writerow(columns)
    for path in sorted(paths, key=lambda p: (p.tree, p.row, p.column)):
        writer.writerow([path.tree, path.row, path.column, path.sequence,
                         f"{path.leaf[0]:.3f}", f"{path.leaf[1]:.3f}", path.layer]
                        + [f"{path.lengths[layer]:.3f}" for layer in WIRES]
                        + [path.cuts[layer] for layer in CUTS]
                        + [f"{path.resistance:.4f}", f"{path.capacitance / 1000:.3f}"])
    for tree, total in sorted(totals.items()):
        resistances = [path.resistance for path in paths
                       if path.tree == tree and path.sequence != "bank"]
        spread = (max(resistances) - min(resistances)) / min(resistances)
        out.write(f"# {tree}: wire capacitance {total / 1000:.3f} fF; unary leaves "
                  f"{min(resistances):.4f} to {max(resistances):.4f} ohm ({100 * spread:.3f} %)\n")
    return out.getvalue()


# Switch lines

def tracks():
    """Metal5 track centres in a slot's frame, edges clear of the tree stacks by Mn.b."""
    landing = array_side(TOPVIA1_A, TOPVIA1_B, TOPVIA1_ARRAY) / 2 + TOPVIA1_METAL5
    first = SWITCH_X - HALF_WIDTH + 0.25 + landing + WIDE_SPACE + LINE_WIDTH / 2
    last = SWITCH_X + HALF_WIDTH - 0.25 - landing - WIDE_SPACE - LINE_WIDTH / 2
    count = int((last - first) // LINE_PITCH + 1e-9) + 1
    return [round((first + index * LINE_PITCH) * 200) / 200 for index in range(count)]


def switch_targets(order, holes):
    """Every switch input as (name, row, column, x, y, side) in the slot's frame; side -1 jogs left."""
    base_y = npn.BASE_BAR[1] / 2 + npn.BASE_BAR[3] / 2
    left_x, right_x = SWITCH_X - HALF_WIDTH + 0.25, SWITCH_X + HALF_WIDTH - 0.25
    targets = []
    for sequence, (row, column) in order.items():
        targets.append((f"D{sequence}", row, column, left_x, UPPER + base_y, -1))
        targets.append((f"DB{sequence}", row, column, right_x, UPPER + base_y, 1))
    for row, column in holes:
        for bit, (row_y, place) in PAIRS.items():
            targets.append((f"B{bit}", row, column, PAIR_X[place] - HALF_WIDTH + 0.25,
                            row_y + base_y, -1 if place == 0 else 1))
            targets.append((f"BB{bit}", row, column, PAIR_X[place] + HALF_WIDTH - 0.25,
                            row_y + base_y, 1 if place == 0 else -1))
    return targets


def assign_tracks(targets):
    """A track a line in each column, so that no two jogs at one height overlap.

    A unary cell's D line jogs left to its pin and its DB line right, so the D
    lines take tracks from the left end and the DB lines from the right end.
    The bank's left pair has both pins left of the middle and takes the next
    tracks from the left, B before BB; its right pair has both right of it and
    takes the next from the right, BB before B, so that each B stays left of its BB.
    A bank pair's two lines turn at one height, so a track is left free between them.
    """
    free = tracks()
    chosen = {}
    columns = {}
    for target in targets:
        columns.setdefault(target[2], []).append(target)
    for column, lines in sorted(columns.items()):
        def named(prefix):
            found = [line for line in lines if line[0].rstrip("0123456789") == prefix]
            return sorted(found, key=lambda line: (-line[1], line[4], line[0]))
        bank_left = [line for pair in sorted(PAIRS.items()) if pair[1][1] == 0
                     for line in lines if line[0] in (f"B{pair[0]}", f"BB{pair[0]}")]
        bank_right = [line for pair in sorted(PAIRS.items()) if pair[1][1] == 1
                      for line in reversed(lines) if line[0] in (f"B{pair[0]}", f"BB{pair[0]}")]
        from_left = named("D") + sorted(bank_left, key=lambda line: (line[4], len(line[0])))
        from_right = named("DB") + sorted(bank_right, key=lambda line: (line[4], -len(line[0])))
        def spaced(ordered):
            index, previous = 0, None
            for line in ordered:
                bit = line[0].lstrip("B") if line[0].startswith("B") else None
                if bit is not None and bit == previous:
                    index += 1
                yield index, line
                previous = bit
                index += 1
        left_end = right_end = 0
        for index, line in spaced(from_left):
            chosen[line[0]] = free[index]
            left_end = index + 1
        for index, line in spaced(from_right):
            chosen[line[0]] = free[-1 - index]
            right_end = index + 1
        if left_end + right_end > len(free):
            raise ValueError(f"column {column} needs {left_end + right_end} tracks, "
                             f"the slot has {len(free)}")
    return chosen


def draw_switch_lines(cell, order, holes, slot, top):
    """Run every switch input in Metal5 from a pin on the top edge down to its base bar.

    Returns the lines as (name, length on Metal5, on Metal4, cuts) for the report.
    """
    targets = switch_targets(order, holes)
    chosen = assign_tracks(targets)
    lines = []
    for name, row, column, pin_x, pin_y, _ in targets:
        x0 = column * slot.width() - slot.left
        y0 = row * slot.height() - slot.bottom
        track = x0 + chosen[name]
        bottom = y0 + pin_y
        wire(cell, "Metal5", track, bottom, track, top - LINE_WIDTH / 2, LINE_WIDTH)
        square(cell, "Metal5", track, bottom, LINE_LANDING)
        square(cell, "Via4", track, bottom, VIA_A)
        square(cell, "Metal4", track, bottom, LINE_LANDING)
        wire(cell, "Metal4", track, bottom, x0 + pin_x, bottom, LINE_WIDTH)
        for level in range(3, 0, -1):
            side = AREA_LANDING if WIRES[level] in ("Metal2", "Metal3") else LINE_LANDING
            square(cell, WIRES[level], x0 + pin_x, bottom, side)
            square(cell, CUTS[level - 1], x0 + pin_x, bottom, VIA_A)
        square(cell, "Metal1", x0 + pin_x, bottom, LINE_LANDING)
        draw.pin(cell, "Metal5", track - LINE_WIDTH / 2, top - 1.0, track + LINE_WIDTH / 2, top,
                 name)
        lines.append((name, row, column, top - bottom, abs(track - (x0 + pin_x)), 4))
    return lines


def line_report(lines, command):
    """switch_lines.csv text: length, resistance and capacitance of every switch line."""
    out = io.StringIO()
    out.write(f"# generated by {GENERATOR} in {command}\n")
    out.write("# Metal5 down the column from the pin on the top edge and a Metal4 jog, both "
              f"{LINE_WIDTH} um wide, single cuts; resistance and wire capacitance to the "
              "substrate by the kit's typical table\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["line", "row", "column", "metal5_um", "metal4_um", "cuts",
                     "resistance_ohm", "capacitance_ff"])
    for name, row, column, metal5, metal4, cuts in sorted(lines, key=line_key):
        resistance = (SHEET["Metal5"] * metal5 + SHEET["Metal4"] * metal4) / LINE_WIDTH \
            + cuts * CUT["Via1"]
        capacitance = (wire_capacitance("Metal5", metal5, LINE_WIDTH)
                       + wire_capacitance("Metal4", metal4, LINE_WIDTH)) / 1000
        writer.writerow([name, row, column, f"{metal5:.3f}", f"{metal4:.3f}", cuts,
                         f"{resistance:.2f}", f"{capacitance:.3f}"])
    return out.getvalue()


def line_key(line):
    name = line[0]
    prefix = name.rstrip("0123456789")
    return (prefix.startswith("B"), int(name[len(prefix):]), prefix)


# Routed cells

REPORTS = {}


@draw.once
def routed_array(cell, placement=PLACEMENT):
    rows, columns, holes, order = draw_array(cell, placement, outputs=False, switches=False)
    top = cell.dbbox().top
    paths, totals = route(cell, rows, columns, order, holes, bank_pin_points())
    lines = draw_switch_lines(cell, order, holes, outline(unary_cell(cell.layout())), top)
    REPORTS[cell.name] = report(paths, totals, "make layout")
    REPORTS["switch_lines"] = line_report(lines, "make layout")
    draw.box(cell, "prBoundary", *box_corners(cell.dbbox()))


@draw.once
def routed_tile(cell):
    """2 x 2 unary cells, as in unary_tile, with both trees and the AVSS bands."""
    layout = cell.layout()
    child = unary_cell(layout)
    box = outline(child)
    order = {}
    for row in range(2):
        for column in range(2):
            number = row * 2 + column
            x, y = column * box.width() - box.left, row * box.height() - box.bottom
            draw.place(cell, child, x, y)
            label_switches(cell, x + SWITCH_X, y + UPPER, str(number), label_outputs=False)
            order[str(number)] = (row, column)
    label_shared_nets(cell, box)
    paths, totals = route(cell, 2, 2, order, set(), bank_pin_points())
    REPORTS[cell.name] = report(paths, totals, "make layout")
    draw.box(cell, "prBoundary", *box_corners(cell.dbbox()))
