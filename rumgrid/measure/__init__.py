"""Simulation measurements"""

import argparse

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made."""


class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def window(t, y, start, end=None):
    """Samples of a record from `start` to `end` (its last time if None), ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasureError(f"time and signal must be equal 1-D arrays of 2 or more points, "
                           f"got {t.shape} and {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("time or signal holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    if end is None:
        end = t[-1]
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"window {start:g} s to {end:g} s is not inside the record "
                           f"{t[0]:g} s to {t[-1]:g} s")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return times, values
