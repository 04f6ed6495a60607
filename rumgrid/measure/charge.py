"""Node excursion and injected charge on a switch edge"""

import re

import numpy as np

from rumgrid.measure import MeasureError, window

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def excursion(t, y, start, end):
    """Largest move of y from its value at `start`, signed, and the time it is reached."""
    times, values = window(t, y, start, end)
    moves = values - values[0]
    index = int(np.argmax(np.abs(moves)))
    return float(moves[index]), float(times[index])


def peak_charge(t, i, start, end):
    """Largest running integral of i minus its value at `start`, signed, and its time."""
    times, values = window(t, i, start, end)
    steps = np.diff(times) * (values[1:] + values[:-1] - 2 * values[0]) / 2
    running = np.concatenate(([0.0], np.cumsum(steps)))
    index = int(np.argmax(np.abs(running)))
    return float(running[index]), float(times[index])


def value(text):
    """A SPICE number such as 1.2e-15, 3.4f or 0.5p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e6
    if suffix and suffix[0] in SCALE:
        return number * SCALE[suffix[0]]
    if suffix:
        raise MeasureError(f"{text!r} has an unknown scale {suffix!r}")
    return number


def capacitors(text):
    """(first net, second net, farads) of every capacitor line, nets in lower case."""
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise MeasureError(f"capacitor line {line!r} has no value")
        yield fields[1].lower(), fields[2].lower(), value(fields[3])


def coupling(text, first, second):
    """Sum of the capacitors between two nets of a netlist, in farads."""
    first, second = first.lower(), second.lower()
    total = 0.0
    seen = False
    for one, other, farads in capacitors(text):
        seen = seen or bool({first, second} & {one, other})
        if {one, other} == {first, second}:
            total += farads
    if not seen:
        raise MeasureError(f"no capacitor touches {first} or {second}")
    return total


def net_capacitance(text, net):
    """Sum of every capacitor with one end on a net, in farads."""
    net = net.lower()
    total = 0.0
    seen = False
    for one, other, farads in capacitors(text):
        if [one, other].count(net) == 1:
            total += farads
            seen = True
    if not seen:
        raise MeasureError(f"no capacitor touches {net}")
    return total


def slewed_dip(swing, edge, slew):
    """Dip of an emitter-follower node under two crossing ramps of `swing` over `edge`.

    The higher base falls at swing/edge to the crossing and rises again. The
    common emitters follow it down only as fast as their current source
    discharges them (`slew`, V/s), so they bottom out where the rising base
    catches up. A node that keeps up dips half the swing.
    """
    if not (swing > 0 and edge > 0 and slew > 0):
        raise MeasureError(f"swing {swing}, edge {edge} and slew {slew} must be positive")
    rate = swing / edge
    if slew >= rate:
        return swing / 2
    return slew * rate * edge / (rate + slew)
