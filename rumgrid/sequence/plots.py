"""Switching order pictures"""

import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import Rectangle

from rumgrid.sequence import bound, cases, fields, inl, placement, rowcol

PROGRAM = "rumgrid.sequence.plots"
PLACED_CASE = "dac10_msb"
HOLE_LABELS = {"dac10_msb": "bank"}
INL_FIELDS = (
    ("linear field 0.1x", fields.linear(0.1, 0.0)),
    ("linear field 0.1y", fields.linear(0.0, 0.1)),
    ("quadratic field 0.01(x² + y²)", fields.quadratic()),
)

# Longest side of the drawn array, and left, bottom, right, top margins, in inches
ARRAY_INCHES = 9.0
MARGIN_INCHES = (0.8, 0.6, 0.3, 0.5)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    print(f"plots: wrote {path}", flush=True)
    return path


def draw_array(outline, order, path, title, hole_label=""):
    """Slots to scale, each with its sequence number."""
    numbers = placement.slot_numbers(outline, order)
    count = len(outline.sources)
    width = outline.columns * outline.width
    height = outline.rows * outline.height
    scale = ARRAY_INCHES / max(width, height)

    # Size the figure so one unit cell is `scale` inches
    left, bottom, right, top = MARGIN_INCHES
    size = (width * scale + left + right, height * scale + bottom + top)
    figure = Figure(figsize=size, dpi=150)
    FigureCanvasAgg(figure)
    axes = figure.add_axes([left / size[0], bottom / size[1],
                            width * scale / size[0], height * scale / size[1]])

    # Fit the longest number inside one slot
    digits = max(len(str(count)), len(hole_label))
    slot_points = (outline.width * scale * 72, outline.height * scale * 72)
    font = min(0.45 * slot_points[1], 0.8 * slot_points[0] / (0.6 * digits), 14.0)

    # Draw slots, shaded by sequence number, and holes
    shades = colormaps["Blues"]
    for row in range(outline.rows):
        for column in range(outline.columns):
            x, y = outline.centre(row, column)
            corner = (x - outline.width / 2, y - outline.height / 2)
            if (row, column) in outline.holes:
                axes.add_patch(Rectangle(corner, outline.width, outline.height, facecolor="0.85",
                                         edgecolor="0.3", hatch="//", linewidth=0.5))
                if hole_label:
                    axes.text(x, y, hole_label, ha="center", va="center", fontsize=font,
                              backgroundcolor="0.85")
                continue
            number = numbers[(row, column)]
            shade = shades(0.1 + 0.45 * (number - 1) / max(count - 1, 1))
            axes.add_patch(Rectangle(corner, outline.width, outline.height, facecolor=shade,
                                     edgecolor="0.3", linewidth=0.5))
            axes.text(x, y, str(number), ha="center", va="center", fontsize=font)

    axes.set_xlim(-width / 2, width / 2)
    axes.set_ylim(-height / 2, height / 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x, unit cells")
    axes.set_ylabel("y, unit cells")
    axes.set_title(title)
    return save(figure, path)


def draw_inl(outline, order, path, title):
    """INL of the order and of the row-column order in each field, with equation 2."""
    orders = (("balanced", order), ("row-column", rowcol.generate(outline)))
    codes = np.arange(1, len(outline.sources) + 1)
    figure = Figure(figsize=(15, 4.5), dpi=150, layout="constrained")
    FigureCanvasAgg(figure)

    # One panel a field
    for axes, (name, field) in zip(figure.subplots(1, len(INL_FIELDS)), INL_FIELDS):
        errors = fields.source_errors(outline, field)
        for label, each in orders:
            axes.plot(codes, inl.curve(errors, each), label=label, linewidth=1.0)
        limit = bound.simple(errors)
        for sign in (1, -1):
            axes.axhline(sign * limit, color="0.3", linestyle="--", linewidth=0.8,
                         label="equation 2 bound" if sign > 0 else None)
        if not errors.any():
            axes.text(0.5, 0.6, "every source error is zero in this field",
                      transform=axes.transAxes, ha="center")
        axes.set_title(name)
        axes.set_xlabel("code k")
        axes.set_ylabel("INL(k), field units")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize="small")

    figure.suptitle(title)
    return save(figure, path)


def draw_case(name, outline, order, seed, folder, source="balanced order"):
    """Both pictures of one case; returns their paths."""
    folder = Path(folder)
    array = draw_array(outline, order, folder / f"{name}_array.png",
                       f"{name}: {source}, seed {seed}", HOLE_LABELS.get(name, ""))
    curves = draw_inl(outline, order, folder / f"{name}_inl.png",
                      f"{name}: INL of the {source} (seed {seed}) and the row-column order")
    return array, curves


def read_placed(path):
    """Order and seed of the placed case from its placement file."""
    placed = placement.read(path)
    expected = cases.CASES[PLACED_CASE].outline
    if placed.outline != expected:
        found = placement.outline_line(placed.outline).removeprefix("# outline ")
        wanted = placement.outline_line(expected).removeprefix("# outline ")
        raise placement.PlacementError(f"{path}: outline {found} is not that of "
                                       f"{PLACED_CASE} ({wanted})")
    return placed.order(), placed.seed


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {PROGRAM}",
                                     description="Draw the array and INL pictures of each case")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--case", action="append", help="case name, repeatable; default all")
    parser.add_argument("--placement", help=f"placement.csv giving the order of {PLACED_CASE}")
    options = parser.parse_args(argv)

    # Check names and the placement before the slow seed search
    names = options.case or list(cases.CASES)
    unknown = [name for name in names if name not in cases.CASES]
    if unknown:
        print(f"plots: error: unknown case {', '.join(unknown)}; known cases are "
              f"{', '.join(cases.CASES)}", file=sys.stderr)
        return 1
    placed = None
    if options.placement:
        try:
            placed = read_placed(options.placement)
        except placement.PlacementError as error:
            print(f"plots: error: {error}", file=sys.stderr)
            return 1

    # Draw each case
    for name in names:
        case = cases.CASES[name]
        if name == PLACED_CASE and placed is not None:
            order, seed = placed
            print(f"plots: {name}, order from {options.placement}", flush=True)
            draw_case(name, case.outline, order, seed, options.out, "placed order")
            continue
        print(f"plots: {name}, best of seeds {case.seeds[0]} to {case.seeds[-1]}", flush=True)
        seed, result = cases.best_order(case)
        draw_case(name, case.outline, result.order, seed, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
