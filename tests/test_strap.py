"""Ground strap check: the hand ladder and the measured rise"""

import pytest

from rumgrid.measure import MeasureError, strap
from rumgrid.measure.strap import compare, hand_drop, strap_nodes

# eight bands at the slot pitch, 1 mA into the strap, 20 um of TopMetal2
CENTRES = [44.0 + 59.41 * k for k in range(8)]
JOINS = [(centre - 10, centre + 10) for centre in CENTRES]


def test_hand_drop_by_hand():
    # band 0 to band 7: each pitch is 2.97 squares of 0.011 ohm, carrying 7 .. 1 shares of 0.125 mA
    drop = hand_drop(CENTRES, CENTRES[0], CENTRES[7], 1e-3, 20.0)
    by_hand = 59.41 / 20 * 0.011 * 0.125e-3 * (7 + 6 + 5 + 4 + 3 + 2 + 1)
    print(f"band 0 to band 7: {drop * 1e3:.4f} mV, by hand {by_hand * 1e3:.4f} mV")
    assert drop == pytest.approx(by_hand, rel=1e-9)
    assert drop * 1e3 == pytest.approx(0.114, abs=0.001)


def test_hand_drop_above_the_top_band_is_flat():
    assert hand_drop(CENTRES, CENTRES[7] + 1, CENTRES[7] + 9, 1e-3, 20.0) == 0.0


@pytest.mark.parametrize("args", [([], 0, 1), (CENTRES, 5, 5), (CENTRES, 5, 1)])
def test_hand_drop_refuses_bad_input(args):
    bands, low, high = args
    with pytest.raises(MeasureError):
        hand_drop(bands, low, high, 1e-3, 20.0)


def measured(scale):
    """Strap pieces at bands 0 and 5 that rise `scale` times the hand figure."""
    rise = hand_drop(CENTRES, CENTRES[0], CENTRES[5], 1e-3, 20.0) * scale
    return [(CENTRES[0], 0.25e-3), (CENTRES[5], 0.25e-3 + rise)]


@pytest.mark.parametrize("scale, within", [(1.0, True), (1.49, True), (1.51, False),
                                           (0.67, True), (0.66, False), (2.0, False),
                                           (0.5, False)])
def test_ratio_just_either_side(scale, within):
    _, _, rise, hand, ratio = compare(measured(scale), CENTRES, 1e-3, 20.0)
    print(f"x{scale}: measured {rise * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV, ratio {ratio:.3f}")
    assert ratio == pytest.approx(scale)
    assert (strap.RATIO[0] <= ratio <= strap.RATIO[1]) == within


def test_pieces_between_joins_are_left_out():
    located = {"avss__a": (-11.9, CENTRES[0]), "avss__b": (-11.9, CENTRES[0] + 30),
               "avss__c": (-11.9, CENTRES[3]), "avss__d": (5.0, CENTRES[3])}
    volts = {f"v(xblock.{name})": 1e-4 for name in located}
    nodes = strap_nodes(located, volts, (-30.8, -34.0, -10.8, 470.0), JOINS)
    print(nodes)
    assert [y for y, _ in nodes] == [CENTRES[0], CENTRES[3]]


def test_too_few_pieces_fail():
    with pytest.raises(MeasureError, match="too few"):
        compare([(CENTRES[2], 1e-4)], CENTRES, 1e-3, 20.0)


def test_main_fails_on_missing_and_garbled_input(tmp_path, capsys):
    garbled = tmp_path / "op.raw"
    garbled.write_text("Title: x\nNo. Variables: two\n")
    nodes = tmp_path / "flat.res.ext"
    nodes.write_text('scale 1000 1 0.5\nrnode "label1x.n1" 0 0 -2390 9388 0\n')
    assert strap.main([str(tmp_path / "none.raw"), "--nodes", str(nodes),
                       "--gds", str(tmp_path / "none.gds")]) == 2
    assert strap.main([str(garbled), "--nodes", str(nodes), "--gds", str(tmp_path / "x.gds")]) == 2
    print(capsys.readouterr().out.strip())


def test_main_compares_both_straps(tmp_path, capsys, monkeypatch, write_raw):
    boxes = [(-30.8, -34.0, -10.8, 470.0), (354.8, -34.0, 374.8, 470.0)]
    monkeypatch.setattr(strap, "geometry", lambda path: (JOINS, boxes, 20.0))
    nodes = tmp_path / "flat.res.ext"
    places = {"l0": (-11.95, CENTRES[0]), "l5": (-11.95, CENTRES[5]),
              "r0": (373.6, CENTRES[0]), "r5": (373.6, CENTRES[5])}
    nodes.write_text("scale 1000 1 0.5\n" + "".join(
        f'rnode "{name}" 0 0 {round(x / 0.005)} {round(y / 0.005)} 0\n'
        for name, (x, y) in places.items()))
    rise = hand_drop(CENTRES, CENTRES[0], CENTRES[5], 1e-3, 20.0)
    names = ["i(vsp)", "v(xblock.avss__l0)", "v(xblock.avss__l5)", "v(xblock.avss__r0)",
             "v(xblock.avss__r5)"]
    good = write_raw("good.raw", names, [[2e-3, 2e-4, 2e-4 + rise, 2e-4, 2e-4 + 2.2 * rise]],
                     plotname="Operating Point")
    assert strap.main([str(good), "--nodes", str(nodes), "--gds", "unused.gds"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "left strap" in out and "(ratio 1.00)" in out and "(ratio 2.20)" in out
