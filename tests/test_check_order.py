"""Switching order traced through the wiring"""

import subprocess
import sys

import klayout.db as db
import pytest

from rumgrid.checks import order
from tests.cases import label_cases as cases

LAYERS = {"Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
          "Metal4": 50, "Via4": 66, "Metal5": 67}
PR_BOUNDARY = (189, 4)
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# npn13G2 Metal1 in its own frame: emitter, collector and base bar
DEVICE_METAL1 = [db.Box(-350, -785, 350, 770), db.Box(-925, 1010, 925, 1250),
                 db.Box(-975, -1260, 975, -1020)]
BAR_Y = -1140
PAIR_OFFSET = 4000
PAIR_HALF = 8000

# switch pair of a unary cell, and of each bank bit as (x, y) in the slot
UNARY_PAIR = (25500, 21000)
BANK_PAIRS = {1: (12000, 14000), 3: (30000, 14000), 2: (12000, 21000), 0: (30000, 21000)}

HALF_WIRE = 150
HALF_CUT = 100
LINE_PITCH = 600
CHANNEL = 1000


def box(cell, layer, x1, y1, x2, y2, datatype=0):
    cell.shapes(cell.layout().layer(LAYERS[layer], datatype)).insert(
        db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def pin(cell, layer, x, y, name, metal=True):
    """Pin shape and text on a metal, centred on (x, y); `metal` adds the drawn shape."""
    box(cell, layer, x - 250, y - 120, x + 250, y + 120, PIN_DATATYPE)
    if metal:
        box(cell, layer, x - 250, y - 120, x + 250, y + 120)
    cell.shapes(cell.layout().layer(LAYERS[layer], TEXT_DATATYPE)).insert(
        db.Text(name, db.Trans(x, y)))


def place(parent, child, x, y):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))


def build_cells(layout):
    """Fake npn13G2, switch pair, unary cell and binary bank."""
    device = layout.create_cell("npn13G2")
    for shape in DEVICE_METAL1:
        device.shapes(layout.layer(8, 0)).insert(shape)

    # pair: D device on the left, DB on the right, base strips out to the ends
    pair = layout.create_cell("switch_pair")
    place(pair, device, -PAIR_OFFSET, 0)
    place(pair, device, PAIR_OFFSET, 0)
    box(pair, "Metal1", -PAIR_HALF, -1260, -PAIR_OFFSET, -1020)
    box(pair, "Metal1", PAIR_OFFSET, -1260, PAIR_HALF, -1020)

    # unary cell: a current-source device the check must ignore, and one pair
    unary = layout.create_cell("unary_cell")
    place(unary, device, 7000, 7000)
    place(unary, pair, *UNARY_PAIR)

    # bank: four pairs labelled at their ends
    bank = layout.create_cell("binary_bank")
    for bit, (x, y) in BANK_PAIRS.items():
        place(bank, pair, x, y)
        pin(bank, "Metal1", x - PAIR_HALF + 250, y + BAR_Y, f"B{bit}")
        pin(bank, "Metal1", x + PAIR_HALF - 250, y + BAR_Y, f"BB{bit}")

    for cell in (unary, bank):
        cell.shapes(layout.layer(*PR_BOUNDARY)).insert(db.Box(0, 0, cases.WIDTH, cases.HEIGHT))
    return unary, bank


def landings(positions=None):
    """Where each switch line lands on its base strip, in the array's frame.

    Lines land further in from the strip end for each row up, so that a line
    coming down to a lower row never crosses the landing of a higher one.
    """
    positions = cases.ORDER if positions is None else positions
    found = {}
    for (row, column), sequence in positions.items():
        left, bottom = cases.corner(row, column)
        x, y = UNARY_PAIR
        step = 500 + 1000 * row
        found[f"D{sequence}"] = (left + x - PAIR_HALF + step, bottom + y + BAR_Y)
        found[f"DB{sequence}"] = (left + x + PAIR_HALF - step, bottom + y + BAR_Y)
    left, bottom = cases.corner(*cases.BANK)
    for bit, (x, y) in BANK_PAIRS.items():
        step = 500 if y == 14000 else 1500
        found[f"B{bit}"] = (left + x - PAIR_HALF + step, bottom + y + BAR_Y)
        found[f"BB{bit}"] = (left + x + PAIR_HALF - step, bottom + y + BAR_Y)
    return found


