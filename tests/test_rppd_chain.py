"""Leg resistor against the kit's rppd model"""

import pytest

from rumgrid.measure.rawfile import read_raw

RSH = 260.0
RZ = 35e-6 / 0.5e-6
WIDTH = 0.5
BENT_SEGMENT = 28.84
BENDS = 9
SPACE = 0.18
STRAIGHT_SEGMENT = 29.25
SEGMENTS = 10


def body(length):
    # the model widens the body by 6 nm twice: once in weff, once as xw
    return RSH * length / (WIDTH + 0.012)


def bent_by_hand():
    weff = WIDTH + 0.006
    leff = (BENDS + 1) * BENT_SEGMENT + BENDS * (2 / 1.85 * weff + SPACE)
    return body(leff) + 2 * RZ


def segment_by_hand():
    return body(STRAIGHT_SEGMENT) + 2 * RZ


@pytest.fixture(scope="module")
def resistances(kit_run):
    (op,) = read_raw(kit_run("rppd", ["op.raw"]) / "op.raw")
    return {name: 1.0 / float(op.vectors[f"i(v{name})"][0]) for name in ("bent", "seg", "chain")}


def test_segment_matches_hand(resistances):
    print(f"segment: ngspice {resistances['seg']:.1f} ohm, hand {segment_by_hand():.1f} ohm")
    assert resistances["seg"] == pytest.approx(segment_by_hand(), rel=1e-4)


def test_bent_matches_hand(resistances):
    print(f"bent: ngspice {resistances['bent']:.1f} ohm, hand {bent_by_hand():.1f} ohm")
    assert resistances["bent"] == pytest.approx(bent_by_hand(), rel=1e-4)


def test_chain_is_ten_segments(resistances):
    # Each segment of the chain sees a tenth of the voltage, which the model's
    # field dependence turns into about 1.4 ppm
    assert resistances["chain"] == pytest.approx(SEGMENTS * resistances["seg"], rel=1e-5)


def test_chain_replaces_bent_resistor(resistances):
    excess = resistances["chain"] / resistances["bent"] - 1
    print(f"chain {resistances['chain']:.1f} ohm against bent {resistances['bent']:.1f} ohm, "
          f"{excess * 100:+.4f} %")
    assert 0 <= excess < 2e-4
