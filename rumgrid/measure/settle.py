"""Step settling time"""

import sys
from fractions import Fraction

import numpy as np

from rumgrid.measure import ArgumentParser, MeasureError, window
from rumgrid.measure.rawfile import read_raw


def settling_time(t, y, start, initial, final, fraction=1 / 32, end=None):
    if not 0 < fraction < 1:
        raise MeasureError(f"band fraction {fraction} is not between 0 and 1")
    if final == initial:
        raise MeasureError(f"final value equals initial value ({final}); no step to settle")
    times, values = window(t, y, start, end)
    end = times[-1]

    band = fraction * abs(final - initial)
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasureError(f"still outside the band at {end:g} s: {values[-1]:g} against "
                           f"{final:g} +- {band:g}; it never settled")
    if not outside.any():
        raise MeasureError(f"already within the band of {final:g} at the edge {start:g} s; "
                           f"no step seen")

    # Interpolate the last entry into the band
    i = int(np.flatnonzero(outside)[-1])
    limit = final + band if values[i] > final else final - band
    share = (limit - values[i]) / (values[i + 1] - values[i])
    crossing = times[i] + share * (times[i + 1] - times[i])
    return crossing - start


def parse_fraction(text):
    try:
        value = float(Fraction(text))
    except (ValueError, ZeroDivisionError):
        raise MeasureError(f"band fraction {text!r} is not a number or a ratio") from None
    return value


def parse_edges(text):
    try:
        edges = [float(part) for part in text.split(",")]
    except ValueError:
        raise MeasureError(f"edges {text!r} are not comma-separated times") from None
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError(f"edges {text!r} are not increasing")
    return edges


def find_plot(path, signal, points=None):
    plots = [plot for plot in read_raw(path) if signal in plot.vectors]
    if points is None:
        plots = [plot for plot in plots if "time" in plot.vectors]
    if len(plots) != 1:
        what = "transient plot" if points is None else "plot"
        raise MeasureError(f"{path}: {len(plots)} {what}s with vector {signal}, need exactly one")
    plot = plots[0]
    if points is not None and plot.points != points:
        raise MeasureError(f"{path}: plot {plot.name!r} has {plot.points} points, "
                           f"expected {points}")
    return plot


def measure_edges(tran, signal, low, high, edges, fraction, report=None):
    signal = signal.lower()
    plot = find_plot(tran, signal)
    levels = [float(find_plot(path, signal, points=1).vectors[signal][0]) for path in (low, high)]
    t = plot.vectors["time"]
    y = plot.vectors[signal]

    # Alternate rising and falling edges
    results = []
    for index, start in enumerate(edges):
        initial, final = levels if index % 2 == 0 else levels[::-1]
        end = edges[index + 1] if index + 1 < len(edges) else None
        direction = "rise" if index % 2 == 0 else "fall"
        if report:
            report(f"edge {index + 1} ({direction}) at {start:g} s from {initial:g} "
                   f"to {final:g}, band {fraction:g} of the step")
        results.append(settling_time(t, y, start, initial, final, fraction, end))
    return results


def main(argv=None):
    parser = ArgumentParser(prog="python3 -m rumgrid.measure.settle")
    parser.add_argument("--tran", required=True, help="transient raw file")
    parser.add_argument("--signal", required=True, help="vector name")
    parser.add_argument("--low", required=True, help="operating point raw file, low level")
    parser.add_argument("--high", required=True, help="operating point raw file, high level")
    parser.add_argument("--edges", required=True,
                        help="comma-separated edge start times in s, first one rising")
    parser.add_argument("--fraction", default="1/32", help="band as a fraction of the step")
    try:
        args = parser.parse_args(argv)
        times = measure_edges(args.tran, args.signal, args.low, args.high,
                              parse_edges(args.edges), parse_fraction(args.fraction),
                              report=lambda text: print(f"settle: {text}", flush=True))
    except MeasureError as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 1

    for time in times:
        print(f"t_settle_ns = {time * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
