"""Shared test helpers"""

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def raw_text(names, rows, plotname="Transient Analysis", flags="real"):
    lines = [
        "Title: * test",
        "Date: today",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{j}\t{name}\tvoltage" for j, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{float(row[0])!r}")
        lines += [f"\t{float(value)!r}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def make_raw():
    return raw_text


@pytest.fixture
def write_raw(tmp_path):
    def write(name, names, rows, **header):
        path = tmp_path / name
        path.write_text(raw_text(names, rows, **header))
        return path
    return write
