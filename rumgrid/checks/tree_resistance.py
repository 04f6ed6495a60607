"""Output tree resistance against the router's report"""

import argparse
import csv
import math
import os
import sys
import time
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db
import klayout.pex as pex
import numpy as np

from rumgrid.checks import gds

PROGRAM = "tree_resistance"
MAX_DIFFERENCE = 0.10
TREES = ("IOUTP", "IOUTN")
PIN_TEXT = (134, 25)
BANK = "bank"
SEQUENCES = range(1, 64)
COLUMNS = ("tree", "row", "column", "sequence", "leaf_x_um", "leaf_y_um", "leaf_layer",
           "resistance_ohm")
PICKS = ("picked", "all")

# Typical values of the kit's Magic extraction table, bottom to top
CONDUCTORS = (
    ("Metal1", (8, 0), 0.110),
    ("Metal2", (10, 0), 0.088),
    ("Metal3", (30, 0), 0.088),
    ("Metal4", (50, 0), 0.088),
    ("Metal5", (67, 0), 0.088),
    ("TopMetal1", (126, 0), 0.018),
    ("TopMetal2", (134, 0), 0.011),
)
# Ohm per cut, each via joining the conductor below it to the one above
VIAS = (
    ("Via1", (19, 0), 9.0),
    ("Via2", (29, 0), 9.0),
    ("Via3", (49, 0), 9.0),
    ("Via4", (66, 0), 9.0),
    ("TopVia1", (125, 0), 2.2),
    ("TopVia2", (133, 0), 1.1),
)
METAL1 = CONDUCTORS[0][0]
TOP_METAL2 = CONDUCTORS[-1][0]
LINKS = tuple((via[0], CONDUCTORS[index][0], CONDUCTORS[index + 1][0])
              for index, via in enumerate(VIAS))
LAYERS = {name: layer for name, layer, _ in CONDUCTORS + VIAS}

# Layer IDs for the extractor, with vias numbered from VIA_ID by cut size
CONDUCTOR_ID = {name: index for index, (name, _, _) in enumerate(CONDUCTORS)}
VIA_ID = 100


@dataclass
class Leaf:
    tree: str
    row: int
    column: int
    sequence: object
    x: float
    y: float
    report: float
    line: int
    layer: str = METAL1
    picks: list = field(default_factory=list)
    extracted: float = math.nan

    @property
    def unary(self):
        return self.sequence != BANK

    @property
    def slot(self):
        return f"({self.row}, {self.column})"

    @property
    def name(self):
        return f"{self.tree} {self.sequence}"

    @property
    def ratio(self):
        return self.report / self.extracted

    @property
    def difference(self):
        return (self.report - self.extracted) / self.extracted

    @property
    def within(self):
        return abs(self.difference) <= MAX_DIFFERENCE


@dataclass
class Pin:
    tree: str
    point: db.Point
    shape: db.Region


@dataclass
class Result:
    top: str
    leaves: list

    @property
    def failed(self):
        return [leaf for leaf in self.leaves if not leaf.within]

    @property
    def passed(self):
        return bool(self.leaves) and not self.failed

    @property
    def worst(self):
        return max(self.leaves, key=lambda leaf: abs(leaf.difference))

    def verdict(self):
        limit = f"{MAX_DIFFERENCE * 100:g} %"
        if self.passed:
            return f"{PROGRAM}: PASS, {plural(len(self.leaves), 'leaf', 'leaves')} within {limit}"
        worst = self.worst
        return (f"{PROGRAM}: FAIL, {len(self.failed)} of {len(self.leaves)} leaves differ by more "
                f"than {limit}, worst {worst.name} at slot {worst.slot} reports "
                f"{worst.report:.3f} ohm against {worst.extracted:.3f} ohm extracted "
                f"({worst.difference * 100:+.1f} %)")


def plural(count, word, words):
    return f"{count} {word if count == 1 else words}"


