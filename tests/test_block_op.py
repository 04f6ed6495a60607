"""Block operating point: switch probes, leg ends, the bias spread and the shared run"""

import json

import pytest

from rumgrid.benches import block_op
from rumgrid.benches.block_op import (BITS, CELLS, BenchError, bias_spread, check_sum, leg_nodes,
                                      shared_solve, spread_names, switch_devices, write_deck)
from rumgrid.benches.linearity import spread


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
    deck = write_deck("* header\n.temp 27\n", "/tmp/none.spice", probes, ["v(xblock.vb0)"])
    print(deck.count("print @q"), "probe lines")
    assert deck.count("print @q") == CELLS + BITS
    assert "XBLOCK AVDD 0 IREF IOUTP IOUTN D1 DB1" in deck and ".options reltol=1e-5 klu" in deck
    assert "\nop\n" in deck and "print v(xblock.vb0)\n" in deck
    assert deck.index("rusage totiter") > deck.index("\nop\n") and "dc temp" not in deck


def test_hot_corner_sweeps_up_to_its_temperature():
    deck = write_deck("* header\n.temp 125\n", "/tmp/none.spice", switch_devices(netlist()),
                      ["v(xblock.vb0)"])
    print([line for line in deck.splitlines() if "temp" in line or "[last]" in line][:4])
    assert "\ndc temp -40 125 55\n" in deck and "\nop\n" not in deck
    assert "let ioutp_a = i(vsp)[last]" in deck and "print v(xblock.vb0)[last]" in deck


SAMPLE = ".lib /kit/cornerHBT.lib hbt_typ_mismatch\n.option seed=8\n.temp 27\n"


def test_sample_deck_without_stepping():
    deck = write_deck(SAMPLE, "/tmp/none.spice", switch_devices(netlist()), stepping=False)
    assert block_op.is_sample(SAMPLE) and not block_op.is_sample("* tt\n.temp 27\n")
    assert ".options gminsteps=0 srcsteps=0\n" in deck
    assert "\noptran 1 0 0 1n 1n 0\nop\n" in deck


def test_sample_sweep_deck_starts_cold():
    deck = write_deck(SAMPLE, "/tmp/none.spice", switch_devices(netlist()), sweep=True)
    assert "\ndc temp -40 27 67\n" in deck and "gminsteps" not in deck


def fake_netlist(tmp_path):
    text = netlist().replace("X1 a b AVSS rppd", "\n".join(
        f"Xleg{k} xarray_x{k}_tail vb0 e{k} AVSS npn13g2 nx=1\nXr{k} e{k} AVSS rppd l=29.25u w=0.5u"
        for k in range(1, CELLS + 1)) + "\nX1 a b AVSS rppd")
    path = tmp_path / "block.spice"
    path.write_text(text)
    return path


def printed_run(folder, deck, iterations):
    """A run that prints every value that the deck asks for: 1 uA a switch, 1.46 V a node."""
    names = [line.split()[1] for line in deck.splitlines() if line.startswith("print ")
             and len(line.split()) == 2]
    text = "".join(f"{name} = {1.46 if name.startswith('v(') else 1e-6}\n" for name in names)
    text += f"ioutp_a = {(CELLS + BITS) * 1e-6}\nioutn_a = 1e-10\n"
    text += f"Total iterations = {iterations}\nTotal analysis time (seconds) = 9.0\n"
    return block_op.spice.Run(folder, text, 20.0)


def test_failed_sample_falls_back_to_the_sweep(tmp_path, monkeypatch, capsys):
    decks = []

    def run(folder, deck, timeout, init=None):
        decks.append(deck)
        if len(decks) == 1:
            (tmp_path / "op").mkdir()
            (tmp_path / "op" / "ngspice.log").write_text("Total iterations = 446\n")
            raise block_op.spice.SpiceError(f"{folder}: ngspice exited 1")
        return printed_run(folder, deck, 32)

    monkeypatch.setattr(block_op.spice, "run", run)
    solution = block_op.solve(fake_netlist(tmp_path), SAMPLE, tmp_path / "op", 60)
    assert "optran" in decks[0] and "dc temp -40 27 67" in decks[1]
    assert solution.iterations == 446 + 32
    assert "dc temp -40 27 67 in its place" in capsys.readouterr().out


