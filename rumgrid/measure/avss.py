"""AVSS spread of an extracted array"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rumgrid.measure import ArgumentParser, MeasureError
from rumgrid.measure.netlist import join_assignments, split_parameters

CELL_CURRENT = 31.28e-6
GROUND_NAMES = ("0", "gnd")
RESISTOR_MODELS = ("rppd",)

# Collector and emitter positions among a transistor's nodes
TRANSISTORS = {"npn13g2": (0, 2)}

SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
          ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)")

# Solutions whose residual exceeds this share of the injected current are refused
RESIDUAL = 1e-6


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    ohms: float
    where: str


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    where: str


@dataclass
class Netlist:
    source: str
    resistors: list
    devices: list


@dataclass(frozen=True)
class Cell:
    name: str
    entries: tuple
    legs: int


@dataclass
class Spread:
    cells: list
    potentials: list
    nodes: int
    resistors: int
    counted: list = None

    @property
    def volts(self):
        counted = self.potentials if self.counted is None else \
            [volts for volts, keep in zip(self.potentials, self.counted) if keep]
        if not counted:
            raise MeasureError("no cell is counted in the spread")
        return max(counted) - min(counted)


def ohms(text):
    """A resistor value such as 26.8, 1.5k, 2meg or 10ohm, in ohms."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    number, suffix = float(match.group(1)), match.group(2)
    scale = 1.0
    for name, factor in SCALES:
        if suffix.startswith(name):
            scale, suffix = factor, suffix[len(name):]
            break
    if suffix not in ("", "ohm", "ohms"):
        raise MeasureError(f"{text!r} has an unknown unit {suffix!r}")
    value = number * scale
    if not (np.isfinite(value) and value > 0):
        raise MeasureError(f"{text!r} is not a positive finite resistance")
    return value


def logical_lines(text, source):
    """(text, place) of every element line, continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{source}:{number}: continuation line with nothing to continue")
            previous, where = lines[-1]
            lines[-1] = (f"{previous} {line[1:].strip()}", where)
            continue
        lines.append((line, f"{source}:{number}"))
    return lines


def parse_netlist(text, source="netlist"):
    """Resistors and subcircuit devices of a flat netlist, names in lower case."""
    resistors, devices, subckts = [], [], 0
    in_control = False
    for line, where in logical_lines(text, source):
        fields = join_assignments(line.lower()).split()
        keyword = fields[0]

        # Skip control blocks
        if in_control or keyword == ".control":
            in_control = keyword != ".endc"
            continue

        if keyword == ".subckt":
            subckts += 1
            if subckts > 1:
                raise MeasureError(f"{where}: a second .subckt; the netlist must be one flat cell")
            continue

        if keyword.startswith("r"):
            if len(fields) < 4:
                raise MeasureError(f"{where}: resistor {fields[0]} has no value")
            value = fields[3]
            if value.startswith(("r=", "resistance=")):
                value = value.split("=", 1)[1]
            try:
                resistors.append(Resistor(fields[0], fields[1], fields[2], ohms(value), where))
            except MeasureError as error:
                raise MeasureError(f"{where}: resistor {fields[0]}: {error}") from None
            continue

        if keyword.startswith("x"):
            head = split_parameters(fields)
            if len(head) < 3:
                raise MeasureError(f"{where}: device {fields[0]} has no nodes or model")
            devices.append(Device(head[0], tuple(head[1:-1]), head[-1], where))
    return Netlist(source=source, resistors=resistors, devices=devices)


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror or error}") from None
    return parse_netlist(text, str(path))


def is_piece(node, net):
    """True for the net itself and for its extracted pieces NET__<suffix>."""
    net = net.lower()
    return node == net or (node.startswith(net + "__") and len(node) > len(net) + 2)


class Groups:
    """Union-find over node names."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def members(self):
        found = {}
        for node in list(self.parent):
            found.setdefault(self.find(node), []).append(node)
        return found