def microns(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def number(text, kind, line, column):
    try:
        value = kind(text)
    except (TypeError, ValueError):
        raise gds.CheckError(f"report line {line}: {column} {text!r} is not a number") from None
    if kind is float and not math.isfinite(value):
        raise gds.CheckError(f"report line {line}: {column} {text!r} is not a finite number")
    return value


def read_report(path, trees=TREES):
    """Leaves of the named trees in the router's report, in the report's order."""
    if not os.path.isfile(path):
        raise gds.CheckError(f"no report at {path}")
    with open(path, newline="") as handle:
        numbered = [(index, text) for index, text in enumerate(handle.read().splitlines(), 1)
                    if text.strip() and not text.lstrip().startswith("#")]
    if not numbered:
        raise gds.CheckError(f"{path} holds no header and no leaves")

    # Check the header
    reader = csv.DictReader([text for _, text in numbered])
    header = [name.strip() for name in reader.fieldnames or []]
    reader.fieldnames = header
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise gds.CheckError(f"{path} lacks the column{'s' if len(missing) > 1 else ''} "
                             f"{', '.join(missing)}")

    # Read the leaves
    leaves = []
    seen = {}
    for (line, _), row in zip(numbered[1:], reader):
        values = {name: (row.get(name) or "").strip() for name in COLUMNS}
        tree = values["tree"]
        if tree not in trees:
            raise gds.CheckError(f"report line {line}: tree {tree!r} is none of "
                                 f"{', '.join(trees)}")
        sequence = values["sequence"]
        if sequence != BANK:
            sequence = number(sequence, int, line, "sequence")
            if sequence not in SEQUENCES:
                raise gds.CheckError(f"report line {line}: sequence {sequence} is outside "
                                     f"{SEQUENCES.start} to {SEQUENCES.stop - 1}")
        if (tree, sequence) in seen:
            raise gds.CheckError(f"report line {line}: {tree} {sequence} is also on line "
                                 f"{seen[tree, sequence]}")
        seen[tree, sequence] = line
        leaves.append(Leaf(tree, number(values["row"], int, line, "row"),
                           number(values["column"], int, line, "column"), sequence,
                           number(values["leaf_x_um"], float, line, "leaf_x_um"),
                           number(values["leaf_y_um"], float, line, "leaf_y_um"),
                           number(values["resistance_ohm"], float, line, "resistance_ohm"),
                           line, conductor(values["leaf_layer"], line)))

    for tree in trees:
        if not any(leaf.tree == tree for leaf in leaves):
            raise gds.CheckError(f"{path} lists no leaf of {tree}")
    return leaves


def conductor(name, line):
    """A conductor layer named in the report."""
    if name not in CONDUCTOR_ID:
        raise gds.CheckError(f"report line {line}: leaf_layer {name!r} is none of "
                             f"{', '.join(CONDUCTOR_ID)}")
    return name


def pick(leaves, pin, dbu):
    """Mark the unary leaf nearest the array centre, the one farthest from the pin and the bank."""
    unary = [leaf for leaf in leaves if leaf.unary]
    banks = [leaf for leaf in leaves if not leaf.unary]
    tree = leaves[0].tree
    if not unary:
        raise gds.CheckError(f"the report lists no unary leaf of {tree}")
    if not banks:
        raise gds.CheckError(f"the report lists no bank leaf of {tree}")

    # Round distances to a database unit so that ties go to the lower sequence
    centre_x = sum(leaf.x for leaf in unary) / len(unary)
    centre_y = sum(leaf.y for leaf in unary) / len(unary)
    pin_x, pin_y = pin.x * dbu, pin.y * dbu

    def distance(leaf, x, y):
        return round(math.hypot(leaf.x - x, leaf.y - y) / dbu)

    nearest = min(unary, key=lambda leaf: (distance(leaf, centre_x, centre_y), leaf.sequence))
    farthest = min(unary, key=lambda leaf: (-distance(leaf, pin_x, pin_y), leaf.sequence))
    nearest.picks.append("nearest the centre")
    farthest.picks.append("farthest from the pin")
    banks[0].picks.append("bank")
    chosen = []
    for leaf in (nearest, farthest, banks[0]):
        if leaf not in chosen:
            chosen.append(leaf)
    return chosen


def find_pin(layout, top, tree, metal):
    """The tree's label on TopMetal2 text and the merged TopMetal2 under it."""
    dbu = layout.dbu
    index = layout.find_layer(*PIN_TEXT)
    points = []
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == tree:
                points.append(db.Point(shape.text.x, shape.text.y))
    where = f"{PIN_TEXT[0]}/{PIN_TEXT[1]} in {top.name}"
    if not points:
        raise gds.CheckError(f"no {tree} label on {where}")
    if len(points) > 1:
        raise gds.CheckError(f"{len(points)} {tree} labels on {where}, at "
                             + ", ".join(microns(point, dbu) for point in points))
    point = points[0]

    spot = db.Region(db.Box(point, point).enlarged(1, 1))
    shape = metal.interacting(spot)
    if shape.is_empty():
        raise gds.CheckError(f"the {tree} label at {microns(point, dbu)} um lies on no "
                             f"{TOP_METAL2} {LAYERS[TOP_METAL2][0]}/{LAYERS[TOP_METAL2][1]}")
    return Pin(tree, point, shape)


def trace(layers, seed):
    """Conductor polygons and cuts joined to the seed, layer by layer."""
    net = {name: db.Region() for name, _, _ in CONDUCTORS}
    net[TOP_METAL2] = seed.dup()
    grown = True
    while grown:
        grown = False
        for via, below, above in LINKS:
            for source, target in ((below, above), (above, below)):
                if net[source].is_empty():
                    continue
                cuts = layers[via].overlapping(net[source])
                reached = layers[target].overlapping(cuts)
                if reached.is_empty():
                    continue
                joined = (net[target] + reached).merged()
                if joined.count() != net[target].count():
                    net[target] = joined
                    grown = True
    for via, below, above in LINKS:
        net[via] = layers[via].overlapping(net[below]).overlapping(net[above])
    return net


def stack(net, dbu):
    """Extractor tech and geometry for one net, with one via entry per cut size."""
    tech = pex.RExtractorTech()
    geometry = {}
    for name, _, sheet in CONDUCTORS:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = CONDUCTOR_ID[name]
        conductor.resistance = sheet
        conductor.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(conductor)
        geometry[CONDUCTOR_ID[name]] = net[name]

    # Give each cut area its own via entry, because the extractor divides an area resistance
    # by the cut's area and the kit's value is per cut.
    identifier = VIA_ID
    for (via, below, above), (_, _, per_cut) in zip(LINKS, VIAS):
        sizes = {}
        for polygon in net[via].each():
            sizes.setdefault(polygon.area(), db.Region()).insert(polygon)
        for area, cuts in sorted(sizes.items()):
            entry = pex.RExtractorTechVia()
            entry.cut_layer = identifier
            entry.bottom_conductor = CONDUCTOR_ID[below]
            entry.top_conductor = CONDUCTOR_ID[above]
            entry.resistance = per_cut * area * dbu * dbu
            entry.merge_distance = 0.0
            tech.add_via(entry)
            geometry[identifier] = cuts
            identifier += 1
    return tech, geometry


def resistances(network, pin_key, leaf_keys):
    """Two-terminal resistance from the pin node to each leaf node of an extracted network."""
    nodes = {}
    keys = {}
    for node in network.each_node():
        identity = node.object_id()
        nodes[identity] = len(nodes)
        if node.type().to_s() != "Internal":
            keys[(node.type().to_s(), node.layer(), node.port_index())] = nodes[identity]

    # Join the ends of every short
    parent = list(range(len(nodes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    branches = []
    for element in network.each_element():
        a = nodes[element.a().object_id()]
        b = nodes[element.b().object_id()]
        value = element.resistance()
        if value > 0.0:
            branches.append((a, b, 1.0 / value))
        else:
            parent[root(a)] = root(b)
    if pin_key not in keys:
        raise gds.CheckError("the extracted network holds no pin node")
    pin = root(keys[pin_key])

    # Keep the part reached from the pin
    neighbours = {}
    for a, b, _ in branches:
        a, b = root(a), root(b)
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    reached = {pin}
    frontier = [pin]
    while frontier:
        index = frontier.pop()
        for other in neighbours.get(index, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)

    # Ground the pin and drive one ampere into each leaf in turn
    order = {index: position for position, index in enumerate(sorted(reached - {pin}))}
    matrix = np.zeros((len(order), len(order)))
    for a, b, conductance in branches:
        a, b = root(a), root(b)
        if a == b or a not in reached:
            continue
        for one, other in ((a, b), (b, a)):
            if one in order:
                matrix[order[one], order[one]] += conductance
                if other in order:
                    matrix[order[one], order[other]] -= conductance
    columns = []
    values = {}
    for key in leaf_keys:
        if key not in keys:
            values[key] = None
            continue
        leaf = root(keys[key])
        if leaf == pin:
            values[key] = 0.0
        elif leaf not in order:
            values[key] = None
        else:
            columns.append((key, order[leaf]))
    if columns:
        drive = np.zeros((len(order), len(columns)))
        for position, (_, row) in enumerate(columns):
            drive[row, position] = 1.0
        try:
            voltage = np.linalg.solve(matrix, drive)
        except np.linalg.LinAlgError as error:
            raise gds.CheckError(f"cannot solve the extracted network: {error}") from None
        for position, (key, row) in enumerate(columns):
            values[key] = float(voltage[row, position])
    return values


def extract(tree, pin, net, leaves, dbu):
    """Extract one net and set the resistance of each of its leaves."""
    tech, geometry = stack(net, dbu)

    # Put the pin port on the label rather than on the drawn pin shape, because the
    # extractor reduces a polygon port to the centre of its box, which is mid-trunk
    # when the label sits straight on the trunk.
    vertex_ports = {CONDUCTOR_ID[TOP_METAL2]: [pin.point]}
    leaf_keys = []
    for leaf in leaves:
        points = vertex_ports.setdefault(CONDUCTOR_ID[leaf.layer], [])
        points.append(db.Point(round(leaf.x / dbu), round(leaf.y / dbu)))
        leaf_keys.append(("VertexPort", CONDUCTOR_ID[leaf.layer], len(points) - 1))
    pin_key = ("VertexPort", CONDUCTOR_ID[TOP_METAL2], 0)
    try:
        network = pex.RNetExtractor(dbu).extract(tech, geometry, vertex_ports, {})
    except RuntimeError as error:
        raise gds.CheckError(f"the extractor failed on {tree}: {error}") from None

    values = resistances(network, pin_key, leaf_keys)
    for leaf, key in zip(leaves, leaf_keys):
        if values[key] is None:
            raise gds.CheckError(f"the extracted {tree} network has no path from the pin to "
                                 f"leaf {leaf.name} at ({leaf.x:g}, {leaf.y:g}) um")
        if values[key] <= 0.0:
            raise gds.CheckError(f"the extracted {tree} network shorts the pin to leaf "
                                 f"{leaf.name} at ({leaf.x:g}, {leaf.y:g}) um")
        leaf.extracted = values[key]
    return network


def check(path, report, cell=None, leaves=PICKS[0], trees=TREES, say=print):
    """Extract the pin-to-leaf resistance of chosen leaves and compare it with the report."""
    if leaves not in PICKS:
        raise gds.CheckError(f"leaves must be one of {', '.join(PICKS)}, not {leaves!r}")
    listed = read_report(report, trees)
    layout, top = gds.load(path, cell)
    dbu = layout.dbu
    counts = Counter(leaf.tree for leaf in listed)
    say(f"{PROGRAM}: {path}, top {top.name}, report {report}")
    say(f"  report: {plural(len(listed), 'leaf', 'leaves')} ("
        + ", ".join(f"{tree} {counts[tree]}" for tree in trees) + f"), checking {leaves}")

    # Read every layer of the stack, as each tree runs from TopMetal2 down to Metal1
    layers = {}
    for name, layer in LAYERS.items():
        layers[name] = gds.region(top, layer)
        if layers[name].is_empty():
            raise gds.CheckError(f"{path} has no {name} {layer[0]}/{layer[1]} under {top.name}, "
                                 f"and every tree needs it between {TOP_METAL2} and {METAL1}")
    say("  layers: " + " ".join(f"{name} {layers[name].count()}" for name in LAYERS))

    checked = []
    for tree in trees:
        started = time.perf_counter()
        own = [leaf for leaf in listed if leaf.tree == tree]
        pin = find_pin(layout, top, tree, layers[TOP_METAL2])
        chosen = own if leaves == "all" else pick(own, pin.point, dbu)
        say(f"  {tree}: pin label at {microns(pin.point, dbu)} um")

        # Trace the net and check that each leaf sits on its layer
        net = trace(layers, pin.shape)
        for leaf in own:
            point = db.Point(round(leaf.x / dbu), round(leaf.y / dbu))
            spot = db.Region(db.Box(point, point).enlarged(1, 1))
            if net[leaf.layer].interacting(spot).is_empty():
                elsewhere = not layers[leaf.layer].interacting(spot).is_empty()
                raise gds.CheckError(
                    f"leaf {leaf.name} at ({leaf.x:g}, {leaf.y:g}) um (report line {leaf.line}) "
                    f"touches no {leaf.layer} of {tree}"
                    + (f", only {leaf.layer} of another net" if elsewhere else ""))
        shapes = sum(net[name].count() for name, _, _ in CONDUCTORS)
        cuts = sum(net[via].count() for via, _, _ in LINKS)
        say(f"  {tree}: net of {shapes} conductor polygons and {cuts} cuts")

        network = extract(tree, pin, net, chosen, dbu)
        say(f"  {tree}: {plural(len(chosen), 'leaf', 'leaves')} extracted in "
            f"{time.perf_counter() - started:.1f} s, network of {network.num_nodes()} nodes and "
            f"{network.num_elements()} resistors")
        checked += chosen

    # Tabulate
    say(f"  {'tree':<6} {'sequence':>8}  {'slot':<9} {'report ohm':>11} {'extracted ohm':>14} "
        f"{'ratio':>6} {'difference':>11}  note")
    for leaf in checked:
        notes = list(leaf.picks)
        if not leaf.within:
            notes.append(f"over {MAX_DIFFERENCE * 100:g} %")
        line = (f"  {leaf.tree:<6} {leaf.sequence!s:>8}  {leaf.slot:<9} {leaf.report:>11.3f} "
                f"{leaf.extracted:>14.3f} {leaf.ratio:>6.3f} {leaf.difference * 100:>+9.1f} %  "
                + ", ".join(notes))
        say(line.rstrip())
    return Result(top.name, checked)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m rumgrid.checks.{PROGRAM}",
        description="Compare the router's pin-to-leaf resistances with KLayout's extraction")
    parser.add_argument("gds", help="GDS file of the routed array")
    parser.add_argument("--report", required=True, help="trunks.csv written by the router")
    parser.add_argument("--cell", help="top cell; the file's only top cell when left out")
    parser.add_argument("--leaves", choices=PICKS, default=PICKS[0],
                        help="the leaf nearest the centre, the one farthest from the pin and the "
                             "bank per tree (picked, the default), or every leaf (all)")
    options = parser.parse_args(argv)

    try:
        result = check(options.gds, options.report, options.cell, options.leaves,
                       say=lambda text: print(text, flush=True))
    except gds.CheckError as error:
        print(f"{PROGRAM}: FAIL, cannot check: {error}", flush=True)
        return 2
    print(result.verdict(), flush=True)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