def test_sample_solved_by_the_transient_op_is_swept_again(tmp_path, monkeypatch):
    decks = []

    def run(folder, deck, timeout, init=None):
        decks.append(deck)
        result = printed_run(folder, deck, 446 if len(decks) == 1 else 32)
        if len(decks) == 1:
            result.text = "Note: Transient op started\n" + result.text
        return result

    monkeypatch.setattr(block_op.spice, "run", run)
    solution = block_op.solve(fake_netlist(tmp_path), SAMPLE, tmp_path / "op", 60)
    assert len(decks) == 2 and "dc temp -40 27 67" in decks[1]
    assert solution.stepping == []


def test_failed_corner_is_not_retried(tmp_path, monkeypatch):
    def run(folder, deck, timeout, init=None):
        raise block_op.spice.SpiceError(f"{folder}: ngspice exited 1")

    monkeypatch.setattr(block_op.spice, "run", run)
    with pytest.raises(block_op.spice.SpiceError):
        block_op.solve(fake_netlist(tmp_path), "* tt\n.temp 27\n", tmp_path / "op", 60)


@pytest.mark.parametrize("header, message", [("* none\n", "0 .temp lines"),
                                             (".temp 27\n.temp 125\n", "2 .temp lines"),
                                             (".temp hot\n", "not a number")])
def test_header_without_one_temperature_fails(header, message):
    with pytest.raises(BenchError, match=message):
        block_op.temperature(header)


@pytest.mark.parametrize("total", [3.0031e-5, 2.9969e-5])
def test_sum_just_past_tolerance_fails(total):
    currents = {"U1": total - 2e-6, "B0": 2e-6}
    with pytest.raises(BenchError, match="the switches carry"):
        check_sum(currents, 3e-5)
    print(f"{total * 1e3:.5f} mA against 0.03 mA: refused")
    assert check_sum({"U1": 2.80029e-5, "B0": 2e-6}, 3e-5)


# Leg ends and the bias spread

def legs(cells=CELLS, chain=3, cut=None, ends=None):
    """A flat block whose cells each have two legs, each an npn13G2 over an rppd chain."""
    lines = [".subckt dac10_msb AVDD AVSS IREF IOUTP IOUTN"]
    for k in range(1, cells + 1):
        for leg in (1, 2):
            top = f"e{k}_{leg}"
            lines.append(f"X{k}q{leg} xarray_x{k}_tail vb0 {top} AVSS npn13g2 nx=1")
            lines.append(f"Rw{k}_{leg} {top} {top}__w 3.5")
            node = f"{top}__w"
            for segment in range(chain):
                last = segment == chain - 1
                end = (ends or {}).get((k, leg), f"AVSS__p{k}_{leg}") if last else f"j{k}_{leg}_{segment}"
                if (k, leg) == cut and last:
                    end = f"open{k}"
                lines.append(f"X{k}r{leg}_{segment} {node} {end} AVSS rppd l=29.25u w=0.5u b=0")
                node = end
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_every_leg_reaches_its_own_avss_piece():
    cells = leg_nodes(legs())
    print(cells[40])
    assert len(cells) == CELLS
    assert cells[40] == (["vb0"], ["avss__p40_1", "avss__p40_2"])
    names = spread_names(cells)
    assert "v(xblock.vb0)" in names and "v(xblock.avss__p1_2)" in names and len(names) == 1 + 2 * CELLS


def test_port_end_is_ground_in_the_deck():
    cells = leg_nodes(legs(ends={(7, 1): "AVSS"}))
    assert "avss" in cells[7][1]
    assert "v(0)" not in spread_names(cells) and "v(avss)" not in spread_names(cells)
    volts = {name: 0.0 for name in spread_names(cells)}
    volts["v(xblock.vb0)"] = 1.4
    volts["v(xblock.avss__p7_2)"] = 0.002
    assert bias_spread(cells, volts)[7] == pytest.approx(1.4 - 0.001)


