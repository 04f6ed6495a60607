"""Settling time tests"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rumgrid.measure import MeasureError
from rumgrid.measure.settle import main, measure_edges, parse_fraction, settling_time

ROOT = Path(__file__).resolve().parent.parent
JUDGED = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$")
TAU = 1e-9
START = 1e-9


def single_pole(t, initial, final, start=START, tau=TAU):
    step = final - (final - initial) * np.exp(-(t - start) / tau)
    return np.where(t < start, initial, step)


# Single pole, known by hand

@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0), (-2e-3, 3e-3)])
def test_single_pole(initial, final):
    t = np.linspace(0, 8e-9, 4001)
    y = single_pole(t, initial, final)
    assert settling_time(t, y, START, initial, final) == pytest.approx(TAU * math.log(32), rel=0.01)


def test_single_pole_finer_band():
    t = np.linspace(0, 12e-9, 6001)
    y = single_pole(t, 0.0, 1.0)
    assert settling_time(t, y, START, 0.0, 1.0, fraction=1 / 64) == pytest.approx(
        TAU * math.log(64), rel=0.01)


def test_coarse_samples_are_interpolated():
    t = np.arange(0, 8.01e-9, 0.25e-9)
    y = single_pole(t, 0.0, 1.0)
    assert settling_time(t, y, START, 0.0, 1.0) == pytest.approx(TAU * math.log(32), rel=0.01)


# Just past the limits

def excursion(end, peak):
    # Step at 1 ns, then a triangle out to peak just before the end
    t = np.array([0.0, 1e-9, 1.1e-9, end - 0.3e-9, end - 0.2e-9, end - 0.1e-9, end])
    y = np.array([0.0, 0.0, 1.0, 1.0, 1.0 + peak, 1.0, 1.0])
    return t, y


def test_late_excursion_is_caught():
    t, y = excursion(5e-9, 0.1)
    reentry = 4.8e-9 + 0.1e-9 * (0.1 - 1 / 32) / 0.1
    assert settling_time(t, y, START, 0.0, 1.0) == pytest.approx(reentry - START, rel=1e-9)


def test_excursion_inside_band_is_not_counted():
    t, y = excursion(5e-9, 1 / 32 * 0.99)
    entry = 1e-9 + 0.1e-9 * (1 - 1 / 32)
    assert settling_time(t, y, START, 0.0, 1.0) == pytest.approx(entry - START, rel=1e-9)


def test_still_out_at_window_end_fails():
    t = np.array([0.0, 1e-9, 1.1e-9, 4.8e-9, 5e-9])
    y = np.array([0.0, 0.0, 1.0, 1.0, 1.0 + 1 / 32 * 1.01])
    with pytest.raises(MeasureError, match="never settled"):
        settling_time(t, y, START, 0.0, 1.0)


def test_window_ends_at_next_edge():
    t = np.linspace(0, 8e-9, 4001)
    y = single_pole(t, 0.0, 1.0)
    with pytest.raises(MeasureError, match="never settled"):
        settling_time(t, y, START, 0.0, 1.0, end=START + 0.9 * TAU * math.log(32))
    assert settling_time(t, y, START, 0.0, 1.0, end=START + 1.1 * TAU * math.log(32)) == (
        pytest.approx(TAU * math.log(32), rel=0.01))


def test_equal_levels_fail():
    t = np.linspace(0, 8e-9, 11)
    with pytest.raises(MeasureError, match="no step"):
        settling_time(t, np.ones_like(t), START, 1.0, 1.0)


def test_no_step_at_edge_fails():
    t = np.linspace(0, 8e-9, 11)
    with pytest.raises(MeasureError, match="no step seen"):
        settling_time(t, np.ones_like(t), START, 0.0, 1.0)


@pytest.mark.parametrize("start", [-1e-9, 8e-9, 9e-9])
def test_edge_outside_record_fails(start):
    t = np.linspace(0, 8e-9, 11)
    with pytest.raises(MeasureError, match="not inside the record"):
        settling_time(t, single_pole(t, 0.0, 1.0), start, 0.0, 1.0)


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.1])
def test_bad_fraction_fails(fraction):
    t = np.linspace(0, 8e-9, 11)
    with pytest.raises(MeasureError, match="fraction"):
        settling_time(t, single_pole(t, 0.0, 1.0), START, 0.0, 1.0, fraction=fraction)


def test_bad_arrays_fail():
    t = np.linspace(0, 8e-9, 11)
    with pytest.raises(MeasureError, match="equal"):
        settling_time(t, t[:-1], START, 0.0, 1.0)
    with pytest.raises(MeasureError, match="increasing"):
        settling_time(t[::-1], t, START, 0.0, 1.0)
    with pytest.raises(MeasureError, match="non-finite"):
        settling_time(t, np.full_like(t, np.nan), START, 0.0, 1.0)


def test_parse_fraction():
    assert parse_fraction("1/32") == 1 / 32
    assert parse_fraction("0.01") == 0.01
    with pytest.raises(MeasureError):
        parse_fraction("one/32")
    with pytest.raises(MeasureError):
        parse_fraction("1/0")


# Alternating edges from raw files

@pytest.fixture
def two_edges(write_raw):
    t = np.linspace(0, 11e-9, 2201)
    y = np.where(t < 6e-9, single_pole(t, -1.0, 1.0), single_pole(t, 1.0, -1.0, start=6e-9))
    tran = write_raw("tran.raw", ["time", "idiff"], np.column_stack([t, y]))
    low = write_raw("low.raw", ["idiff"], [[-1.0]], plotname="Operating Point")
    high = write_raw("high.raw", ["idiff"], [[1.0]], plotname="Operating Point")
    return tran, low, high


def test_rise_then_fall(two_edges):
    tran, low, high = two_edges
    rise, fall = measure_edges(tran, "IDIFF", low, high, [1e-9, 6e-9], 1 / 32)
    assert rise == pytest.approx(TAU * math.log(32), rel=0.01)
    assert fall == pytest.approx(TAU * math.log(32), rel=0.01)


def test_swapped_levels_fail(two_edges):
    tran, low, high = two_edges
    with pytest.raises(MeasureError):
        measure_edges(tran, "idiff", high, low, [1e-9, 6e-9], 1 / 32)


def test_missing_signal_in_op_file(two_edges, write_raw):
    tran, low, _ = two_edges
    high = write_raw("other.raw", ["iout"], [[1.0]], plotname="Operating Point")
    with pytest.raises(MeasureError, match="0 plots with vector idiff"):
        measure_edges(tran, "idiff", low, high, [1e-9, 6e-9], 1 / 32)


def test_op_file_with_many_points(two_edges, write_raw):
    tran, low, _ = two_edges
    high = write_raw("sweep.raw", ["idiff"], [[1.0], [1.0]], plotname="DC transfer characteristic")
    with pytest.raises(MeasureError, match="2 points, expected 1"):
        measure_edges(tran, "idiff", low, high, [1e-9, 6e-9], 1 / 32)


def test_tran_without_time(two_edges):
    _, low, high = two_edges
    with pytest.raises(MeasureError, match="0 transient plots"):
        measure_edges(high, "idiff", low, high, [1e-9], 1 / 32)


def test_command_line(two_edges, capsys):
    tran, low, high = two_edges
    code = main(["--tran", str(tran), "--signal", "idiff", "--low", str(low), "--high", str(high),
                 "--edges", "1e-9,6e-9"])
    assert code == 0
    lines = capsys.readouterr().out.splitlines()
    judged = [line for line in lines if JUDGED.match(line)]
    assert [line.split(" = ")[0] for line in judged] == ["t_settle_ns", "t_settle_ns"]
    for line in judged:
        assert float(line.split(" = ")[1]) == pytest.approx(math.log(32), rel=0.01)
    assert len(lines) == 4


@pytest.mark.parametrize("edges", ["1e-9,x", "6e-9,1e-9", "1e-9,20e-9"])
def test_command_line_bad_edges(two_edges, capsys, edges):
    tran, low, high = two_edges
    code = main(["--tran", str(tran), "--signal", "idiff", "--low", str(low), "--high", str(high),
                 "--edges", edges])
    assert code == 1
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and err.startswith("settle: error:")


def test_command_line_missing_tran(two_edges, tmp_path, capsys):
    _, low, high = two_edges
    code = main(["--tran", str(tmp_path / "absent.raw"), "--signal", "idiff", "--low", str(low),
                 "--high", str(high), "--edges", "1e-9"])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err


# Real ngspice RC step, tau 1 ns, 10 ps ramp

def test_process_on_real_rc(rc_run):
    result = subprocess.run(
        [sys.executable, "-m", "rumgrid.measure.settle", "--tran", rc_run / "tran.raw",
         "--signal", "v(out)", "--low", rc_run / "op_low.raw", "--high", rc_run / "op_high.raw",
         "--edges", "1e-9,6e-9", "--fraction", "1/32"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()
               if JUDGED.match(line)]
    assert len(figures) == 2
    assert figures[0] == pytest.approx(math.log(32), rel=0.01)

    # The fall starts 5 tau after the rise, so 1 - exp(-5) short of the high level
    assert figures[1] == pytest.approx(math.log(32) + math.log(1 - math.exp(-5)), rel=0.01)


def test_process_fails_when_unsettled(rc_run):
    result = subprocess.run(
        [sys.executable, "-m", "rumgrid.measure.settle", "--tran", rc_run / "tran.raw",
         "--signal", "v(out)", "--low", rc_run / "op_low.raw", "--high", rc_run / "op_high.raw",
         "--edges", "1e-9,3e-9"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1 and "never settled" in result.stderr