def route(cell, lines, skip=()):
    """Run each line from a Metal5 pin over the array down to its landing.

    Metal5 drops from the pin to the line's own Metal4 track, Metal4 runs
    across to the landing, and Metal3 goes down to a Via2, Metal2, Via1 stack
    on the base strip. `skip` holds (name, layer) shapes to leave out.
    """
    top = cases.ROWS * cases.HEIGHT
    pin_y = top + CHANNEL + LINE_PITCH * (len(lines) + 1)
    for index, (name, (x, y)) in enumerate(lines.items()):
        track_x = 1000 + 2000 * index
        track_y = top + CHANNEL + LINE_PITCH * index

        def draw(layer, *shape):
            if (name, layer) not in skip:
                (square if len(shape) == 3 else box)(cell, layer, *shape)

        draw("Metal5", track_x - HALF_WIRE, track_y - HALF_WIRE, track_x + HALF_WIRE, pin_y)
        draw("Via4", track_x, track_y, HALF_CUT)
        draw("Metal4", min(track_x, x) - HALF_WIRE, track_y - HALF_WIRE,
             max(track_x, x) + HALF_WIRE, track_y + HALF_WIRE)
        draw("Via3", x, track_y, HALF_CUT)
        draw("Metal3", x - HALF_WIRE, y - HALF_WIRE, x + HALF_WIRE, track_y + HALF_WIRE)
        draw("Via2", x, y, HALF_CUT)
        draw("Metal2", x, y, HALF_WIRE)
        draw("Via1", x, y, HALF_CUT)
    return pin_y, {name: 1000 + 2000 * index for index, name in enumerate(lines)}


