"""Block bench: switch probes, printed currents and their sum"""

import pytest

from scripts.block_bench import (BITS, CELLS, BenchError, check_sum, read_currents, switch_devices,
                                 write_deck)


def netlist(skip=None, collector=None, twice=None):
    lines = [".subckt dac10_msb AVDD AVSS IREF IOUTP IOUTN"]
    bases = [f"D{k}" for k in range(1, CELLS + 1)] + [f"B{bit}" for bit in range(BITS)]
    for base in bases:
        if base == skip:
            continue
        lines.append(f"Xsw_{base}_p {collector if base == collector else 'IOUTP'} {base} "
                     f"com_{base} AVSS npn13g2 nx=1")
        other = ("DB" if base.startswith("D") else "BB") + base[1:]
        lines.append(f"Xsw_{base}_n IOUTN {other} com_{base} AVSS npn13g2 nx=1")
        if base == twice:
            lines.append(f"Xsw_{base}_q IOUTP {base} com_{base} AVSS npn13g2 nx=1")
    lines += ["X1 a b AVSS rppd l=29.25u w=0.5u", ".ends"]
    return "\n".join(lines) + "\n"


def test_every_switch_found_by_its_base_pin():
    probes = switch_devices(netlist())
    print(f"{len(probes)} probes, U40 = {probes['U40']}")
    assert len(probes) == CELLS + BITS
    assert probes["U40"] == "@q.xblock.xsw_d40_p.qnpn13g2[ic]"
    assert probes["B3"] == "@q.xblock.xsw_b3_p.qnpn13g2[ic]"


@pytest.mark.parametrize("case, message", [
    (dict(skip="D17"), "no D-side switch for U17"),
    (dict(skip="B2"), "no D-side switch for B2"),
    (dict(collector="D5"), "not IOUTP"),
    (dict(twice="D9"), "two switches on D9"),
])
def test_broken_netlist_fails(case, message):
    with pytest.raises(BenchError, match=message):
        switch_devices(netlist(**case))
    print(f"{case}: refused")


def test_no_block_fails():
    with pytest.raises(BenchError, match="no subcircuit"):
        switch_devices(".subckt other A B\n.ends\n")


def test_deck_prints_every_probe():
    probes = switch_devices(netlist())
    deck = write_deck("* header", "/tmp/none.spice", probes)
    print(deck.count("print @q"), "probe lines")
    assert deck.count("print @q") == CELLS + BITS
    assert "XBLOCK AVDD 0 IREF IOUTP IOUTN D1 DB1" in deck and ".options reltol=1e-5 klu" in deck


PROBES = {"U1": "@q.xblock.a.qnpn13g2[ic]", "B0": "@q.xblock.b.qnpn13g2[ic]"}


def test_currents_read_and_summed():
    text = ("ifs_a = 3.000000e-05\n@q.xblock.a.qnpn13g2[ic] = 2.800000e-05\n"
            "@q.xblock.b.qnpn13g2[ic] = 2.000000e-06\n")
    currents = read_currents(text, PROBES)
    print(currents)
    assert currents == {"ifs": 3e-5, "U1": 2.8e-5, "B0": 2e-6}
    assert check_sum(currents) == pytest.approx(3e-5)


@pytest.mark.parametrize("text, message", [
    ("ifs_a = 3e-05\n@q.xblock.a.qnpn13g2[ic] = 2.8e-05\n", "printed 0 times"),
    ("ifs_a = 3e-05\n@q.xblock.a.qnpn13g2[ic] = 2.8e-05\n@q.xblock.b.qnpn13g2[ic] = x2\n",
     "not a number"),
    ("ifs_a = 3e-05\nifs_a = 3e-05\n@q.xblock.a.qnpn13g2[ic] = 2.8e-05\n"
     "@q.xblock.b.qnpn13g2[ic] = 2e-06\n", "printed 2 times"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(BenchError, match=message):
        read_currents(text, PROBES)
    print(f"{message}: refused")


@pytest.mark.parametrize("total", [3.0031e-5, 2.9969e-5])
def test_sum_just_past_tolerance_fails(total):
    currents = {"ifs": 3e-5, "U1": total - 2e-6, "B0": 2e-6}
    with pytest.raises(BenchError, match="the switches carry"):
        check_sum(currents)
    print(f"{total * 1e3:.5f} mA against 0.03 mA: refused")
    assert check_sum({"ifs": 3e-5, "U1": 2.80029e-5, "B0": 2e-6})
