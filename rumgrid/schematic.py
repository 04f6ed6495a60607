"""Schematic of the unary array, from the placement"""

import argparse
import sys
from pathlib import Path

from rumgrid.sequence import placement

GENERATOR = "rumgrid.schematic"

# Dummy npn13G2 of each piece around the grid and the rppd that take their
# emitters to AVSS: the sixth leg on the left and the first leg with the cascode
# on the right hang on their own ten-segment chains, the cascode and switch row
# below on one short segment. Every base, collector and substrate is on AVSS.
TIES = {"left": 3, "right": 4, "bottom": 3, "bottom_right": 1}
LEG_TIES = ("left", "right")
SEGMENT = "rppd w=0.5e-6 l=29.25e-6 b=0"
SEGMENTS = 10
ROW_TIE = "rppd w=0.5e-6 l=2e-6 b=0"

# Shorted rppd segments of the pieces that hold only resistors
SHORTED = {"top": 60, "top_left": 10, "top_right": 10}


def pieces(side, rows, columns):
    """How many pieces a side of the grid holds; a corner holds one."""
    counts = {"left": rows, "right": rows, "bottom": columns, "top": columns}
    return counts.get(side, 1)


def tie_lines(rows, columns):
    """The dummy npn13G2 and their emitter resistors, one emitter net a piece."""
    lines = []
    transistor = resistor = net = 0
    for side, count in TIES.items():
        for piece in range(pieces(side, rows, columns)):
            emitter = f"DE{net}"
            net += 1
            lines.append(f"* {side.replace('_', ' ')} piece {piece}")
            for _ in range(count):
                lines.append(f"XDQ{transistor} AVSS AVSS {emitter} AVSS npn13G2 Nx=1")
                transistor += 1
            if side in LEG_TIES:
                heads = [emitter] + [f"{emitter}_{index}" for index in range(1, SEGMENTS)]
                for first, second in zip(heads, heads[1:] + ["AVSS"]):
                    lines.append(f"XDR{resistor} {first} {second} AVSS {SEGMENT}")
                    resistor += 1
            else:
                lines.append(f"XDR{resistor} {emitter} AVSS AVSS {ROW_TIE}")
                resistor += 1
    head = (f"* dummies: {transistor} npn13G2 off, their emitters on AVSS through {resistor} "
            f"rppd")
    return [head] + lines


def shorted_lines(rows, columns):
    """The dummy segments with both heads on AVSS."""
    count = sum(segments * pieces(side, rows, columns) for side, segments in SHORTED.items())
    lines = [f"* shorted dummies: {count} rppd segments, both heads on AVSS"]
    lines += [f"XDS{index} AVSS AVSS AVSS {SEGMENT}" for index in range(count)]
    return lines


def unary_array(layout_order, name="unary_array", shorted=False):
    """SPICE lines of the array: a unary cell per sequence number and the bank in the hole."""
    if len(layout_order.outline.holes) != 1:
        raise placement.PlacementError(f"the bank needs one hole, the outline has "
                                       f"{len(layout_order.outline.holes)}")
    ranked = sorted(layout_order.numbers.items(), key=lambda item: item[1])
    bits = [f"B{bit}" for bit in range(4)] + [f"BB{bit}" for bit in range(4)]
    ports = ["IOUTP", "IOUTN"]
    for _, number in ranked:
        ports += [f"D{number}", f"DB{number}"]
    ports += bits + ["VB0", "VBCAS", "AVSS"]

    lines = [".include unary_cell.spice", ".include binary_bank.spice",
             f".subckt {name} " + wrap(ports)]
    for (row, column), number in ranked:
        lines.append(f"* sequence {number} at row {row} column {column}")
        lines.append(f"X{number} IOUTP IOUTN D{number} DB{number} VB0 VBCAS AVSS unary_cell")
    (row, column), = layout_order.outline.holes
    lines.append(f"* binary bank at row {row} column {column}")
    lines.append("Xbank IOUTP IOUTN " + " ".join(bits) + " VB0 VBCAS AVSS binary_bank")
    rows, columns = layout_order.outline.rows, layout_order.outline.columns
    lines += tie_lines(rows, columns)
    if shorted:
        lines += shorted_lines(rows, columns)
    lines.append(f".ends {name}")
    return lines


def block(layout_order):
    """SPICE lines of dac10_msb: the routed array, the bias block and the decoupling."""
    numbers = sorted(layout_order.numbers.values())
    switches = [name for number in numbers for name in (f"D{number}", f"DB{number}")]
    switches += [f"B{bit}" for bit in range(4)] + [f"BB{bit}" for bit in range(4)]
    ports = ["AVDD", "AVSS", "IREF", "IOUTP", "IOUTN"] + switches
    return [".include routed_array.spice", ".include bias.spice", ".include decoupling.spice",
            ".subckt dac10_msb " + wrap(ports),
            "Xarray " + wrap(["IOUTP", "IOUTN"] + switches + ["VB0", "VBCAS", "AVSS",
                                                              "routed_array"]),
            "Xbias IREF VB0 VBCAS AVDD AVSS bias",
            "Xdecoupling VB0 VBCAS AVSS decoupling",
            ".ends dac10_msb"]


def wrap(words, width=90):
    """Join words into SPICE continuation lines."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Write the unary array's schematic")
    parser.add_argument("--placement", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--name", default="unary_array")
    parser.add_argument("--dummies", action="store_true",
                        help="list the shorted dummies too, for LVS decks that keep them")
    options = parser.parse_args(argv)

    try:
        layout_order = placement.read(options.placement)
        if options.name == "dac10_msb":
            lines = block(layout_order)
        else:
            lines = unary_array(layout_order, options.name, shorted=options.dummies)
    except placement.PlacementError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    title = (f"* generated by {GENERATOR} from {options.placement}: "
             f"python -m {GENERATOR} --placement {options.placement} --name {options.name}"
             + (" --dummies" if options.dummies else ""))
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    about = ("the routed array, the bias block and the decoupling of VB0 and VBCAS"
             if options.name == "dac10_msb" else "63 unary cells in switching order and the "
             "binary bank; the dummies carry no current")
    out.write_text("\n".join([title, f"* {options.name}: {about}"] + lines) + "\n")
    print(f"schematic: wrote {out} ({len(layout_order.numbers)} unary cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
