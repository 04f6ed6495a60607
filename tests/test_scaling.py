"""Scaling run: deck, log reading and growth fit"""

import math
import os
import shutil
from pathlib import Path

import pytest

from rumgrid.spice import corner_header, read_corners
from scripts.scaling import ScalingError, fit_growth, read_log, run_case, write_deck

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "dac10_msb.limits.toml"
GOOD_LOG = """Circuit: * 2 unary cells on the bias block
ifs_ua = 6.242902e+01
Total analysis time (seconds) = 0.25
Initial Transient Solution
Total analysis time (seconds) = 8.75
"""


@pytest.fixture
def corners():
    return read_corners(LIMITS)


# Deck

def test_deck_cells_and_drivers():
    deck = write_deck(3, "* header\n", ["a.spice"])
    assert sum(line.startswith("X") and line.endswith("unary_cell") for line in deck.splitlines()) == 3
    assert "RD3 DS D3 {rdrive}" in deck
    assert "RDB3 DBS DB3 {rdrive}" in deck
    assert "v(x3.tail)=1.4" in deck and "v(x3.com)={vdd-1.1}" in deck
    assert "X4 " not in deck
    assert deck.count("rusage time") == 2


def test_deck_without_cells():
    with pytest.raises(ScalingError, match="at least one cell"):
        write_deck(0, "* header\n", ["a.spice"])


# Log reading

def test_log_good():
    op_s, tran_s, ifs_ua = read_log(GOOD_LOG, "good")
    assert op_s == 0.25
    assert tran_s == 8.5
    assert ifs_ua == pytest.approx(62.42902)


def test_log_without_transient_time():
    text = GOOD_LOG.rsplit("Total analysis", 1)[0]
    with pytest.raises(ScalingError, match="expected 2 analysis times, found 1"):
        read_log(text, "cut")


def test_log_with_three_times():
    with pytest.raises(ScalingError, match="found 3"):
        read_log(GOOD_LOG + "Total analysis time (seconds) = 9\n", "long")


def test_log_times_that_shrink():
    text = GOOD_LOG.replace("= 8.75", "= 0.1")
    with pytest.raises(ScalingError, match="do not grow"):
        read_log(text, "shrinking")


def test_log_garbled_time():
    with pytest.raises(ValueError):
        read_log(GOOD_LOG.replace("= 0.25", "= fast"), "garbled")


def test_log_error_line():
    with pytest.raises(ScalingError, match="timestep too small"):
        read_log(GOOD_LOG + "Error: Transient op failed, timestep too small\n", "failed")


def test_log_without_current():
    with pytest.raises(ScalingError, match="ifs_ua printed 0 times"):
        read_log(GOOD_LOG.replace("ifs_ua = 6.242902e+01\n", ""), "no current")


# Growth fit

def test_growth_by_hand():
    points = [(8, 1.0), (16, 2 ** 1.5), (32, 4 ** 1.5), (64, 8 ** 1.5)]
    assert fit_growth(points) == pytest.approx(1.5)
    assert fit_growth(points[::-1]) == pytest.approx(1.5)


def test_growth_just_under_linear():
    assert fit_growth([(8, 1.0), (16, 1.99)]) == pytest.approx(math.log2(1.99))
    assert fit_growth([(8, 1.0), (16, 1.99)]) < 1


def test_growth_one_count():
    with pytest.raises(ScalingError, match="two cell counts"):
        fit_growth([(8, 1.0), (8, 1.1)])


def test_growth_zero_time():
    with pytest.raises(ScalingError, match="positive"):
        fit_growth([(8, 0.0), (16, 1.0)])


# One real run, on the schematics

def test_one_cell_on_schematics(tmp_path, corners, spiceinit):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the scaling deck needs it", pytrace=False)
    kit_root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    header = corner_header(corners["tt"], kit_root)
    netlists = [ROOT / "cells" / "bias.spice", ROOT / "cells" / "unary_cell.spice"]
    timing = run_case(1, "tt", header, netlists, tmp_path, spiceinit, 300)

    # expect the bias bench's cell current, and analysis times within the run's wall time
    assert timing.ifs_ua == pytest.approx(31.2, rel=0.01)
    assert 0 < timing.op_s + timing.tran_s <= timing.wall_s