def label(names):
    """Shortest name of a group, as the net's own name is shorter than its pieces."""
    return min(names, key=lambda name: (len(name), name))


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def group_cells(netlist, net="AVSS"):
    """Cells of the array and the pieces of `net` where each draws its current.

    A leg is an rppd chain with a transistor's emitter on it. The chain is
    every node reached from the emitter through wire resistors and rppd
    segments without entering `net`, and its entry points are the pieces of
    `net` that its rppd segments end on (the body terminal is not an end).
    Legs whose transistors share a collector net are one cell, and a chain
    that carries the emitters of several collector nets joins them into one
    cell (the binary bank's shared emitter resistor). The pieces of a
    collector net, joined by wire resistors, count as one net, and the cell
    is named after its collector nets, so x0_tail for unary cell X0 of an
    extracted tile. A chain with no transistor on it carries no current and
    is left out, and so is an rppd segment with both ends on `net`.
    """
    net = net.lower()

    def plain(node):
        return not is_piece(node, net) and node not in GROUND_NAMES

    # Join the wire pieces of every other net
    wires = Groups()
    for resistor in netlist.resistors:
        if plain(resistor.first) and plain(resistor.second):
            wires.join(resistor.first, resistor.second)
    names = {root: label(nodes) for root, nodes in wires.members().items()}

    # Extend them through the rppd segments into chains
    chains = Groups()
    for nodes in wires.members().values():
        for node in nodes[1:]:
            chains.join(nodes[0], node)
    segments = [device for device in netlist.devices
                if device.model in RESISTOR_MODELS and len(device.nodes) >= 2]
    for segment in segments:
        first, second = segment.nodes[:2]
        if plain(first) and plain(second):
            chains.join(first, second)

    # Note where each chain ends on the net
    entries = {}
    for segment in segments:
        first, second = segment.nodes[:2]
        for end, other in ((first, second), (second, first)):
            if is_piece(end, net) and plain(other):
                entries.setdefault(chains.find(other), set()).add(end)
            elif plain(end):
                entries.setdefault(chains.find(end), set())

    # Tie each chain to the collectors above it
    legs = Groups()
    emitters = {}
    for device in netlist.devices:
        pins = TRANSISTORS.get(device.model)
        if pins is None or max(pins) >= len(device.nodes):
            continue
        collector, emitter = (device.nodes[pin] for pin in pins)
        if not plain(emitter) or chains.find(emitter) not in entries:
            continue
        chain = chains.find(emitter)
        collector = wires.find(collector)
        legs.join(("chain", chain), ("net", collector))
        emitters.setdefault(chain, names.get(wires.find(emitter), emitter))

    cells = []
    for members in legs.members().values():
        chains_here = [key for kind, key in members if kind == "chain"]
        name = "+".join(sorted((names.get(key, key) for kind, key in members if kind == "net"),
                               key=natural))
        for chain in chains_here:
            if not entries[chain]:
                raise MeasureError(f"cell {name}: the rppd chain at {emitters[chain]} ends on "
                                   f"no {net} piece")
        points = sorted(set().union(*(entries[chain] for chain in chains_here)), key=natural)
        cells.append(Cell(name=name, entries=tuple(points), legs=len(chains_here)))

    if not cells:
        raise MeasureError(f"{netlist.source}: no transistor over an rppd chain to {net}")
    return sorted(cells, key=lambda cell: natural(cell.name))


def net_resistors(netlist, net="AVSS"):
    """Resistors with both ends on pieces of `net`, self loops left out."""
    found = [resistor for resistor in netlist.resistors
             if is_piece(resistor.first, net) and is_piece(resistor.second, net)
             and resistor.first != resistor.second]
    if not found:
        raise MeasureError(f"{netlist.source}: no resistor between pieces of {net.lower()}; "
                           f"was it extracted with parasitics = \"rc\"?")
    return found


