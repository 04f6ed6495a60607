"""Switching order read back from the labels"""

import csv
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from rumgrid.checks import gds

PROGRAM = "labels"
UNARY = "unary_cell"
BANK = "binary_bank"
SLOT_CELLS = {UNARY, BANK}
BANK_BITS = 4
PIN = (gds.METAL1[0], gds.PIN_DATATYPE)
REQUIRED_COLUMNS = ("row", "column", "sequence")
LABEL = re.compile(r"(DB|D|BB|B)(\d+)")


@dataclass(frozen=True)
class Placement:
    rows: int
    columns: int
    bank: tuple
    slots: dict

    @property
    def count(self):
        return len(self.slots)


@dataclass
class Label:
    kind: str
    number: int
    point: object
    holders: list

    @property
    def name(self):
        return f"{self.kind}{self.number}"

    @property
    def slot(self):
        return self.holders[0] if len(self.holders) == 1 else None


@dataclass
class Report:
    placement: Placement
    problems: list = field(default_factory=list)
    placed: int = 0

    @property
    def passed(self):
        return not self.problems

    def verdict(self):
        bank = where(self.placement.bank)
        if self.passed:
            return (f"{PROGRAM}: PASS, {self.placed} sequence numbers in their slots, "
                    f"bank at {bank}")
        count = len(self.problems)
        return (f"{PROGRAM}: FAIL, {count} problem{'s' if count > 1 else ''}, {self.placed} of "
                f"{self.placement.count} sequence numbers in their slots")


def where(position):
    row, column = position
    return f"row {row} column {column}"


def _grid(path, line):
    try:
        pairs = dict(item.split("=", 1) for item in line[len("# outline "):].split())
        rows, columns = int(pairs["rows"]), int(pairs["columns"])
        holes = []
        if pairs["holes"] != "none":
            holes = [tuple(int(part) for part in hole.split(":", 1))
                     for hole in pairs["holes"].split(",")]
    except (KeyError, ValueError) as error:
        raise gds.CheckError(f"{path}: outline line cannot be read ({error}): {line!r}") from None
    if rows < 1 or columns < 1:
        raise gds.CheckError(f"{path}: outline has {rows} x {columns} slots")
    if pairs.get("symmetric", "no") != "no":
        raise gds.CheckError(f"{path}: a symmetric placement puts each sequence number on two "
                             f"slots, which this check does not handle")
    if len(holes) != 1:
        raise gds.CheckError(f"{path}: outline has {len(holes)} holes; one is needed for the bank")
    bank = holes[0]
    if not (0 <= bank[0] < rows and 0 <= bank[1] < columns):
        raise gds.CheckError(f"{path}: hole {bank[0]}:{bank[1]} is outside {rows} x {columns}")
    return rows, columns, bank


