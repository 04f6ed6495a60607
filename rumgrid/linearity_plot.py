"""INL and DNL curves of dac10_msb"""

import argparse
import sys

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from rumgrid.measure import MeasureError
from rumgrid.measure.linearity import read_table


def read_curve(path):
    """Code, INL and DNL columns of a curve written by rumgrid.measure.linearity."""
    rows = read_table(path, ("code", "level_a", "inl_lsb", "dnl_lsb"))
    try:
        table = np.array([[float(field) for field in row] for _, row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape != (1024, 4) or not np.array_equal(table[:, 0], np.arange(1024)):
        raise MeasureError(f"{path}: expected codes 0 to 1023 in order")
    return table[:, 0], table[:, 2], table[:, 3]


def draw(curves, out):
    figure = Figure(figsize=(8, 5.5))
    FigureCanvasAgg(figure)
    inl_axes, dnl_axes = figure.subplots(2, 1, sharex=True)
    for label, (codes, inl, dnl) in curves:
        inl_axes.plot(codes, inl, linewidth=0.8, label=label)
        dnl_axes.plot(codes[1:], dnl[1:], linewidth=0.8, label=label)

    # Mark the limit on both
    for axes, name in ((inl_axes, "INL (LSB)"), (dnl_axes, "DNL (LSB)")):
        axes.axhline(0.5, color="0.5", linestyle="--", linewidth=0.8)
        axes.axhline(-0.5, color="0.5", linestyle="--", linewidth=0.8)
        axes.set_ylabel(name)
        axes.grid(True, linewidth=0.3)
    inl_axes.legend(fontsize=8, ncol=len(curves))
    dnl_axes.set_xlabel("code")
    dnl_axes.set_xlim(0, 1023)
    figure.tight_layout()
    figure.savefig(out, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw INL and DNL against code.")
    parser.add_argument("curves", nargs="+", metavar="LABEL=CURVE.csv")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        curves = []
        for entry in args.curves:
            label, _, path = entry.rpartition("=")
            curves.append((label or path, read_curve(path)))
        draw(curves, args.out)
    except MeasureError as error:
        print(f"linearity_plot: {error}")
        return 1
    print(f"linearity_plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
