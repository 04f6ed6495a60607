"""ngspice ASCII raw files"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rumgrid.measure import MeasureError

HEADER_KEYS = (
    "title",
    "date",
    "command",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
    "option",
)


class RawFileError(MeasureError):
    """A raw file that cannot be read as ngspice ASCII."""


@dataclass
class Plot:
    title: str
    name: str
    vectors: dict

    @property
    def points(self):
        return len(next(iter(self.vectors.values())))


def read_raw(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8", errors="replace")
    except OSError as error:
        raise RawFileError(f"{path}: cannot read: {error.strerror or error}") from None
    return parse_raw(text, str(path))


def parse_raw(text, source="<raw>"):
    lines = text.splitlines()
    plots = []
    cursor = skip_blank(lines, 0)
    while cursor < len(lines):
        plot, cursor = parse_plot(lines, cursor, source)
        plots.append(plot)
        cursor = skip_blank(lines, cursor)
    if not plots:
        raise RawFileError(f"{source}: empty, no plot")

    # Refuse a file without a final line end: a cut inside the last value still reads as a number
    if not text.endswith(("\n", "\r")):
        raise RawFileError(f"{source}: truncated: no line end after the last value")
    return plots


def skip_blank(lines, cursor):
    while cursor < len(lines) and not lines[cursor].strip():
        cursor += 1
    return cursor


def error(source, index, message):
    return RawFileError(f"{source}:{index + 1}: {message}")


def parse_plot(lines, cursor, source):
    header, cursor = parse_header(lines, cursor, source)
    names, cursor = parse_variables(lines, cursor, source, header["variables"])
    values, cursor = parse_values(lines, cursor, source, header["variables"], header["points"])
    vectors = {name: values[:, j].copy() for j, name in enumerate(names)}
    return Plot(title=header["title"], name=header["plotname"], vectors=vectors), cursor


def parse_header(lines, cursor, source):
    if not lines[cursor].startswith("Title:"):
        raise error(source, cursor, f"expected 'Title:', found {lines[cursor].strip()[:40]!r}")
    fields = {}

    # Read key-value lines up to Variables
    while True:
        if cursor >= len(lines):
            raise error(source, cursor - 1, "file ends inside a plot header")
        line = lines[cursor]
        if line.strip() == "Variables:":
            cursor += 1
            break
        if line.strip() in ("Binary:", "Values:"):
            raise error(source, cursor, f"'{line.strip()}' before 'Variables:'")
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise error(source, cursor, f"unexpected header line {line.strip()[:40]!r}")
        if key in fields:
            raise error(source, cursor, f"'{key}' given twice in one plot")
        fields[key] = value.strip()
        cursor += 1

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise error(source, cursor - 1, f"plot header has no '{key}'")

    # Accept only real data
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise error(source, cursor - 1,
                    f"complex data in plot {fields['plotname']!r} is not supported")
    if "real" not in flags or any(flag not in ("real", "padded") for flag in flags):
        raise error(source, cursor - 1, f"unsupported flags {fields['flags']!r}")

    return {
        "title": fields["title"],
        "plotname": fields["plotname"],
        "variables": parse_count(fields["no. variables"], "No. Variables", source, cursor),
        "points": parse_count(fields["no. points"], "No. Points", source, cursor),
    }, cursor


def parse_count(text, label, source, cursor):
    try:
        count = int(text)
    except ValueError:
        raise error(source, cursor - 1, f"{label} is not an integer: {text!r}") from None
    if count < 1:
        raise error(source, cursor - 1, f"{label} is {count}")
    return count


def parse_variables(lines, cursor, source, count):
    names = []
    for index in range(count):
        if cursor >= len(lines):
            raise error(source, cursor - 1, f"file ends after {index} of {count} variables")
        fields = lines[cursor].split()
        if len(fields) < 3 or fields[0] != str(index):
            raise error(source, cursor, f"expected variable {index} as '<index> <name> <type>', "
                 f"found {lines[cursor].strip()[:40]!r}")
        name = fields[1].lower()
        if name in names:
            raise error(source, cursor, f"variable {name!r} given twice")
        names.append(name)
        cursor += 1

    if cursor >= len(lines):
        raise error(source, cursor - 1, "file ends before 'Values:'")
    if lines[cursor].strip() == "Binary:":
        raise error(source, cursor, "binary raw file; write it after 'set filetype=ascii'")
    if lines[cursor].strip() != "Values:":
        raise error(source, cursor, f"expected 'Values:' after {count} variables, "
             f"found {lines[cursor].strip()[:40]!r}")
    return names, cursor + 1


def parse_values(lines, cursor, source, variables, points):
    values = np.empty((points, variables))
    for point in range(points):
        cursor = skip_blank(lines, cursor)
        for j in range(variables):
            if cursor >= len(lines):
                raise error(source, cursor - 1,
                            f"truncated: file ends in point {point} of {points}")
            fields = lines[cursor].split()

            # Check the point index on its first line
            if j == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise error(source, cursor, f"expected point {point} as '<index> <value>', "
                         f"found {lines[cursor].strip()[:40]!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise error(source, cursor, f"expected one value of point {point}, "
                         f"found {lines[cursor].strip()[:40]!r}")
                text = fields[0]

            values[point, j] = parse_value(text, source, cursor)
            cursor += 1
    return values, cursor


def parse_value(text, source, cursor):
    try:
        value = float(text)
    except ValueError:
        raise error(source, cursor, f"not a number: {text[:40]!r}") from None
    if not math.isfinite(value):
        raise error(source, cursor, f"non-finite value {text!r}")
    return value
