"""Switching order traced through the wiring"""

import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from rumgrid.checks import gds
from rumgrid.checks.labels import BANK, BANK_BITS, SLOT_CELLS, UNARY, read_placement, where

PROGRAM = "order"
PAIR = "switch_pair"
DEVICE = "npn13G2"
LINE = re.compile(r"(DB|D|BB|B)(\d+)")
BANK_LINE = re.compile(r"(BB|B)(\d+)")
SIDES = {"D": "left", "DB": "right", "B": "left", "BB": "right"}

# npn13G2 Metal1 base bar, in the device's own frame (um)
BASE_WINDOW = db.DBox(-0.975, -1.26, 0.975, -1.02)

# metals and the cuts between them, bottom up
STACK = (("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30),
         ("Via3", 49), ("Metal4", 50), ("Via4", 66), ("Metal5", 67), ("TopVia1", 125),
         ("TopMetal1", 126), ("TopVia2", 133), ("TopMetal2", 134))
METALS = {number: name for name, number in STACK[::2]}


@dataclass(frozen=True)
class Switch:
    row: int
    column: int
    side: str
    bit: object
    bar: db.Box

    @property
    def position(self):
        return self.row, self.column

    @property
    def name(self):
        bit = "" if self.bit is None else f" bit {self.bit}"
        return f"{where(self.position)}{bit} {self.side}"


@dataclass
class Pin:
    name: str
    layer: int
    point: db.Point
    net: object = None


@dataclass
class Report:
    lines: int
    problems: list = field(default_factory=list)
    correct: int = 0

    @property
    def passed(self):
        return not self.problems

    def verdict(self):
        if self.passed:
            return f"{PROGRAM}: PASS, {self.correct} switch lines reach their slots"
        count = len(self.problems)
        return (f"{PROGRAM}: FAIL, {count} problem{'s' if count > 1 else ''}, {self.correct} of "
                f"{self.lines} switch lines reach their slots")


def _named(layout, name):
    """Indexes of a cell and of its variants (name$1, ...)."""
    return {cell.cell_index() for cell in layout.each_cell()
            if cell.name == name or cell.name.startswith(name + "$")}


def _devices(layout):
    return {cell.cell_index() for cell in layout.each_cell() if cell.name.startswith(DEVICE)}


def placements(cell, targets, trans=None):
    """(cell, transformation) of every placement of a target cell below `cell`.

    The search stops at a target and skips branches that hold none.
    """
    layout = cell.layout()
    trans = trans or db.ICplxTrans()
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        found = child.cell_index() in targets
        if not found and not targets.intersection(child.called_cells()):
            continue
        for each in instance.cell_inst.each_cplx_trans():
            if found:
                yield child, trans * each
            else:
                yield from placements(child, targets, trans * each)


def _at(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def base_bar(device, cache):
    """Bounding box of an npn's Metal1 base bar in the device's own frame."""
    index = device.cell_index()
    if index not in cache:
        window = BASE_WINDOW.to_itype(device.layout().dbu)
        bars = [polygon.bbox() for polygon in gds.region(device, gds.METAL1).each()
                if polygon.bbox().inside(window)]
        if len(bars) != 1:
            raise gds.CheckError(f"{device.name} has {len(bars)} Metal1 base bars inside "
                                 f"{BASE_WINDOW}, not one")
        cache[index] = bars[0]
    return cache[index]


def unary_switches(cell, bars):
    """Left and right switch base bars of a unary cell, in its own frame."""
    layout = cell.layout()
    pairs = list(placements(cell, _named(layout, PAIR)))
    if len(pairs) != 1:
        raise gds.CheckError(f"{cell.name} holds {len(pairs)} {PAIR} instances, not one")
    pair, pair_trans = pairs[0]
    devices = list(placements(pair, _devices(layout)))
    if len(devices) != 2:
        raise gds.CheckError(f"{pair.name} holds {len(devices)} {DEVICE} devices, not two")

    # Sort the two devices by x in the pair's frame
    found = {}
    for device, trans in devices:
        bar = base_bar(device, bars).transformed(trans)
        found["left" if bar.center().x < 0 else "right"] = bar.transformed(pair_trans)
    if len(found) != 2:
        raise gds.CheckError(f"both devices of {pair.name} lie on one side of its origin")
    return [(side, None, bar) for side, bar in found.items()]


def bank_switches(cell, bars):
    """Switch base bars of a binary bank by bit and side, found from its own B and BB labels."""
    layout = cell.layout()
    devices = [base_bar(device, bars).transformed(trans)
               for device, trans in placements(cell, _devices(layout))]
    metal = gds.region(cell, gds.METAL1)
    found = {}
    for string, point in gds.texts(cell):
        match = BANK_LINE.fullmatch(string)
        if not match:
            continue

        # Follow the label's Metal1 to the base bars it touches
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        under = metal.interacting(spot)
        reached = [bar for bar in devices if not under.interacting(db.Region(bar)).is_empty()]
        if len(reached) != 1:
            raise gds.CheckError(f"{cell.name} label {string} at {_at(point, layout.dbu)} "
                                 f"touches {len(reached)} switch base bars, not one")
        found[SIDES[match[1]], int(match[2])] = reached[0]
    wanted = [(side, bit) for bit in range(BANK_BITS) for side in ("left", "right")]
    missing = [f"{'B' if side == 'left' else 'BB'}{bit}" for side, bit in wanted
               if (side, bit) not in found]
    if missing:
        raise gds.CheckError(f"{cell.name} has no Metal1 label {', '.join(missing)}, so the "
                             f"bits of its switches are unknown")
    return [(side, bit, found[side, bit]) for side, bit in wanted]


def slot_holder(top):
    """The cell that places the unary cells, and its transformation into the top cell."""
    layout = top.layout()
    unary = layout.cell(UNARY)
    below = set(top.called_cells()) | {top.cell_index()}
    if unary is None or unary.cell_index() not in below:
        raise gds.CheckError(f"{top.name} holds no {UNARY}")
    parents = {parent for parent in unary.each_parent_cell() if parent in below}
    if len(parents) != 1:
        names = ", ".join(sorted(layout.cell(index).name for index in parents))
        raise gds.CheckError(f"{UNARY} is placed in {len(parents)} cells ({names}), not one")
    holder = layout.cell(parents.pop())
    if holder.cell_index() == top.cell_index():
        return holder, db.ICplxTrans()
    paths = list(placements(top, {holder.cell_index()}))
    if len(paths) != 1:
        raise gds.CheckError(f"{holder.name} is placed {len(paths)} times under {top.name}")
    return holder, paths[0][1]


def switches(top):
    """Every switch of every slot, with its base bar in the top cell's frame."""
    layout = top.layout()
    holder, holder_trans = slot_holder(top)
    slots = gds.slots(holder, SLOT_CELLS)

    # Match each slot to its instance
    frames = {}
    for instance in holder.each_inst():
        child = layout.cell(instance.cell_index)
        if child.name in SLOT_CELLS:
            box = gds.outline(child).transformed(instance.cplx_trans)
            frames[box] = (child, holder_trans * instance.cplx_trans)

    # Collect the switches of each slot cell once and place them
    bars, kinds, found = {}, {}, []
    for slot in slots:
        child, trans = frames[slot.box]
        if child.cell_index() not in kinds:
            reader = unary_switches if child.name == UNARY else bank_switches
            kinds[child.cell_index()] = reader(child, bars)
        for side, bit, bar in kinds[child.cell_index()]:
            found.append(Switch(slot.row, slot.column, side, bit, bar.transformed(trans)))
    return slots, found


def read_pins(top):
    """Every D, DB, B and BB text in the top cell, with its layer number."""
    layout = top.layout()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != gds.TEXT_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and LINE.fullmatch(shape.text.string):
                text = shape.text
                found.append(Pin(text.string, info.layer, db.Point(text.x, text.y)))
    return found


def extract(top, pins, found):
    """Extract the nets of the wiring and attach a net to each pin and switch."""
    layout = top.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, number in STACK:
        index = layout.find_layer(number, 0)
        if index is not None:
            layers[number] = l2n.make_polygon_layer(index, name)
    if gds.METAL1[0] not in layers:
        raise gds.CheckError(f"{top.name} has no Metal1 {gds.METAL1[0]}/{gds.METAL1[1]}")
    for pin in pins:
        if pin.layer in METALS and pin.layer not in layers:
            raise gds.CheckError(f"pin {pin.name} is on {pin.layer}/{gds.TEXT_DATATYPE} but "
                                 f"{top.name} has no {METALS[pin.layer]} {pin.layer}/0")

    # Connect each layer to itself and each cut to the metals either side
    for number in layers:
        l2n.connect(layers[number])
    numbers = [number for _, number in STACK]
    for below, cut, above in zip(numbers[0::2], numbers[1::2], numbers[2::2]):
        if cut in layers:
            for metal in (below, above):
                if metal in layers:
                    l2n.connect(layers[cut], layers[metal])
    l2n.extract_netlist()

    def probe(layer, point):
        path = []
        net = l2n.probe_net(layers[layer], point, path)
        if net is None:
            return None
        return (net.circuit().name, net.cluster_id, tuple(sub.expanded_name() for sub in path))

    for pin in pins:
        if pin.layer in layers:
            pin.net = probe(pin.layer, pin.point)
    return {switch: probe(gds.METAL1[0], switch.bar.center()) for switch in found}


def check_slots(slots, placement, problems):
    grid = {(slot.row, slot.column): slot for slot in slots}
    for position, slot in sorted(grid.items()):
        if not (position[0] < placement.rows and position[1] < placement.columns):
            problems.append(f"slot: {slot.name} at {where(position)} is outside the "
                            f"{placement.rows} x {placement.columns} placement")
        elif position != placement.bank and slot.name != UNARY:
            problems.append(f"slot: {where(position)} holds a {slot.name}, not a {UNARY}")
    bank = grid.get(placement.bank)
    if bank is None:
        problems.append(f"bank: no slot at {where(placement.bank)}")
    elif bank.name != BANK:
        problems.append(f"bank: {where(placement.bank)} holds a {bank.name}, not a {BANK}")
    for sequence, position in sorted(placement.slots.items()):
        if position not in grid:
            problems.append(f"slot: no slot at {where(position)} for sequence {sequence}")


def expectations(placement):
    """Slot, side and bit that each switch line must reach, in report order."""
    expected = {}
    for sequence, position in sorted(placement.slots.items()):
        expected[f"D{sequence}"] = (position, "left", None)
        expected[f"DB{sequence}"] = (position, "right", None)
    for bit in range(BANK_BITS):
        expected[f"B{bit}"] = (placement.bank, "left", bit)
        expected[f"BB{bit}"] = (placement.bank, "right", bit)
    return expected


def describe(name, target):
    position, side, bit = target
    if bit is None:
        return f"sequence {LINE.fullmatch(name)[2]}, {where(position)} {side}"
    return f"bank, {where(position)} bit {bit} {side}"


def check(gds_path, placement, cell_name=None):
    """Trace every switch line of a GDS to the switches it reaches and compare with a placement."""
    layout, top = gds.load(gds_path, cell_name)
    dbu = layout.dbu
    slots, found = switches(top)
    pins = read_pins(top)
    nets = extract(top, pins, found)
    expected = expectations(placement)
    report = Report(len(expected))
    problems = report.problems
    check_slots(slots, placement, problems)

    # Group pins by name and switches by net
    by_name = defaultdict(list)
    for pin in pins:
        by_name[pin.name].append(pin)
    on_net = defaultdict(list)
    for switch in found:
        on_net[nets[switch]].append(switch)
    for name in by_name:
        if name not in expected:
            places = ", ".join(_at(pin.point, dbu) for pin in by_name[name])
            problems.append(f"unknown: {name} at {places}; the placement has sequence 1 to "
                            f"{placement.count} and bank bits 0 to {BANK_BITS - 1}")

    # Follow each expected line to its switches
    reached = set()
    names_on_net = defaultdict(set)
    for name, target in expected.items():
        copies = by_name.get(name, [])
        if not copies:
            problems.append(f"missing: {name} ({describe(name, target)})")
            continue
        for pin in copies:
            if pin.layer not in METALS:
                problems.append(f"open: {name} at {_at(pin.point, dbu)} is a text on "
                                f"{pin.layer}/{gds.TEXT_DATATYPE}, which is no metal")
            elif pin.net is None:
                problems.append(f"open: {name} has no {METALS[pin.layer]} under its pin at "
                                f"{_at(pin.point, dbu)}")
        lines = {pin.net for pin in copies if pin.net is not None}
        if len(lines) > 1:
            places = ", ".join(_at(pin.point, dbu) for pin in copies)
            problems.append(f"split: {name} has {len(copies)} pins on {len(lines)} separate nets, "
                            f"at {places}")
        for net in lines:
            names_on_net[net].add(name)
        hits = sorted({switch for net in lines for switch in on_net.get(net, [])},
                      key=lambda switch: (switch.row, switch.column, switch.bit or 0, switch.side))
        reached.update(hits)
        if not lines:
            continue

        # Compare with the placement
        position, side, bit = target
        if not hits:
            problems.append(f"open: {name} reaches no switch")
        elif len(hits) > 1:
            listed = ", ".join(switch.name for switch in hits)
            problems.append(f"several: {name} reaches {len(hits)} switches: {listed}")
        elif hits[0].position != position:
            problems.append(f"mismatch: {name} reaches {hits[0].name}, placement has "
                            f"{where(position)}")
        elif (hits[0].side, hits[0].bit) != (side, bit):
            wanted = side if bit is None else f"bit {bit} {side}"
            problems.append(f"mismatch: {name} reaches {hits[0].name}, not the {wanted} switch")
        elif len(lines) == 1:
            report.correct += 1

    # Name the lines that share a net and the switches no line reaches
    order = list(expected)
    for names in sorted(names_on_net.values(), key=lambda names: min(map(order.index, names))):
        if len(names) > 1:
            problems.append(f"short: {', '.join(sorted(names, key=order.index))} are one net")
    for name, copies in by_name.items():
        if name not in expected:
            reached.update(switch for pin in copies if pin.net is not None
                           for switch in on_net.get(pin.net, []))
    for switch in found:
        if switch not in reached:
            problems.append(f"unreached: {switch.name} is reached by no switch line")
    return report


def main(argv=None):
    description = "Trace each switch line to the switch it drives and compare with the placement"
    return gds.placement_main(PROGRAM, description, read_placement, check, argv)


if __name__ == "__main__":
    sys.exit(main())
