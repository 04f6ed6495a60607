"""Deck flattening tests"""

import pytest

from rumgrid.measure.netlist import NetlistError, find_instances, instances, read_deck
from rumgrid.measure.rawfile import read_raw


def write_deck(tmp_path, text, name="deck.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Two-level cell simulated by ngspice

def test_two_level_paths_and_nodes(cases):
    found = instances(cases / "hbt" / "deck.sp", "xdut", "npn13G2")
    legs = [(f"xdut.x{k}.xq", ("out", "bias", f"xdut.x{k}.e", "0")) for k in range(1, 7)]
    direct = [("xdut.xqd", ("aux", "bias", "xdut.tail", "0"))]
    assert [(device.path, device.nodes) for device in found] == legs + direct
    assert all(device.model == "npn13g2" for device in found)


def test_flat_nodes_are_ngspice_vectors(cases, hbt_run):
    (op,) = read_raw(hbt_run / "op.raw")
    nodes = {node for device in instances(cases / "hbt" / "deck.sp", "xdut", "npn13g2")
             for node in device.nodes if node != "0"}
    assert nodes == {"out", "bias", "aux", "xdut.tail"} | {f"xdut.x{k}.e" for k in range(1, 7)}
    assert all(f"v({node})" in op.vectors for node in nodes)


def test_top_level_target_instance(cases):
    (device,) = instances(cases / "hbt" / "deck.sp", "XQTOP", "npn13g2")
    assert device.path == "xqtop"
    assert device.nodes == ("vcc", "bias", "out", "0")


# Deck syntax

def test_continuation_comments_and_parameters(tmp_path):
    deck = write_deck(tmp_path, """title line Xignored a b npn13G2
* comment
.SUBCKT Leg C B
+ E params: w=1
XQ c b e GND NPN13G2 Nx = 2 ; trailing comment
*+ not a continuation of the comment
X2 c b inner 0 npn13g2 le={w * 2}
.ENDS Leg
.param w=1
xtop n1 n2
+ n3 leg w = 3
.control
xfake a b c d npn13g2
.endc
""")
    found = instances(deck, "xtop", "npn13g2")
    assert [(device.path, device.nodes) for device in found] == [
        ("xtop.xq", ("n1", "n2", "n3", "0")),
        ("xtop.x2", ("n1", "n2", "xtop.inner", "0")),
    ]


def test_undefined_subckt_is_ignored(tmp_path):
    deck = write_deck(tmp_path, """* deck
.subckt cell a
XR a 0 0 rppd w=1e-6 l=2e-6
XQ a a 0 0 npn13g2
.ends
xdut n cell
""")
    assert [device.path for device in instances(deck, "xdut", "npn13g2")] == ["xdut.xq"]


def test_global_nodes_keep_their_name(tmp_path):
    deck = write_deck(tmp_path, """* deck
.global vdd
.subckt cell a
XQ vdd a mid 0 npn13g2
.ends
xdut n cell
""")
    (device,) = instances(deck, "xdut", "npn13g2")
    assert device.nodes == ("vdd", "n", "xdut.mid", "0")


def test_lib_lines_are_ignored(tmp_path):
    deck = write_deck(tmp_path, """* deck
.lib /nowhere/cornerHBT.lib hbt_typ
XQ a b c 0 npn13g2
""")
    assert len(instances(deck, "xq", "npn13g2")) == 1


def test_relative_and_absolute_includes(tmp_path, cases):
    (tmp_path / "sub").mkdir()
    write_deck(tmp_path, f".include {cases / 'hbt' / 'cell.sp'}\n", name="sub/parts.sp")
    deck = write_deck(tmp_path, """* deck
.include "sub/parts.sp"
xdut o b r cell
""")
    found = instances(deck, "xdut", "npn13g2")
    assert len(found) == 7
    assert found[0].nodes == ("o", "b", "xdut.x1.e", "0")


def test_nothing_found_is_empty(cases):
    assert instances(cases / "hbt" / "deck.sp", "xdut", "npn13g2hv") == []


# Refused decks

def test_missing_deck(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_deck(tmp_path / "absent.sp")


def test_missing_include(tmp_path):
    deck = write_deck(tmp_path, "* deck\n.include parts/absent.sp\nxdut a cell\n")
    with pytest.raises(NetlistError, match="absent.sp not found"):
        read_deck(deck)


def test_port_count_mismatch(tmp_path):
    deck = write_deck(tmp_path, """* deck
.subckt leg c b e
XQ c b e 0 npn13g2
.ends
.subckt cell a b
X1 a b leg
.ends
xdut n m cell
""")
    with pytest.raises(NetlistError, match="xdut.x1 connects 2 nodes, subckt leg has 3 ports"):
        instances(deck, "xdut", "npn13g2")


def test_top_instance_port_count_mismatch(tmp_path):
    deck = write_deck(tmp_path, "* deck\n.subckt cell a b\n.ends\nxdut n cell\n")
    with pytest.raises(NetlistError, match="ports"):
        instances(deck, "xdut", "npn13g2")


def test_unknown_top_instance(cases):
    with pytest.raises(NetlistError, match="no top-level instance xnone"):
        instances(cases / "hbt" / "deck.sp", "xnone", "npn13g2")


def test_missing_ends(tmp_path):
    deck = write_deck(tmp_path, "* deck\n.subckt cell a\nXQ a a 0 0 npn13g2\n")
    with pytest.raises(NetlistError, match="no .ends"):
        read_deck(deck)


def test_nested_subckt(tmp_path):
    deck = write_deck(tmp_path, "* deck\n.subckt a x\n.subckt b y\n.ends\n.ends\n")
    with pytest.raises(NetlistError, match="nested"):
        read_deck(deck)


def test_recursive_subckt(tmp_path):
    deck = write_deck(tmp_path, "* deck\n.subckt a x\nX1 x a\n.ends\nxdut n a\n")
    with pytest.raises(NetlistError, match="itself"):
        find_instances(read_deck(deck), "xdut", "npn13g2")


def test_include_loop(tmp_path):
    write_deck(tmp_path, ".include deck.sp\n", name="parts.sp")
    deck = write_deck(tmp_path, "* deck\n.include parts.sp\n")
    with pytest.raises(NetlistError, match="itself"):
        read_deck(deck)


def test_continuation_without_line(tmp_path):
    write_deck(tmp_path, "+ a b\n", name="parts.sp")
    deck = write_deck(tmp_path, "* deck\n.include parts.sp\n")
    with pytest.raises(NetlistError, match="continuation"):
        read_deck(deck)


# Repeated subcircuits, as signoff writes a cell used by the bench and by the DUT

def test_identical_repeat_is_kept_once(tmp_path):
    leg = ".subckt leg c b\nXQ c b e 0 npn13g2\n.ends leg\n"
    deck = write_deck(tmp_path, "* deck\n" + leg + leg + "xdut n m leg\n")
    found = instances(deck, "xdut", "npn13g2")
    assert [device.path for device in found] == ["xdut.xq"]


def test_different_repeat_fails(tmp_path):
    deck = write_deck(tmp_path, """* deck
.subckt leg c b
XQ c b e 0 npn13g2
.ends leg
.subckt leg c b
XQ b c e 0 npn13g2
.ends leg
xdut n m leg
""")
    with pytest.raises(NetlistError, match="defined again and differently"):
        read_deck(deck)
