"""AVSS spread tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from rumgrid.measure import MeasureError
from rumgrid.measure.avss import (CELL_CURRENT, group_cells, main, ohms, parse_netlist,
                                  rail_spread, solve_spread)

ROOT = Path(__file__).resolve().parent.parent
I = CELL_CURRENT


def leg(cell, number, entry, net="AVSS"):
    emitter = f"e{cell}_{number}"
    return (f"XQ{cell}_{number} T{cell} VB0 {emitter} {net} npn13G2 Nx=1\n"
            f"XR{cell}_{number} {emitter} {entry} {net} rppd w=0.5e-6 l=29.25e-6 b=0\n")


def deck(body, name="tile"):
    return f"* {name}\n.subckt {name} VB0 AVSS\n{body}.ends {name}\n"


def divider(first, second, net="AVSS"):
    """Reference, 10 ohm, A, 10 ohm, B, with cell T1 at `first` and T2 at `second`."""
    pieces = {"A": f"{net}__1", "B": f"{net}__2"}
    return deck(f"R1 {net} {net}__1 10\nR2 {net}__1 {net}__2 10\n"
                + leg(1, 1, pieces[first], net) + leg(2, 1, pieces[second], net))


def ring(cells, step, far=None):
    """Rail of cells + 1 equal resistors from AVSS back to AVSS, or to `far`."""
    names = ["AVSS"] + [f"AVSS__{k}" for k in range(1, cells + 1)] + [far or "AVSS"]
    body = "".join(f"R{k} {names[k]} {names[k + 1]} {step}\n" for k in range(cells + 1))
    body += "".join(leg(k, 1, names[k]) for k in range(1, cells + 1))
    return deck(body, "ladder")


def potentials(spread):
    return {cell.name: volts for cell, volts in zip(spread.cells, spread.potentials)}


# Values

@pytest.mark.parametrize("text, expected", [("26.7975", 26.7975), ("1.5k", 1500.0),
                                            ("2meg", 2e6), ("4.7K", 4700.0), ("10ohm", 10.0),
                                            ("500m", 0.5), ("1e3", 1000.0)])
def test_values(text, expected):
    print(f"{text} -> {ohms(text):g} ohm")
    assert ohms(text) == pytest.approx(expected, rel=1e-12)


# Grouping

GROUPING = deck("""\
Rw1 x0_tail x0_tail__emitter1xn1 2.5
XQ1 x0_tail VB0 emitter_a AVSS npn13g2 nx=1
XQ2 x0_tail__emitter1xn1 VB0 emitter_b AVSS npn13g2 nx=1
Rw2 emitter_a emitter_a__emitter2xt0 26.8
X1 emitter_a__emitter2xt0 net_1 AVSS__label1xt1 rppd l=29.25u w=0.5u b=0
X2 net_1 AVSS__label1xt10 AVSS__label1xt2 rppd l=29.25u w=0.5u b=0
X3 AVSS__label1xt11 emitter_b AVSS__label1xt3 rppd l=29.25u w=0.5u b=0
XQC x0_com VBCAS x0_tail AVSS npn13g2 nx=1
XQ3 x1_tail VB0 emitter_c AVSS npn13g2 nx=1
X4 emitter_c AVSS__label1xt12 AVSS rppd l=29.25u w=0.5u b=0
XQ4 t0 VB0 e0 AVSS npn13g2 nx=1
XQ5 t1 VB0 e1 AVSS npn13g2 nx=1
X5 e0 z AVSS rppd l=33.8u w=0.5u b=0
X6 e1 z AVSS rppd l=33.8u w=0.5u b=0
X7 z AVSS__label1xt13 AVSS rppd l=33.8u w=0.5u b=0
X8 dummy AVSS__label1xt14 AVSS rppd l=29.25u w=0.5u b=0
X9 AVSS__label1xt15 AVSS__label1xt16 AVSS rppd l=29.25u w=0.5u b=0
XQ6 out VB0 AVSS AVSS npn13g2 nx=1
""")


def test_grouping_by_collector_and_chain():
    cells = group_cells(parse_netlist(GROUPING))
    for cell in cells:
        print(f"cell {cell.name}: {cell.legs} legs, entries {', '.join(cell.entries)}")
    assert [(cell.name, cell.legs, cell.entries) for cell in cells] == [
        ("t0+t1", 1, ("avss__label1xt13",)),
        ("x0_tail", 2, ("avss__label1xt10", "avss__label1xt11")),
        ("x1_tail", 1, ("avss__label1xt12",)),
    ]


def test_grouping_of_the_tile_cells():
    cells = group_cells(parse_netlist(deck(leg(0, 1, "AVSS__1") + leg(0, 2, "AVSS__2")
                                           + leg(1, 1, "AVSS__3"))))
    print(f"cells {[cell.name for cell in cells]}")
    assert [(cell.name, cell.legs) for cell in cells] == [("t0", 2), ("t1", 1)]


def test_leg_ending_elsewhere_fails():
    text = deck(leg(1, 1, "AVSS__1") + "XQ2_1 T2 VB0 e2 AVSS npn13G2\nXR2_1 e2 VSS AVSS rppd\n"
                + "R1 AVSS AVSS__1 10\n")
    with pytest.raises(MeasureError, match="cell t2: the rppd chain at e2 ends on no avss"):
        group_cells(parse_netlist(text))
    print("chain ending on VSS: refused")


def test_no_leg_fails():
    with pytest.raises(MeasureError, match="no transistor over an rppd chain"):
        group_cells(parse_netlist(deck("R1 AVSS AVSS__1 10\nXR1 a AVSS__1 AVSS rppd\n")))
    print("rppd with no transistor: refused")


# Known answers

@pytest.mark.parametrize("net", ["AVSS", "VSSA"])
def test_divider(net):
    spread = solve_spread(parse_netlist(divider("A", "B", net)), net=net)
    found = potentials(spread)
    print(f"{net} divider: {found}, spread {spread.volts * 1e3:.6f} mV")
    assert found["t1"] == pytest.approx(20 * I, rel=1e-12)
    assert found["t2"] == pytest.approx(30 * I, rel=1e-12)
    assert spread.volts == pytest.approx(10 * I, rel=1e-12)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_spread_is_largest_minus_smallest(first, second):
    spread = solve_spread(parse_netlist(divider(first, second)))
    found = potentials(spread)
    print(f"T1 at {first}, T2 at {second}: {found}, spread {spread.volts * 1e3:.6f} mV")
    assert found["t1"] == pytest.approx((20 if first == "A" else 30) * I, rel=1e-12)
    assert spread.volts == pytest.approx(10 * I, rel=1e-12)


def test_current_split_over_entries():
    text = deck("R1 AVSS AVSS__1 10\nR2 AVSS__1 AVSS__2 10\n"
                + leg(1, 1, "AVSS__1") + leg(1, 2, "AVSS__2") + leg(2, 1, "AVSS__2"))
    found = potentials(solve_spread(parse_netlist(text), current=2e-6))
    print(f"T1 over A and B, T2 at B: {found}")
    assert found["t1"] == pytest.approx(27.5 * 2e-6, rel=1e-12)
    assert found["t2"] == pytest.approx(35 * 2e-6, rel=1e-12)


@pytest.mark.parametrize("cells", [1, 2, 7, 8, 31])
def test_ladder_against_hand_formula(cells):
    step = 0.35
    spread = solve_spread(parse_netlist(ring(cells, step)))
    expected = rail_spread(cells, step)
    print(f"{cells} cells at {step} ohm: {spread.volts * 1e3:.6f} mV, "
          f"by hand {expected * 1e3:.6f} mV")
    assert spread.volts == pytest.approx(expected, rel=1e-9, abs=1e-15)

    # Node k of cells + 1 segments sits at I r k (N - k) / 2
    segments = cells + 1
    for k, volts in enumerate(spread.potentials, start=1):
        assert volts == pytest.approx(I * step * k * (segments - k) / 2, rel=1e-9)


def test_ladder_with_two_named_feeds():
    netlist = parse_netlist(ring(8, 0.35, far="AVSS__end"))
    spread = solve_spread(netlist, references=["AVSS", "AVSS__END"])
    print(f"8 cells, feeds AVSS and AVSS__end: {spread.volts * 1e3:.6f} mV")
    assert spread.volts == pytest.approx(rail_spread(8, 0.35), rel=1e-9)


def test_hand_formula_tends_to_continuous_load():
    cells = 1001
    ratio = rail_spread(cells, 1.0, 1.0) / (cells ** 2 / 8)
    print(f"{cells} cells: discrete over I r n^2 / 8 = {ratio:.5f}")
    assert ratio == pytest.approx(1.0, rel=0.005)


# Refusals

@pytest.mark.parametrize("line", ["R9 AVSS AVSS__2", "R9 AVSS AVSS__2 ten",
                                  "R9 AVSS AVSS__2 10x", "R9 AVSS AVSS__2 -5",
                                  "R9 AVSS AVSS__2 0", "R9 AVSS AVSS__2 {rwire}"])
def test_garbled_resistor_fails(line):
    with pytest.raises(MeasureError, match="resistor r9"):
        parse_netlist(divider("A", "B") + line + "\n")
    print(f"{line!r}: refused")


def test_no_net_resistor_fails():
    text = divider("A", "B").replace("R1 AVSS", "R1 VSS").replace("R2 AVSS__1 AVSS__2",
                                                                  "R2 VSS__1 VSS__2")
    with pytest.raises(MeasureError, match="no resistor between pieces of avss"):
        solve_spread(parse_netlist(text))
    print("no AVSS resistor: refused")


@pytest.mark.parametrize("body", [
    "R1 AVSS AVSS__1 10\nR2 AVSS__2 AVSS__3 10\n" + leg(1, 1, "AVSS__1") + leg(2, 1, "AVSS__3"),
    "R1 AVSS AVSS__1 10\nR2 AVSS__2 AVSS__3 10\n" + leg(1, 1, "AVSS__1"),
])
def test_floating_piece_fails(body):
    with pytest.raises(MeasureError, match="2 pieces of avss float"):
        solve_spread(parse_netlist(deck(body)))
    print("piece with no path to AVSS: refused")


def test_entry_off_the_network_fails():
    text = deck("R1 AVSS AVSS__1 10\n" + leg(1, 1, "AVSS__1") + leg(2, 1, "AVSS__7"))
    with pytest.raises(MeasureError, match="entry avss__7 touches no avss resistor"):
        solve_spread(parse_netlist(text))
    print("entry on a lone piece: refused")


@pytest.mark.parametrize("references", [["AVSS__9"], ["AVSS", "VSS"], []])
def test_unknown_reference_fails(references):
    with pytest.raises(MeasureError, match="reference"):
        solve_spread(parse_netlist(divider("A", "B")), references=references)
    print(f"references {references}: refused")


def test_singular_matrix_fails():
    text = deck("R1 AVSS AVSS__1 1\nR2 AVSS__1 AVSS__2 1e-17\n" + leg(1, 1, "AVSS__2"))
    with pytest.raises(MeasureError, match="singular"):
        solve_spread(parse_netlist(text))
    print("1 ohm beside 1e-17 ohm: refused as singular")


def test_second_subckt_fails():
    with pytest.raises(MeasureError, match="second .subckt"):
        parse_netlist(divider("A", "B") + divider("A", "B"))
    print("two subcircuits: refused")


# Command line

def test_command_line(tmp_path, capsys):
    path = tmp_path / "divider.spice"
    path.write_text(divider("B", "A"))
    assert main([str(path), "--current", "1e-6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[-1] == "avss_spread_mv = 0.01"
    assert [line.split(":")[1].strip() for line in lines if ": cell " in line] == \
        ["cell t1", "cell t2"]


@pytest.mark.parametrize("options, says", [
    (["--reference", "AVSS__9"], "reference avss__9"),
    (["--reference", ","], "no reference"),
    (["--net", "VSS"], "no resistor between pieces of vss"),
    (["--current=-1e-6"], "must be positive"),
    (["--current", "0"], "must be positive"),
])
def test_command_line_refusals(tmp_path, capsys, options, says):
    path = tmp_path / "divider.spice"
    path.write_text(divider("A", "B"))
    assert main([str(path)] + options) == 1
    captured = capsys.readouterr()
    print(f"{options}: {captured.err.strip()}")
    assert captured.err.startswith("avss: error:") and says in captured.err
    assert "avss_spread_mv" not in captured.out


def test_process_exit_codes(tmp_path):
    good = tmp_path / "ladder.spice"
    good.write_text(ring(8, 0.35))
    command = [sys.executable, "-m", "rumgrid.measure.avss"]
    result = subprocess.run(command + [str(good)], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    print(result.stdout.strip().splitlines()[-1])
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.splitlines()[-1].split(" = ")[1]) == pytest.approx(
        rail_spread(8, 0.35) * 1e3, rel=1e-5)

    result = subprocess.run(command + [str(tmp_path / "absent.spice")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(f"missing file: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert "avss_spread_mv" not in result.stdout


# Own currents, counted cells, the limit and located references

def test_own_current_and_counted_cells():
    spread = solve_spread(parse_netlist(divider("A", "B")), currents={"t2": 2 * I},
                          counted="t2")
    found = potentials(spread)
    print(f"T2 at twice the current, only T2 counted: {found}")
    assert found["t1"] == pytest.approx(30 * I, rel=1e-12)
    assert found["t2"] == pytest.approx(50 * I, rel=1e-12)
    assert spread.volts == 0.0


def test_unknown_cell_current_fails():
    with pytest.raises(MeasureError, match="no cell named"):
        solve_spread(parse_netlist(divider("A", "B")), currents={"t9": I})
    print("current of an unknown cell: refused")


@pytest.mark.parametrize("limit, status", [(0.0101, 0), (0.0099, 1)])
def test_limit_just_either_side(tmp_path, capsys, limit, status):
    path = tmp_path / "divider.spice"
    path.write_text(divider("A", "B"))
    assert main([str(path), "--current", "1e-6", "--max", str(limit)]) == status
    print(capsys.readouterr().out.splitlines()[-1])


RES_EXT = """scale 1000 1 0.5
rnode "label7x" 0 0 0 0 0
rnode "label7x.n1" 0 0 2000 0 0
rnode "label7x.n2" 0 0 4000 0 0
"""


def test_nodes_and_held_pieces(tmp_path):
    import klayout.db as db

    from rumgrid.measure.avss import pieces_in, read_nodes, shape_boxes

    nodes = tmp_path / "flat.res.ext"
    nodes.write_text(RES_EXT)
    located = read_nodes(nodes)
    print(f"located: {located}")
    assert located["avss__label7xn2"] == pytest.approx((20.0, 0.0))

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(125, 0)).insert(db.DBox(19.8, -0.2, 20.2, 0.2))
    gds_path = tmp_path / "held.gds"
    layout.write(str(gds_path))
    boxes = shape_boxes(gds_path, (125, 0), 0.5)
    held = pieces_in(boxes, located, ["avss__label7xn1", "avss__label7xn2"])
    print(f"held: {held}")
    assert held == ["avss__label7xn2"]


@pytest.mark.parametrize("text", ["", "rnode \"a\" 0 0 1 2 0\n", "scale 1000 1 x\n"])
def test_garbled_node_file_fails(tmp_path, text):
    from rumgrid.measure.avss import read_nodes

    path = tmp_path / "flat.res.ext"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_nodes(path)
    print(f"node file {text!r}: refused")
