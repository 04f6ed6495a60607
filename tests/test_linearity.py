"""Static linearity tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rumgrid.measure import MeasureError
from rumgrid.measure.linearity import (CARRY_CODES, carry_gap, figures, levels, main,
                                       read_currents, read_measured)

ROOT = Path(__file__).resolve().parent.parent
JUDGED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
UA = 1e-6
BITS = np.array([1.0, 2.0, 4.0, 8.0])


def ideal_unary():
    return np.full(63, 16.0)


def spread_unary():
    return 16.0 * (1 + 0.01 * np.sin(np.arange(63)))


def currents_lines(unary, bits):
    lines = ["name,amps"]
    lines += [f"U{number},{float(amps)!r}" for number, amps in enumerate(unary, 1)]
    lines += [f"B{bit},{float(amps)!r}" for bit, amps in enumerate(bits)]
    return lines


def measured_lines(values):
    return ["code,amps"] + [f"{code},{float(amps)!r}" for code, amps in zip(CARRY_CODES, values)]


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def printed(capsys):
    out = capsys.readouterr().out
    return {match.group(1): float(match.group(2))
            for match in map(JUDGED.match, out.splitlines()) if match}


# Endpoint INL and DNL, known by hand

def test_hand_calculation():
    unary = ideal_unary()
    unary[0] = 15.84

    # Codes 16 and up sit 0.16 uA low, the top at 1022.84 uA
    lsb = (1023 - 0.16) / 1023
    inl = (-0.16 + 0.16 * 16 / 1023) / lsb
    dnl = 0.84 / lsb - 1

    result = figures(levels(unary * UA, BITS * UA))
    assert result["inl_lsb"] == pytest.approx(abs(inl), rel=1e-9)
    assert result["inl_code"] == 16
    assert result["dnl_lsb"] == pytest.approx(abs(dnl), rel=1e-9)
    assert result["dnl_code"] == 16
    assert result["ifs_ma"] == pytest.approx(1022.84e-3, rel=1e-12)


def test_ideal_array():
    result = figures(levels(ideal_unary() * UA, BITS * UA))
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["ifs_ma"] == pytest.approx(1.023, rel=1e-12)


def test_levels_follow_the_code():
    unary = spread_unary()
    output = levels(unary, BITS)
    assert output[0] == 0
    assert output[16 * 5 + 0b1010] == pytest.approx(unary[:5].sum() + 2 + 8, rel=1e-12)
    assert output[1023] == pytest.approx(unary.sum() + 15, rel=1e-12)


# Just either side of 0.5 LSB

@pytest.mark.parametrize("target", [0.501, 0.499])
def test_half_lsb_edge(tmp_path, capsys, target):
    # Cell 31 high by d: codes from 496 rise by d, LSB' = (1023 + d) / 1023, so
    # INL(496) = 527 d / (1023 + d) and INL(495) = -495 d / (1023 + d)
    high = target * 1023 / (527 - target)
    unary = ideal_unary()
    unary[30] += high
    expected = 527 * high / (1023 + high)
    assert expected == pytest.approx(target, rel=1e-12)

    result = figures(levels(unary * UA, BITS * UA))
    assert result["inl_lsb"] == pytest.approx(expected, rel=1e-9)
    assert result["inl_code"] == 496

    path = write(tmp_path / "currents.csv", currents_lines(unary * UA, BITS * UA))
    assert main([str(path)]) == 0
    figure = printed(capsys)["inl_lsb"]
    assert (figure > 0.5) == (target > 0.5)
    assert figure == pytest.approx(expected, rel=1e-5)


# Largest magnitude with either sign

@pytest.mark.parametrize("up, down, code", [(0.4, 0.2, 300), (0.2, 0.4, 700)])
def test_inl_largest_magnitude(up, down, code):
    output = np.arange(1024.0)
    output[300] += up
    output[700] -= down
    result = figures(output)
    assert result["inl_lsb"] == pytest.approx(0.4, rel=1e-9)
    assert result["inl_code"] == code


@pytest.mark.parametrize("steps, code", [
    ({200: 1.3, 201: 0.9, 202: 0.9, 203: 0.9}, 200),
    ({200: 1.1, 201: 1.1, 202: 1.1, 203: 0.7}, 203),
])
def test_dnl_largest_magnitude(steps, code):
    # Steps into codes 200..203 sum to 4, so the endpoints stay ideal
    widths = np.ones(1023)
    for upper, width in steps.items():
        widths[upper - 1] = width
    result = figures(np.concatenate(([0.0], np.cumsum(widths))))
    assert result["dnl_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert result["dnl_code"] == code


@pytest.mark.parametrize("output", [[1.0], [0.0, np.nan, 2.0], [2.0, 1.0, 0.0], [1.0, 1.0]])
def test_bad_levels_fail(output):
    with pytest.raises(MeasureError):
        figures(np.array(output))


# Carry gap

@pytest.mark.parametrize("offsets, gap, u", [
    ({32: 0.03, 10: -0.02}, 0.03, 32),
    ({32: 0.02, 10: -0.03}, 0.03, 10),
])
def test_carry_gap(offsets, gap, u):
    unary = spread_unary() * UA
    bits = BITS * (1 + np.array([0.01, -0.02, 0.005, 0.003])) * UA
    loop = levels(unary, bits)
    lsb = (loop[-1] - loop[0]) / 1023

    # Move the upper code of each pair by its offset
    measured = loop[CARRY_CODES]
    for pair, offset in offsets.items():
        measured[2 * pair - 1] += offset * lsb
    assert carry_gap(measured, unary, bits) == (pytest.approx(gap, rel=1e-9), u)


def test_measured_file_round_trip(tmp_path):
    values = levels(spread_unary() * UA, BITS * UA)[CARRY_CODES]
    path = write(tmp_path / "measured.csv", measured_lines(values))
    assert np.array_equal(read_measured(path), values)


def swap_first_pair(lines):
    lines[1], lines[2] = lines[2], lines[1]


def drop_code(lines):
    del lines[40]


def garble(lines):
    lines[7] = lines[7].split(",")[0] + ",1.2.3e-4"


def repeat_code(lines):
    lines[9] = lines[8]


def extra_code(lines):
    lines.append("1009,1e-3")


def not_finite(lines):
    lines[5] = lines[5].split(",")[0] + ",nan"


@pytest.mark.parametrize("damage, message", [
    (swap_first_pair, "wrong order"),
    (drop_code, "missing"),
    (garble, "not a number"),
    (repeat_code, "twice"),
    (extra_code, "not 16u-1 or 16u"),
    (not_finite, "not finite"),
])
def test_bad_measured_file_fails(tmp_path, damage, message):
    lines = measured_lines(levels(spread_unary() * UA, BITS * UA)[CARRY_CODES])
    damage(lines)
    path = write(tmp_path / "measured.csv", lines)
    with pytest.raises(MeasureError, match=message):
        read_measured(path)


def test_missing_measured_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_measured(tmp_path / "absent.csv")


# Currents file

def test_row_order_does_not_matter(tmp_path):
    unary = spread_unary() * UA
    lines = currents_lines(unary, BITS * UA)
    path = write(tmp_path / "currents.csv", lines[:1] + lines[:0:-1])
    read_unary, read_bits = read_currents(path)
    assert np.array_equal(read_unary, unary)
    assert np.array_equal(read_bits, BITS * UA)


def set_row(name, amps):
    def damage(lines):
        lines[:] = [f"{name},{amps}" if line.startswith(f"{name},") else line for line in lines]
    return damage


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines.clear(), "empty file"),
    (lambda lines: lines.__setitem__(0, "name,current"), "header"),
    (lambda lines: lines.append("U5,1.6e-05"), "U5 is listed twice"),
    (lambda lines: lines.pop(), "no current for B3"),
    (lambda lines: lines.append("U64,1.6e-05"), "'U64' is none of"),
    (set_row("U12", "16u"), "not a number"),
    (set_row("B1", "0"), "not positive"),
    (set_row("U40", "inf"), "not finite"),
], ids=["empty", "header", "duplicate", "missing", "unknown", "garbled", "zero", "infinite"])
def test_bad_currents_file_fails(tmp_path, capsys, damage, message):
    lines = currents_lines(ideal_unary() * UA, BITS * UA)
    damage(lines)
    path = write(tmp_path / "currents.csv", lines)
    assert main([str(path)]) == 1
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and err.startswith("linearity: error:")
    assert str(path) in err and message in err


def test_missing_currents_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.csv"
    assert main([str(path)]) == 1
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and f"{path}: cannot read" in err


# Command line

def test_command_line(tmp_path):
    unary = spread_unary() * UA
    currents = write(tmp_path / "currents.csv", currents_lines(unary, BITS * UA))
    measured = write(tmp_path / "measured.csv",
                     measured_lines(levels(unary, BITS * UA)[CARRY_CODES]))
    curve = tmp_path / "curve.csv"
    result = subprocess.run(
        [sys.executable, "-m", "rumgrid.measure.linearity", currents, "--carry", measured,
         "--curve", curve],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr

    # Every line is progress or a figure
    lines = result.stdout.splitlines()
    judged = [JUDGED.match(line) for line in lines if not line.startswith("linearity: ")]
    assert all(judged), lines
    assert [match.group(1) for match in judged] == [
        "inl_lsb", "inl_code", "dnl_lsb", "dnl_code", "ifs_ma", "carry_gap_lsb", "carry_gap_u"]
    values = {match.group(1): float(match.group(2)) for match in judged}
    expected = figures(levels(unary, BITS * UA))
    for name in ("inl_lsb", "dnl_lsb", "ifs_ma"):
        assert values[name] == pytest.approx(expected[name], rel=1e-5)
    assert values["inl_code"] == expected["inl_code"]
    assert values["carry_gap_lsb"] == pytest.approx(0, abs=1e-6)

    # Check the curve file
    text = curve.read_text().splitlines()
    assert text[0] == "# written by rumgrid.measure.linearity"
    assert text[1] == "code,level_a,inl_lsb,dnl_lsb"
    assert len(text) == 2 + 1024
    assert text[2].split(",")[0::3] == ["0", "0"]
    assert [int(line.split(",")[0]) for line in text[2:]] == list(range(1024))


def test_curve_plot_refuses_a_short_curve(tmp_path):
    from rumgrid.linearity_plot import read_curve
    curve = tmp_path / "curve.csv"
    curve.write_text("code,level_a,inl_lsb,dnl_lsb\n0,0,0,0\n1,1e-6,0,0\n")
    with pytest.raises(MeasureError, match="codes 0 to 1023"):
        read_curve(curve)
    curve.write_text("code,level_a,inl_lsb,dnl_lsb\n0,0,x,0\n")
    with pytest.raises(MeasureError):
        read_curve(curve)
    print("short and garbled curves: refused")