def read_placement(path):
    """Grid, bank slot and the slot of each sequence number from a placement.csv."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise gds.CheckError(f"cannot read placement {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise gds.CheckError(f"placement {path} is not a text file") from None

    # Find the outline comment and the table
    outlines = [line for line in lines if line.startswith("# outline ")]
    if len(outlines) != 1:
        raise gds.CheckError(f"{path}: {len(outlines)} '# outline ...' lines, not one")
    rows, columns, bank = _grid(path, outlines[0])
    table = [(number, next(csv.reader([line])))
             for number, line in enumerate(lines, start=1)
             if line.strip() and not line.startswith("#")]
    if not table:
        raise gds.CheckError(f"{path}: no header line")
    header = [name.strip() for name in table[0][1]]
    missing = [name for name in REQUIRED_COLUMNS if name not in header]
    if missing:
        raise gds.CheckError(f"{path}: missing column {', '.join(missing)}")
    index = {name: header.index(name) for name in REQUIRED_COLUMNS}

    # Read one slot per line
    slots, owners = {}, {}
    for number, fields in table[1:]:
        if len(fields) != len(header):
            raise gds.CheckError(f"{path}: line {number} has {len(fields)} fields, "
                                 f"not {len(header)}")
        values = {}
        for name in REQUIRED_COLUMNS:
            text = fields[index[name]]
            try:
                values[name] = int(text)
            except ValueError:
                raise gds.CheckError(f"{path}: line {number}: {name} {text!r} is not an "
                                     f"integer") from None
        slot = (values["row"], values["column"])
        sequence = values["sequence"]
        if not (0 <= slot[0] < rows and 0 <= slot[1] < columns):
            raise gds.CheckError(f"{path}: line {number}: {where(slot)} is outside the "
                                 f"{rows} x {columns} grid")
        if slot == bank:
            raise gds.CheckError(f"{path}: line {number}: {where(slot)} is the bank's hole")
        if slot in owners:
            raise gds.CheckError(f"{path}: line {number}: {where(slot)} is listed twice "
                                 f"(sequence {owners[slot]} and {sequence})")
        if sequence in slots:
            raise gds.CheckError(f"{path}: line {number}: sequence {sequence} is listed twice "
                                 f"({where(slots[sequence])} and {where(slot)})")
        owners[slot] = sequence
        slots[sequence] = slot

    # Cover every slot but the bank, numbered 1 to N
    count = rows * columns - 1
    if sorted(slots) != list(range(1, count + 1)):
        wrong = sorted(set(slots) ^ set(range(1, count + 1)))
        raise gds.CheckError(f"{path}: sequence numbers are not exactly 1 to {count} "
                             f"(see {', '.join(map(str, wrong[:5]))})")
    return Placement(rows, columns, bank, slots)


def _strictly_inside(box, point):
    return box.left < point.x < box.right and box.bottom < point.y < box.top


def holders(point, slots, pins=()):
    """Slots whose outline contains a point, edges included.

    A point on an edge shared by two slots is given to the slot that holds the
    centre of the pin under it, because a label at the end of a bar can sit
    exactly on the outline.
    """
    inside = [slot for slot in slots if slot.box.contains(point)]
    if len(inside) < 2:
        return inside
    owners = [slot for slot in inside
              if any(pin.contains(point) and _strictly_inside(slot.box, pin.center())
                     for pin in pins)]
    return owners if len(owners) == 1 else inside


def pin_boxes(cell):
    layout = cell.layout()
    index = layout.find_layer(*PIN)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each()]


def read_labels(top, slots):
    """Every D, DB, B and BB text in the top cell, with the slots that hold it."""
    pins = pin_boxes(top)
    found = []
    for string, point in gds.texts(top):
        match = LABEL.fullmatch(string)
        if match:
            found.append(Label(match[1], int(match[2]), point, holders(point, slots, pins)))
    return found


def _at(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def _order(label):
    if label.slot is None:
        return (1, 0, 0, label.point.x, label.point.y)
    return (0, label.slot.row, label.slot.column, label.point.x, label.point.y)


def _places(copies, dbu):
    return ", ".join(_at(label.point, dbu) if label.slot is None
                     else where((label.slot.row, label.slot.column))
                     for label in sorted(copies, key=_order))


def check(gds_path, placement, cell_name=None):
    """Compare the labels in a GDS with a placement."""
    layout, top = gds.load(gds_path, cell_name)
    dbu = layout.dbu
    slots = gds.slots(top, SLOT_CELLS)
    grid = {(slot.row, slot.column): slot for slot in slots}
    labels = read_labels(top, slots)
    report = Report(placement)
    problems = report.problems

    # Check the cells in the slots
    for position, slot in sorted(grid.items()):
        if not (position[0] < placement.rows and position[1] < placement.columns):
            problems.append(f"slot: {slot.name} at {where(position)} is outside the "
                            f"{placement.rows} x {placement.columns} placement")
        elif position != placement.bank and slot.name != UNARY:
            problems.append(f"slot: {where(position)} holds a {slot.name}, not a {UNARY}")
    bank_slot = grid.get(placement.bank)
    if bank_slot is None:
        problems.append(f"bank: no slot at {where(placement.bank)}")
    elif bank_slot.name != BANK:
        problems.append(f"bank: {where(placement.bank)} holds a {bank_slot.name}, not a {BANK}")
    for sequence, position in sorted(placement.slots.items()):
        if position not in grid:
            problems.append(f"slot: no slot at {where(position)} for sequence {sequence}")

    # Report labels in no slot or on a shared edge
    for label in labels:
        if not label.holders:
            problems.append(f"outside: {label.name} at {_at(label.point, dbu)} is in no slot")
        elif label.slot is None:
            names = " and ".join(where((slot.row, slot.column)) for slot in label.holders)
            problems.append(f"edge: {label.name} at {_at(label.point, dbu)} lies on the edge "
                            f"of {names}")

    # Count each label once
    by_name = defaultdict(list)
    for label in labels:
        by_name[label.kind, label.number].append(label)
    expected = {}
    for sequence, position in placement.slots.items():
        expected["D", sequence] = expected["DB", sequence] = position
    for bit in range(BANK_BITS):
        expected["B", bit] = expected["BB", bit] = placement.bank
    for key, position in sorted(expected.items()):
        name = f"{key[0]}{key[1]}"
        copies = by_name.get(key, [])
        if not copies:
            owner = "bank" if key[0] in ("B", "BB") else f"sequence {key[1]}"
            problems.append(f"missing: {name} ({owner}, {where(position)})")
        elif len(copies) > 1:
            problems.append(f"doubled: {name} {len(copies)} times, at {_places(copies, dbu)}")
    for key, copies in sorted(by_name.items()):
        if key not in expected:
            name = f"{key[0]}{key[1]}"
            problems.append(f"unknown: {name} at {_places(copies, dbu)}; the placement has "
                            f"sequence 1 to {placement.count} and bank bits 0 to {BANK_BITS - 1}")

    # Compare each placed label with the placement
    held = defaultdict(lambda: defaultdict(list))
    for label in labels:
        if label.slot is not None:
            held[label.slot.row, label.slot.column][label.kind].append(label)
    wrong = defaultdict(list)
    for label in labels:
        position = expected.get((label.kind, label.number))
        if label.slot is None or position is None:
            continue
        found = (label.slot.row, label.slot.column)
        if found != position:
            wrong[label.kind in ("B", "BB"), label.number, found, position].append(label.name)
    for (bank, number, found, position), names in sorted(wrong.items()):
        if bank:
            problems.append(f"bank: {', '.join(names)} in {where(found)}, not in the bank at "
                            f"{where(position)}")
        else:
            problems.append(f"mismatch: sequence {number} ({', '.join(names)}) in {where(found)}, "
                            f"placement has {where(position)}")

    # Check one D and one DB, with the same number, in each unary slot
    unary = set(placement.slots.values())
    for position in sorted(grid):
        if position not in unary:
            continue
        d_labels, db_labels = held[position]["D"], held[position]["DB"]
        if len(d_labels) != 1 or len(db_labels) != 1:
            listed = ", ".join(label.name for label in d_labels + db_labels) or "no label"
            problems.append(f"slot: {where(position)} holds {listed}; it needs exactly one D "
                            f"and one DB")
        elif d_labels[0].number != db_labels[0].number:
            problems.append(f"slot: {where(position)} holds {d_labels[0].name} and "
                            f"{db_labels[0].name}")

    # Count sequence numbers whose D and DB are both in place
    for sequence, position in placement.slots.items():
        d_labels = by_name.get(("D", sequence), [])
        db_labels = by_name.get(("DB", sequence), [])
        if len(d_labels) == 1 and len(db_labels) == 1 and all(
                label.slot is not None and (label.slot.row, label.slot.column) == position
                for label in d_labels + db_labels):
            report.placed += 1
    return report


def main(argv=None):
    description = "Check that the D and DB labels of each slot follow the placement"
    return gds.placement_main(PROGRAM, description, read_placement, check, argv)


if __name__ == "__main__":
    sys.exit(main())