def write_array(path, lines=None, metal1_pins=False, nested=False, skip=(), unlabelled=(),
                bare=(), extra=()):
    """Write a 3 x 3 array with the bank in the middle and its switch lines.

    `lines` maps each pin name to the landing its line runs to; by default
    every line runs to its own. With `metal1_pins` the pins sit on Metal1
    at the landings, as before routing. With `nested` the slots and wiring
    go into a routed_array placed in a top cell dac. Pins named in `bare`
    get no metal of their own, and `extra` adds (layer, box) shapes to the
    wiring.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dac" if nested else "routed_array")
    array = layout.create_cell("routed_array") if nested else top
    offset = (5000, 3000) if nested else (0, 0)
    if nested:
        place(top, array, *offset)
    unary, bank = build_cells(layout)
    for row in range(cases.ROWS):
        for column in range(cases.COLUMNS):
            slot = bank if (row, column) == cases.BANK else unary
            place(array, slot, *cases.corner(row, column))

    # Draw the lines, then the pins in the top cell
    lines = landings() if lines is None else lines
    if metal1_pins:
        pins = {name: ("Metal1", x, y) for name, (x, y) in lines.items()}
    else:
        pin_y, tracks = route(array, lines, skip)
        pins = {name: ("Metal5", tracks[name], pin_y) for name in lines}
    for layer, shape in extra:
        box(array, layer, *shape)
    for name, (layer, x, y) in pins.items():
        if name not in unlabelled:
            pin(top, layer, x + offset[0], y + offset[1], name, name not in bare)

    layout.write(str(path))
    return path


def run(capsys, gds_path, placement_path, expected, *options):
    print(f"tracing {gds_path.name} against {placement_path.name}", flush=True)
    progress = capsys.readouterr().out
    status = order.main([str(gds_path), "--placement", str(placement_path), *options])
    output = capsys.readouterr().out
    print(progress + output, end="")
    assert status == expected, output
    return output


@pytest.fixture
def placement(tmp_path):
    return cases.write_placement(tmp_path / "placement.csv")


# Arrays that pass

def test_routed_array_passes(tmp_path, placement, capsys):
    gds_path = write_array(tmp_path / "routed.gds")
    output = run(capsys, gds_path, placement, 0)
    assert output.splitlines() == ["order: PASS, 24 switch lines reach their slots"]


def test_metal1_pins_pass(tmp_path, placement, capsys):
    gds_path = write_array(tmp_path / "metal1.gds", metal1_pins=True)
    output = run(capsys, gds_path, placement, 0)
    assert output.splitlines() == ["order: PASS, 24 switch lines reach their slots"]


def test_array_one_level_down_passes(tmp_path, placement, capsys):
    gds_path = write_array(tmp_path / "nested.gds", nested=True)
    output = run(capsys, gds_path, placement, 0, "--cell", "dac")
    assert output.splitlines() == ["order: PASS, 24 switch lines reach their slots"]


def test_command_line(tmp_path, placement):
    gds_path = write_array(tmp_path / "routed.gds")
    print(f"running python3 -m rumgrid.checks.order on {gds_path.name}", flush=True)
    result = subprocess.run([sys.executable, "-m", "rumgrid.checks.order", str(gds_path),
                             "--placement", str(placement), "--cell", "routed_array"],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("order: PASS")


# Lines that fail

def test_swapped_lines(tmp_path, placement, capsys):
    lines = landings()
    lines["D3"], lines["D4"] = lines["D4"], lines["D3"]
    gds_path = write_array(tmp_path / "swapped.gds", lines)
    output = run(capsys, gds_path, placement, 1)
    assert output.splitlines() == [
        "mismatch: D3 reaches row 2 column 2 left, placement has row 0 column 0",
        "mismatch: D4 reaches row 0 column 0 left, placement has row 2 column 2",
        "order: FAIL, 2 problems, 22 of 24 switch lines reach their slots",
    ]


def test_swapped_bank_sides(tmp_path, placement, capsys):
    lines = landings()
    lines["B1"], lines["BB1"] = lines["BB1"], lines["B1"]
    gds_path = write_array(tmp_path / "bank_sides.gds", lines)
    output = run(capsys, gds_path, placement, 1)
    assert "mismatch: B1 reaches row 1 column 1 bit 1 right, not the bit 1 left switch" in output
    assert "mismatch: BB1 reaches row 1 column 1 bit 1 left, not the bit 1 right switch" in output


def test_line_cut_short(tmp_path, placement, capsys):
    gds_path = write_array(tmp_path / "cut.gds", skip={("D5", "Via2")})
    output = run(capsys, gds_path, placement, 1)
    assert output.splitlines() == [
        "open: D5 reaches no switch",
        "unreached: row 1 column 0 left is reached by no switch line",
        "order: FAIL, 2 problems, 23 of 24 switch lines reach their slots",
    ]


def test_shorted_lines(tmp_path, placement, capsys):
    lines = landings()
    (x1, _), (x2, y) = lines["D2"], lines["D6"]
    bridge_y = y + 20000
    extra = [("Metal4", (x1 - HALF_WIRE, bridge_y - HALF_WIRE, x2 + HALF_WIRE,
                         bridge_y + HALF_WIRE))]
    extra += [("Via3", (x - HALF_CUT, bridge_y - HALF_CUT, x + HALF_CUT, bridge_y + HALF_CUT))
              for x in (x1, x2)]
    gds_path = write_array(tmp_path / "short.gds", extra=extra)
    output = run(capsys, gds_path, placement, 1)
    assert output.splitlines() == [
        "several: D2 reaches 2 switches: row 2 column 0 left, row 2 column 1 left",
        "several: D6 reaches 2 switches: row 2 column 0 left, row 2 column 1 left",
        "short: D2, D6 are one net",
        "order: FAIL, 3 problems, 22 of 24 switch lines reach their slots",
    ]


def test_pin_missing(tmp_path, placement, capsys):
    gds_path = write_array(tmp_path / "no_pin.gds", unlabelled={"D7"})
    output = run(capsys, gds_path, placement, 1)
    assert output.splitlines() == [
        "missing: D7 (sequence 7, row 0 column 1 left)",
        "unreached: row 0 column 1 left is reached by no switch line",
        "order: FAIL, 2 problems, 23 of 24 switch lines reach their slots",
    ]


def test_pin_off_its_metal(tmp_path, placement, capsys):
    gds_path = write_array(tmp_path / "off.gds", skip={("BB2", "Metal5")}, bare={"BB2"})
    output = run(capsys, gds_path, placement, 1)
    assert "open: BB2 has no Metal5 under its pin at (" in output
    assert "unreached: row 1 column 1 bit 2 right is reached by no switch line" in output


# Inputs that cannot be judged

def cannot_check(capsys, gds_path, placement_path, reason):
    output = run(capsys, gds_path, placement_path, 2)
    assert output.startswith("order: FAIL, cannot check: ")
    assert reason in output


def test_placement_duplicate_sequence(tmp_path, capsys):
    lines = cases.placement_text().splitlines()
    lines[-1] = lines[-1].replace(",8,4", ",7,4")
    path = cases.write_placement(tmp_path / "twice.csv", "\n".join(lines) + "\n")
    gds_path = write_array(tmp_path / "routed.gds")
    cannot_check(capsys, gds_path, path, "sequence 7 is listed twice")


def test_gds_missing(tmp_path, placement, capsys):
    cannot_check(capsys, tmp_path / "absent.gds", placement, "no GDS at")


def test_gds_without_slots(tmp_path, placement, capsys):
    layout = db.Layout()
    layout.create_cell("routed_array").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    cannot_check(capsys, path, placement, "routed_array holds no unary_cell")


def test_pin_layer_without_metal(tmp_path, placement, capsys):
    names = set(landings())
    gds_path = write_array(tmp_path / "no_metal5.gds",
                           skip={(name, "Metal5") for name in names}, bare=names)
    cannot_check(capsys, gds_path, placement, "has no Metal5 67/0")
