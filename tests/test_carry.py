"""Carry sweep of dac10_msb: its drive, its sweep file and the gap"""

import re

import numpy as np
import pytest

from rumgrid.benches import carry
from rumgrid.benches.block_op import BenchError
from rumgrid.measure.linearity import CARRY_CODES, carry_gap, levels

UA = 1e-6
BITS = np.array([1.0, 2.0, 4.0, 8.0]) * UA
CELL = re.compile(r"^BSD(\d+) SD\1 0 V = \(time > ([\d.]+) && time < ([\d.]+)\) "
                  r"\? \{vh\} : \{vl\}$")
BIT = re.compile(r"^BSB(\d) SB\1 0 V = \(time < ([\d.]+)\) \? \{vh\} : \{vl\}$")


def test_points_visit_every_carry_code_once():
    codes = [carry.point_code(point) for point in range(carry.POINTS)]
    assert sorted(codes) == sorted(CARRY_CODES)
    assert codes[:2] == [15, 31] and codes[62:65] == [1007, 1008, 992] and codes[-1] == 16


def test_drive_applies_each_point_code():
    lines = carry.drive()
    cells = {int(m.group(1)): (float(m.group(2)), float(m.group(3)))
             for m in map(CELL.match, lines) if m}
    bits = {int(m.group(1)): float(m.group(2)) for m in map(BIT.match, lines) if m}
    assert sorted(cells) == list(range(1, 64)) and sorted(bits) == [0, 1, 2, 3]

    # Each point's switches on their D side add up to its code
    for point in range(carry.POINTS):
        on = [k for k, (low, high) in cells.items() if low < point < high]
        assert on == list(range(1, len(on) + 1))
        code = 16 * len(on) + sum(1 << bit for bit, high in bits.items() if point < high)
        assert code == carry.point_code(point)

    # Every complement line is driven the other way, and every pin through rdrive
    assert sum(line.endswith("? {vl} : {vh}") for line in lines) == 67
    assert sum(line.endswith(" {rdrive}") for line in lines) == 134


def sweep_text(values, lag=True, rows=None):
    """The wrdata file of the sweep, each point solved with the code of TNOW."""
    by_code = dict(zip(CARRY_CODES, values))
    lines = [" v-sweep         i(vsp)          v(tnow)"]
    for point in range(carry.POINTS + 1) if rows is None else rows:
        now = max(point - 1, 0) if lag else min(point, carry.POINTS - 1)
        lines.append(f" {point:.8e}  {by_code[carry.point_code(now)]:.8e}  {now:.8e}")
    return "\n".join(lines) + "\n"


def loop_values():
    unary = 16.0 * (1 + 0.01 * np.sin(np.arange(63))) * UA
    return unary, levels(unary, BITS)[CARRY_CODES]


@pytest.mark.parametrize("lag", [True, False])
def test_sweep_file_read_in_code_order(tmp_path, lag):
    _, values = loop_values()
    path = tmp_path / "carry.txt"
    path.write_text(sweep_text(values, lag=lag, rows=range(carry.POINTS, -1, -1)))
    assert np.allclose(carry.read_sweep(path), values, rtol=1e-8)


def test_one_code_twice_must_agree(tmp_path):
    _, values = loop_values()
    lines = sweep_text(values).splitlines()

    # Rows 1 and 2 (sweep points 0 and 1) are both code 15
    fields = lines[2].split()
    lines[2] = f" {fields[0]}  {float(fields[1]) * (1 + 3e-5):.8e}  {fields[2]}"
    path = tmp_path / "carry.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="code 15 gave"):
        carry.read_sweep(path)


def damage_header(text):
    return text.replace("v(tnow)", "v(idx)")


def drop_point(text):
    lines = text.splitlines()
    del lines[40]
    return "\n".join(lines) + "\n"


def set_field(row, column, value):
    def damage(text):
        lines = text.splitlines()
        fields = lines[row].split()
        fields[column] = value
        lines[row] = " " + "  ".join(fields)
        return "\n".join(lines) + "\n"
    return damage


def short_row(text):
    lines = text.splitlines()
    lines[9] = " ".join(lines[9].split()[:2])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("damage, message", [
    (damage_header, "first line"),
    (drop_point, "missing"),
    (set_field(7, 1, "1.2.3e-4"), "not three numbers"),
    (set_field(3, 2, "2.5"), "not a point"),
    (short_row, "2 fields"),
    (set_field(5, 1, "nan"), "not finite"),
    (lambda text: "", "first line"),
])
def test_bad_sweep_file_fails(tmp_path, damage, message):
    _, values = loop_values()
    path = tmp_path / "carry.txt"
    path.write_text(damage(sweep_text(values)))
    with pytest.raises(BenchError, match=message):
        carry.read_sweep(path)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        carry.read_sweep(tmp_path / "carry.txt")


@pytest.mark.parametrize("offset, past", [(0.0999, False), (0.1001, True)])
def test_gap_either_side_of_the_limit(tmp_path, offset, past):
    unary, values = loop_values()
    loop = levels(unary, BITS)
    lsb = (loop[-1] - loop[0]) / 1023

    # Code 512 (pair 32) lands offset LSB above the loop, read back through the file
    values = values.copy()
    values[2 * 32 - 1] += offset * lsb
    path = tmp_path / "carry.txt"
    path.write_text(sweep_text(values))
    gap, pair = carry_gap(carry.read_sweep(path), unary, BITS)
    assert pair == 32
    assert (gap > 0.1) == past
    assert gap == pytest.approx(offset, rel=1e-4)


def test_deck_refuses_a_sample():
    header = ".lib /kit/cornerHBT.lib hbt_typ_mismatch\n.temp 27\n"
    with pytest.raises(BenchError, match="mismatch"):
        carry.write_deck(header, "/tmp/none.spice")


def test_deck_sweeps_every_point():
    deck = carry.write_deck("* tt\n.temp 27\n", "/tmp/none.spice")
    assert "\ndc vidx 0 126 1\n" in deck and "\nBTNOW TNOW 0 V = time\n" in deck
    assert "wrdata carry.txt i(vsp) v(tnow)" in deck and "rusage totiter" in deck

    # Eight digits of 2 mA would leave 5e-6 LSB of resolution
    assert "\nset numdgt=12\n" in deck
    assert deck.count("\nBSD") == 126 and "XBLOCK AVDD 0 IREF IOUTP IOUTN D1 DB1" in deck


@pytest.mark.parametrize("code, cells, bits", [(511, 31, 15), (512, 32, 0), (1023, 63, 15)])
def test_code_drive(code, cells, bits):
    lines = carry.code_drive(code)
    high = {line.split()[2] for line in lines if line.startswith("R") and line.split()[1] == "HI"}
    assert high == ({f"D{k}" for k in range(1, cells + 1)}
                    | {f"DB{k}" for k in range(cells + 1, 64)}
                    | {f"B{bit}" for bit in range(4) if bits >> bit & 1}
                    | {f"BB{bit}" for bit in range(4) if not bits >> bit & 1})
    assert len(lines) == 2 + 134


def test_code_drive_refuses_a_code_out_of_range():
    with pytest.raises(BenchError, match="outside"):
        carry.code_drive(1024)
