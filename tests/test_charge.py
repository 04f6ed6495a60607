"""Node excursion, injected charge and capacitance sums"""

import numpy as np
import pytest

from rumgrid.measure import MeasureError
from rumgrid.measure.charge import (coupling, excursion, net_capacitance, peak_charge,
                                    slewed_dip, value)

T = np.linspace(0.0, 10e-9, 10001)


def bump(centre, height, width=0.2e-9):
    return height * np.exp(-((T - centre) / width) ** 2)


@pytest.mark.parametrize("first, second", [(-0.09, -0.05), (-0.05, -0.09)])
def test_excursion_picks_the_larger_dip(first, second):
    y = 1.9 + bump(2e-9, first) + bump(6e-9, second)
    move, when = excursion(T, y, 1e-9, 9e-9)
    print(f"dips {first} and {second}: excursion {move:.4f} V at {when * 1e9:.2f} ns")
    assert move == pytest.approx(min(first, second), abs=1e-4)
    assert when == pytest.approx(2e-9 if first < second else 6e-9, abs=2e-12)


def test_excursion_keeps_its_sign():
    move, _ = excursion(T, 1.0 + bump(3e-9, 0.02), 1e-9, 9e-9)
    print(f"rise: excursion {move:+.4f} V")
    assert move == pytest.approx(0.02, abs=1e-5)


@pytest.mark.parametrize("first, second", [(2e-6, -1e-6), (-1e-6, 2e-6)])
def test_peak_charge_of_two_pulses(first, second):
    current = 5e-6 + np.where((T >= 2e-9) & (T < 3e-9), first, 0.0) \
        + np.where((T >= 5e-9) & (T < 6e-9), second, 0.0)
    charge, when = peak_charge(T, current, 1e-9, 9e-9)
    expected = first * 1e-9 if abs(first) > abs(first + second) else (first + second) * 1e-9
    print(f"pulses {first:g} and {second:g} A for 1 ns: peak {charge:.4g} C at {when * 1e9:.2f} ns")
    assert charge == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("start, end", [(-1e-9, 2e-9), (5e-9, 11e-9), (3e-9, 3e-9)])
def test_window_outside_the_record_fails(start, end):
    with pytest.raises(MeasureError):
        excursion(T, np.ones_like(T), start, end)
    print(f"window {start:g} to {end:g} s: refused")


def test_non_finite_signal_fails():
    y = np.ones_like(T)
    y[50] = np.nan
    with pytest.raises(MeasureError):
        peak_charge(T, y, 1e-9, 2e-9)
    print("nan in the signal: refused")


@pytest.mark.parametrize("text, expected", [("1.2e-15", 1.2e-15), ("3.4f", 3.4e-15),
                                            ("0.5p", 0.5e-12), ("2MEG", 2e6), ("7", 7.0)])
def test_values(text, expected):
    print(f"{text} -> {value(text):g}")
    assert value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["abc", "1.2x", "", "1e-15f2"])
def test_garbled_value_fails(text):
    with pytest.raises(MeasureError):
        value(text)
    print(f"{text!r}: refused")


NETLIST = """* cell
Cw1 AVSS com 2.5e-15
Cw2 VBCAS com 1.2e-16
Cw3 com vbcas 0.3f
Cw4 VB0 VBCAS 2.9e-15
X1 a b c npn13g2
"""


def test_coupling_in_both_orders():
    forward = coupling(NETLIST, "com", "VBCAS")
    backward = coupling(NETLIST, "VBCAS", "com")
    print(f"com to VBCAS: {forward * 1e15:.3f} fF")
    assert forward == backward == pytest.approx(0.42e-15)


def test_net_capacitance():
    total = net_capacitance(NETLIST, "com")
    print(f"com: {total * 1e15:.3f} fF")
    assert total == pytest.approx(2.92e-15)


def test_untouched_nets_fail():
    with pytest.raises(MeasureError):
        coupling(NETLIST, "tail", "emitter")
    with pytest.raises(MeasureError):
        net_capacitance(NETLIST, "tail")
    print("nets without capacitors: refused")


def test_capacitor_without_value_fails():
    with pytest.raises(MeasureError):
        coupling("C1 com VBCAS\n", "com", "VBCAS")
    print("capacitor without a value: refused")


def test_slewed_dip_by_hand():
    # 0.4 V in 50 ps is 8 V/ns; at 3 V/ns the node meets the rising base at
    # 3 x 8 x 0.05 / 11 = 0.10909 V
    dip = slewed_dip(0.4, 50e-12, 3e9)
    print(f"slewed dip: {dip * 1e3:.2f} mV")
    assert dip == pytest.approx(0.4 * 3 / 11 * 1.0, rel=1e-9)


@pytest.mark.parametrize("slew, expected", [(8e9 * 0.999, None), (8e9 * 1.001, 0.2)])
def test_slewed_dip_at_the_rate(slew, expected):
    dip = slewed_dip(0.4, 50e-12, slew)
    print(f"slew {slew:.4g} V/s: dip {dip * 1e3:.3f} mV")
    if expected is None:
        assert dip < 0.2 and dip == pytest.approx(0.2, rel=1e-3)
    else:
        assert dip == expected


@pytest.mark.parametrize("swing, edge, slew", [(0, 5e-11, 1e9), (0.4, 0, 1e9), (0.4, 5e-11, -1)])
def test_slewed_dip_refuses_bad_input(swing, edge, slew):
    with pytest.raises(MeasureError):
        slewed_dip(swing, edge, slew)
    print(f"swing {swing}, edge {edge}, slew {slew}: refused")