def solve_spread(netlist, net="AVSS", current=CELL_CURRENT, references=None, report=None,
                 currents=None, counted=None):
    """AVSS potential of every cell, with its current into its entry points.

    `currents` gives some cells their own current by name; `counted` is a
    pattern of the cell names that the spread is taken over.
    """
    currents = {} if currents is None else {name.lower(): value for name, value in currents.items()}
    net = net.lower()
    references = [net] if references is None else [name.lower() for name in references]
    if not references:
        raise MeasureError("no reference piece given")
    if not (np.isfinite(current) and current > 0):
        raise MeasureError(f"cell current {current!r} must be positive")
    resistors = net_resistors(netlist, net)
    cells = group_cells(netlist, net)
    nodes = sorted({node for resistor in resistors for node in (resistor.first, resistor.second)},
                   key=natural)
    if report:
        report(f"{len(resistors)} resistors on {len(nodes)} pieces of {net}, "
               f"{len(cells)} cells, {sum(cell.legs for cell in cells)} legs")
        leaks = sum(1 for resistor in netlist.resistors
                    if is_piece(resistor.first, net) != is_piece(resistor.second, net))
        if leaks:
            report(f"{leaks} resistors join {net} to other nets and are left out")

    # Check the references and entry points
    for reference in references:
        if reference not in nodes:
            raise MeasureError(f"reference {reference} is not a piece of the {net} network")
    for cell in cells:
        for entry in cell.entries:
            if entry not in nodes:
                raise MeasureError(f"cell {cell.name}: entry {entry} touches no {net} resistor")

    # Refuse parts with no path to a reference
    parts = Groups()
    for resistor in resistors:
        parts.join(resistor.first, resistor.second)
    grounded = {parts.find(reference) for reference in references}
    for root, members in parts.members().items():
        if root not in grounded:
            members = sorted(members, key=natural)
            raise MeasureError(f"{len(members)} pieces of {net} float, not joined to "
                               f"{', '.join(references)}: {', '.join(members[:4])}"
                               + (" ..." if len(members) > 4 else ""))

    # Stamp the conductances of the free pieces
    free = [node for node in nodes if node not in references]
    index = {node: position for position, node in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    for resistor in resistors:
        conductance = 1.0 / resistor.ohms
        first, second = index.get(resistor.first), index.get(resistor.second)
        if first is not None:
            matrix[first, first] += conductance
        if second is not None:
            matrix[second, second] += conductance
        if first is not None and second is not None:
            matrix[first, second] -= conductance
            matrix[second, first] -= conductance

    # Inject each cell's current, split over its entry points
    injected = np.zeros(len(free))
    unknown = set(currents) - {cell.name.lower() for cell in cells}
    if unknown:
        raise MeasureError(f"no cell named {', '.join(sorted(unknown))}")
    for cell in cells:
        share = currents.get(cell.name.lower(), current) / len(cell.entries)
        for entry in cell.entries:
            if entry in index:
                injected[index[entry]] += share

    # Solve and check the answer
    try:
        solved = np.linalg.solve(matrix, injected) if free else np.zeros(0)
    except np.linalg.LinAlgError as error:
        raise MeasureError(f"the {net} conductance matrix is singular: {error}") from None
    residual = np.max(np.abs(matrix @ solved - injected), initial=0.0)
    if not np.all(np.isfinite(solved)) or residual > RESIDUAL * current:
        raise MeasureError(f"the {net} conductance matrix is singular or near it "
                           f"(residual {residual:.3g} A)")
    potential = {node: float(solved[index[node]]) if node in index else 0.0 for node in nodes}

    potentials = [float(np.mean([potential[entry] for entry in cell.entries])) for cell in cells]
    keep = None
    if counted is not None:
        pattern = re.compile(counted, re.IGNORECASE)
        keep = [bool(pattern.fullmatch(cell.name)) for cell in cells]
    return Spread(cells=cells, potentials=potentials, nodes=len(nodes), resistors=len(resistors),
                  counted=keep)


def rail_spread(cells, ohms_per_pitch, current=CELL_CURRENT):
    """Spread between the cells of one rail fed from both ends, by hand.

    The rail has cells + 1 equal segments, one pitch each, with a feed at
    both ends and a cell drawing `current` at every inner node. Node k of
    N = cells + 1 segments then sits at I r k (N - k) / 2, highest at the
    middle and lowest next to the feeds, so the spread is
    I r floor((cells - 1)^2 / 4) / 2, which tends to I r cells^2 / 8 of a
    continuous load.
    """
    if cells < 1 or ohms_per_pitch <= 0 or current <= 0:
        raise MeasureError(f"{cells} cells, {ohms_per_pitch} ohm and {current} A must be positive")
    return current * ohms_per_pitch * ((cells - 1) ** 2 // 4) / 2


def read_nodes(path, net="AVSS"):
    """Locations in um of the net's pieces, from the rnode lines of Magic's .res.ext.

    A piece NET__<name> is rnode "<name>" with its dots left out, and the piece
    NET itself is the rnode that the others are named from.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no node file {path}")
    scale = None
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "scale":
            try:
                scale = float(fields[3]) / 100
            except (IndexError, ValueError):
                raise MeasureError(f"{path}:{number}: unreadable scale line {line!r}") from None
        elif fields[0] == "rnode":
            try:
                name = fields[1].strip('"')
                nodes[name] = (float(fields[4]), float(fields[5]))
            except (IndexError, ValueError):
                raise MeasureError(f"{path}:{number}: unreadable rnode line {line!r}") from None
    if scale is None:
        raise MeasureError(f"{path} has no scale line")
    if not nodes:
        raise MeasureError(f"{path} has no rnode line")
    located = {}
    for name, (x, y) in nodes.items():
        located[f"{net}__{name.replace('.', '')}".lower()] = (x * scale, y * scale)
        if "." not in name:
            located.setdefault(f"{net}__{name}".lower(), (x * scale, y * scale))
    return located


def top_cell(gds_path):
    """The layout and the only top cell of a GDS."""
    import klayout.db as db

    if not Path(gds_path).is_file():
        raise MeasureError(f"no GDS {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise MeasureError(f"cannot read {gds_path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{gds_path} has {len(tops)} top cells")
    return layout, tops[0]


def shape_boxes(gds_path, layer, margin):
    """Boxes of every shape of one layer (number, datatype) in the top cell, grown by `margin` um."""
    layout, top = top_cell(gds_path)
    index = layout.find_layer(*layer)
    if index is None:
        raise MeasureError(f"{gds_path} has no layer {layer[0]}/{layer[1]}")
    boxes = [shape.bbox().to_dtype(layout.dbu).enlarged(margin, margin)
             for shape in top.shapes(index).each() if not shape.is_text()]
    if not boxes:
        raise MeasureError(f"{gds_path} has no shape on {layer[0]}/{layer[1]} in its top cell")
    return boxes


def pieces_in(boxes, located, nodes):
    """The network's pieces that lie inside each box; every box must hold one."""
    found = []
    for box in boxes:
        inside = [node for node in nodes if node in located
                  and box.left - 1e-6 <= located[node][0] <= box.right + 1e-6
                  and box.bottom - 1e-6 <= located[node][1] <= box.top + 1e-6]
        if not inside:
            raise MeasureError(f"no piece of the network lies in {box}")
        found += inside
    return sorted(set(found), key=natural)


def main(argv=None):
    parser = ArgumentParser(prog="python3 -m rumgrid.measure.avss")
    parser.add_argument("netlist", help="flat netlist extracted with parasitics = \"rc\"")
    parser.add_argument("--net", default="AVSS", help="ground net whose pieces are solved")
    parser.add_argument("--current", type=float, default=CELL_CURRENT,
                        help="current of one cell in A")
    parser.add_argument("--reference",
                        help="comma-separated pieces held at 0 V (default: the net's own name)")
    parser.add_argument("--nodes", help="Magic's .res.ext, for the pieces' locations")
    parser.add_argument("--held-near", help="GDS whose shapes on --held-layer mark pieces held at 0 V")
    parser.add_argument("--held-layer", default="125/0",
                        help="layer of those shapes (default TopVia1), pieces within 0.5 um")
    parser.add_argument("--spread-of", help="pattern of the cell names the spread is taken over")
    parser.add_argument("--current-of", action="append", default=[],
                        help="NAME=AMPS, a cell's own current")
    parser.add_argument("--max", type=float, help="limit of the spread in mV; past it, exit 1")

    def report(text):
        print(f"avss: {text}", flush=True)

    try:
        args = parser.parse_args(argv)
        references = None
        if args.reference is not None:
            references = [name.strip() for name in args.reference.split(",") if name.strip()]
        currents = {}
        for pair in args.current_of:
            name, _, amps = pair.rpartition("=")
            if not name:
                raise MeasureError(f"--current-of {pair!r} is not NAME=AMPS")
            currents[name] = ohms(amps)
        report(f"reading {args.netlist}")
        netlist = read_netlist(args.netlist)
        if args.held_near is not None:
            if args.nodes is None:
                raise MeasureError("--held-near needs --nodes for the pieces' locations")
            located = read_nodes(args.nodes, args.net)
            pieces = {node for resistor in net_resistors(netlist, args.net.lower())
                      for node in (resistor.first, resistor.second)}
            try:
                layer = tuple(int(part) for part in args.held_layer.split("/"))
            except ValueError:
                raise MeasureError(f"--held-layer {args.held_layer!r} is not N/D") from None

            # Keep the shapes that lie on the net; the same layer serves other nets too.
            boxes = [box for box in shape_boxes(args.held_near, layer, 0.5)
                     if any(box.contains(*located[node]) for node in pieces if node in located)]
            source = f"{args.held_layer} shapes of {args.held_near}"
            references = pieces_in(boxes, located, pieces)
            report(f"{len(references)} pieces near {len(boxes)} {source} held at 0 V")
        spread = solve_spread(netlist, args.net, args.current, references, report, currents,
                              args.spread_of)
    except MeasureError as error:
        print(f"avss: error: {error}", file=sys.stderr)
        return 1

    try:
        volts = spread.volts
    except MeasureError as error:
        print(f"avss: error: {error}", file=sys.stderr)
        return 1
    for index, (cell, potential) in enumerate(zip(spread.cells, spread.potentials)):
        note = "" if spread.counted is None or spread.counted[index] else ", not counted"
        print(f"avss: cell {cell.name}: {potential * 1e3:.6f} mV, {cell.legs} legs, "
              f"{len(cell.entries)} entry points{note}")
    print(f"avss_spread_mv = {volts * 1e3:.6g}")
    if args.max is not None:
        verdict = "PASS" if volts * 1e3 <= args.max else "FAIL"
        print(f"avss: {verdict}, spread {volts * 1e3:.4g} mV against {args.max:g} mV")
        return 0 if verdict == "PASS" else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