def test_open_chain_fails():
    with pytest.raises(BenchError, match="legs of cell 12 reach no AVSS piece"):
        leg_nodes(legs(cut=(12, 1), ends={(12, 2): "open12b"}))
    print("a cell whose legs reach no AVSS piece: refused")


def test_missing_cell_fails():
    with pytest.raises(BenchError, match="no leg devices on the tail of cell 63"):
        leg_nodes(legs(cells=62))


def offsets_for(high, low):
    offsets = {number: 1.46 for number in range(1, CELLS + 1)}
    offsets[high] += 0.0003
    offsets[low] -= 0.0002
    return offsets


@pytest.mark.parametrize("high, low", [(3, 50), (50, 3)])
def test_spread_is_largest_less_least_in_either_order(high, low):
    value, found_high, found_low = spread(offsets_for(high, low))
    print(f"spread {value:.4f} mV, high {found_high}, low {found_low}")
    assert value == pytest.approx(0.5)
    assert (found_high, found_low) == (high, low)


def test_spread_by_hand_at_the_limit():
    # one cell's AVSS end 0.5 mV up: VB0 - AVSS 0.5 mV down, just at the row's limit
    cells = leg_nodes(legs())
    volts = {name: 0.0 for name in spread_names(cells)}
    volts["v(xblock.vb0)"] = 1.46
    volts["v(xblock.avss__p9_1)"] = volts["v(xblock.avss__p9_2)"] = 0.0005001
    value, high, low = spread(bias_spread(cells, volts))
    print(f"spread {value:.5f} mV")
    assert value == pytest.approx(0.5001) and low == 9


@pytest.mark.parametrize("offsets", [{1: 1.0}, {1: 1.0, 2: float("nan")}])
def test_spread_needs_two_finite_cells(offsets):
    with pytest.raises(Exception, match="two or more finite"):
        spread(offsets)


# Shared run

@pytest.fixture
def solves(monkeypatch):
    """Folders that the stand-in solver was asked to solve in."""
    calls = []

    def fake_solve(path, header, folder, timeout, init=None):
        calls.append(folder)
        return block_op.Solution(currents={"U1": 1e-5}, ioutp_a=1e-5, ioutn_a=0.0,
                                 offsets={1: 1.46, 2: 1.4601}, iterations=22, stepping=[],
                                 analysis_s=11.0, wall_s=30.0, folder=str(folder))

    monkeypatch.setattr(block_op, "solve", fake_solve)
    return calls


def test_second_bench_takes_the_first_ones_solution(tmp_path, solves):
    netlist = tmp_path / "block.spice"
    netlist.write_text(legs())
    first = shared_solve(netlist, "* tt\n", tmp_path / "share", "tt", 60)
    second = shared_solve(netlist, "* tt\n", tmp_path / "share", "tt", 60)
    other = shared_solve(netlist, "* ss_hot\n", tmp_path / "share", "ss_hot", 60)
    print(f"{len(solves)} solves for three asks")
    assert len(solves) == 2 and second == first and other.folder != first.folder
    stored = json.loads((tmp_path / "share" / first.folder.split("/")[-1] / "solution.json").read_text())
    assert stored["iterations"] == 22


def test_copies_that_differ_in_comments_share_one_run(tmp_path, solves):
    first, second, changed = (tmp_path / name for name in ("a.spice", "b.spice", "c.spice"))
    first.write_text("* The cells of bench linearity\n" + legs())
    second.write_text("* The cells of bench fullscale\n" + legs())
    changed.write_text("* The cells of bench fullscale\n" + legs(chain=4))
    for path in (first, second, changed):
        shared_solve(path, "* tt\n", tmp_path / "share", "tt", 60)
    print(f"{len(solves)} solves for two copies and one changed netlist")
    assert len(solves) == 2
