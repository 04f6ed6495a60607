"""npn13G2 figures used by the hand calculations"""

import numpy as np
import pytest

from rumgrid.measure.rawfile import read_raw

LEG_DEVICE = 1.7376e-6
CELL = 31.2e-6


@pytest.fixture(scope="module")
def sweep(kit_run):
    (plot,) = read_raw(kit_run("npn_dc", ["sweep.raw"]) / "sweep.raw")
    return plot.vectors


def at_current(sweep, current, name):
    collector = sweep["i(ic)"]
    if not collector[0] < current < collector[-1]:
        pytest.fail(f"{current} A is outside the swept collector current")
    return float(np.interp(current, collector, sweep[name]))


def test_leg_device(sweep):
    vbe = at_current(sweep, LEG_DEVICE, "v(b)")
    beta = LEG_DEVICE / at_current(sweep, LEG_DEVICE, "i(ib)")
    print(f"npn13G2 at {LEG_DEVICE * 1e6} uA: VBE {vbe:.5f} V, beta {beta:.0f}")
    assert vbe == pytest.approx(0.67991, abs=2e-4)
    assert beta == pytest.approx(1090, rel=0.02)


def test_cell_current(sweep):
    beta = CELL / at_current(sweep, CELL, "i(ib)")
    print(f"npn13G2 at {CELL * 1e6} uA: beta {beta:.0f}")
    assert beta == pytest.approx(1016, rel=0.02)


def test_leg_device_ss_cold(kit_run):
    (plot,) = read_raw(kit_run("npn_dc_ss_cold", ["sweep.raw"]) / "sweep.raw")
    vbe = at_current(plot.vectors, LEG_DEVICE, "v(b)")
    beta = LEG_DEVICE / at_current(plot.vectors, LEG_DEVICE, "i(ib)")
    print(f"npn13G2 at {LEG_DEVICE * 1e6} uA, ss_cold: VBE {vbe:.5f} V, beta {beta:.0f}")
    assert vbe == pytest.approx(0.77424, abs=2e-4)
    assert beta == pytest.approx(862, rel=0.02)
