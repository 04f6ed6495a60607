"""Collector-emitter stress tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rumgrid.measure import MeasureError
from rumgrid.measure.netlist import instances
from rumgrid.measure.rawfile import read_raw
from rumgrid.measure.vce import main, measure_stress

ROOT = Path(__file__).resolve().parent.parent
JUDGED = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$")

PAIR_DECK = """* two devices
.subckt pair c1 c2 b e
XA c1 b e 0 npn13G2
XB c2 b e 0 npn13G2
.ends
XDUT n1 n2 nb ne pair
"""


@pytest.fixture
def pair_deck(tmp_path):
    path = tmp_path / "pair.sp"
    path.write_text(PAIR_DECK)
    return path


def pair_raw(write_raw, name, c1, c2, base=0.8, emitter=0.0):
    rows = [[0.0, 1.0, 1.0, base, emitter],
            [1e-9, c1, c2, base, emitter],
            [2e-9, 1.1, 1.1, base, emitter]]
    return write_raw(name, ["time", "v(n1)", "v(n2)", "v(nb)", "v(ne)"], rows)


# Worst device and file, both orders

@pytest.mark.parametrize("c1, c2, device", [(2.0, 1.5, "xdut.xa"), (1.5, 2.0, "xdut.xb")])
def test_worst_device(pair_deck, write_raw, c1, c2, device):
    raw = pair_raw(write_raw, "one.raw", c1, c2, emitter=0.25)
    stress = measure_stress(pair_deck, "xdut", [raw])
    assert stress.vce.value == pytest.approx(1.75)
    assert stress.vce.device == device
    assert stress.vce.point == 1
    assert stress.devices == 2


@pytest.mark.parametrize("first, second, worst",
                         [(2.0, 1.5, "first.raw"), (1.5, 2.0, "second.raw")])
def test_worst_file(pair_deck, write_raw, first, second, worst):
    raws = [pair_raw(write_raw, "first.raw", first, 1.0),
            pair_raw(write_raw, "second.raw", second, 1.0)]
    stress = measure_stress(pair_deck, "xdut", raws)
    assert stress.vce.value == pytest.approx(2.0)
    assert Path(stress.vce.file).name == worst


@pytest.mark.parametrize("c1, c2, device", [(0.1, 0.3, "xdut.xa"), (0.3, 0.1, "xdut.xb")])
def test_worst_base_collector(pair_deck, write_raw, c1, c2, device):
    raw = pair_raw(write_raw, "one.raw", c1, c2, base=0.9)
    stress = measure_stress(pair_deck, "xdut", [raw])
    assert stress.vbc.value == pytest.approx(0.8)
    assert stress.vbc.device == device


@pytest.mark.parametrize("first, second, worst",
                         [(0.1, 0.3, "first.raw"), (0.3, 0.1, "second.raw")])
def test_worst_base_collector_file(pair_deck, write_raw, first, second, worst):
    raws = [pair_raw(write_raw, "first.raw", first, 1.0, base=0.9),
            pair_raw(write_raw, "second.raw", second, 1.0, base=0.9)]
    stress = measure_stress(pair_deck, "xdut", raws)
    assert stress.vbc.value == pytest.approx(0.8)
    assert Path(stress.vbc.file).name == worst


def test_bare_node_names(pair_deck, write_raw):
    raw = write_raw("bare.raw", ["n1", "n2", "nb", "ne"], [[1.2, 1.0, 0.8, 0.1]],
                    plotname="Operating Point")
    stress = measure_stress(pair_deck, "xdut", [raw])
    assert stress.vce.value == pytest.approx(1.1)
    assert stress.vce.device == "xdut.xa"


def test_grounded_emitter_needs_no_vector(tmp_path, write_raw):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.subckt one c b\nXQ c b 0 0 npn13g2\n.ends\nxdut n1 nb one\n")
    raw = write_raw("op.raw", ["v(n1)", "v(nb)"], [[1.3, 0.8]], plotname="Operating Point")
    stress = measure_stress(deck, "xdut", [raw])
    assert stress.vce.value == pytest.approx(1.3)
    assert stress.vbc.value == pytest.approx(-0.5)


def test_real_two_level_cell(cases, hbt_run):
    deck = cases / "hbt" / "deck.sp"
    raws = [hbt_run / "op.raw", hbt_run / "tran.raw"]
    stress = measure_stress(deck, "xdut", raws)

    # Recompute the worst by hand
    candidates = []
    for raw in raws:
        for plot in read_raw(raw):
            for device in instances(deck, "xdut", "npn13g2"):
                collector = plot.vectors[f"v({device.nodes[0]})"]
                emitter = plot.vectors[f"v({device.nodes[2]})"]
                candidates.append((float(np.max(collector - emitter)), device.path, str(raw)))
    best = max(candidates)
    assert (stress.vce.value, stress.vce.device, stress.vce.file) == best
    assert stress.devices == 7


# Refused input

def test_missing_node_vector(pair_deck, write_raw):
    raw = write_raw("short.raw", ["time", "v(n1)", "v(nb)", "v(ne)"], [[0, 1, 0.8, 0]])
    with pytest.raises(MeasureError, match=r"no vector v\(n2\) for pin c of xdut.xb"):
        measure_stress(pair_deck, "xdut", [raw])


def test_node_missing_in_second_file(pair_deck, write_raw):
    good = pair_raw(write_raw, "good.raw", 1.0, 1.0)
    bad = write_raw("bad.raw", ["time", "v(n1)", "v(n2)", "v(nb)"], [[0, 1, 1, 0.8]])
    with pytest.raises(MeasureError, match=r"bad.raw.*v\(ne\) for pin e of xdut.xa"):
        measure_stress(pair_deck, "xdut", [good, bad])


def test_missing_raw_file(pair_deck, tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure_stress(pair_deck, "xdut", [tmp_path / "absent.raw"])


def test_no_raw_file(pair_deck):
    with pytest.raises(MeasureError, match="no raw file"):
        measure_stress(pair_deck, "xdut", [])


def test_no_device_under_instance(tmp_path, write_raw):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.subckt one a\nR1 a 0 1k\n.ends\nxdut n one\n")
    raw = write_raw("op.raw", ["v(n)"], [[1.0]])
    with pytest.raises(MeasureError, match="no npn13G2 under xdut"):
        measure_stress(deck, "xdut", [raw])


def test_device_with_three_nodes(tmp_path, write_raw):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.subckt one a\nXQ a a 0 npn13g2\n.ends\nxdut n one\n")
    raw = write_raw("op.raw", ["v(n)"], [[1.0]])
    with pytest.raises(MeasureError, match="connects 3 nodes"):
        measure_stress(deck, "xdut", [raw])


# Command line

def test_command_line_output(pair_deck, write_raw, capsys):
    raw = pair_raw(write_raw, "one.raw", 0.6, 2.0, base=0.9, emitter=0.25)
    assert main([str(pair_deck), "--under", "xdut", str(raw)]) == 0
    lines = capsys.readouterr().out.splitlines()
    judged = [line for line in lines if JUDGED.match(line)]
    assert judged == ["vce_max_v = 1.75", "vbc_max_v = 0.3"]
    assert f"vce_worst: device=xdut.xb file={raw}" in lines
    assert f"vbc_worst: device=xdut.xa file={raw}" in lines


def test_command_line_failure_message(pair_deck, tmp_path, capsys):
    assert main([str(pair_deck), "--under", "xdut", str(tmp_path / "absent.raw")]) == 1
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1
    assert err.startswith("vce: error:") and "absent.raw" in err


def test_command_line_needs_raw_files(pair_deck, capsys):
    assert main([str(pair_deck), "--under", "xdut"]) == 1
    assert len(capsys.readouterr().err.splitlines()) == 1


def run_module(*args):
    return subprocess.run([sys.executable, "-m", "rumgrid.measure.vce", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_process_on_real_files(cases, hbt_run):
    result = run_module(cases / "hbt" / "deck.sp", "--under", "xdut",
                        hbt_run / "op.raw", hbt_run / "tran.raw")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if JUDGED.match(line))
    assert set(figures) == {"vce_max_v", "vbc_max_v"}
    assert 0 < float(figures["vce_max_v"]) < 2.5


def test_process_fails_without_device(cases, hbt_run):
    result = run_module(cases / "hbt" / "deck.sp", "--under", "xdut.x1", hbt_run / "op.raw")
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1
    assert "no top-level instance" in result.stderr


@pytest.mark.parametrize("deck_text, message", [
    ("* deck\n.include absent.sp\nxdut n one\n", "not found"),
    ("* deck\n.subckt one a b\nXQ a b 0 0 npn13g2\n.ends\nxdut n one\n", "ports"),
])
def test_command_line_bad_deck(tmp_path, write_raw, capsys, deck_text, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    raw = write_raw("op.raw", ["v(n)"], [[1.0]])
    assert main([str(deck), "--under", "xdut", str(raw)]) == 1
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and message in err


@pytest.mark.parametrize("garble", ["number", "truncated", "count"])
def test_command_line_garbled_raw(pair_deck, write_raw, capsys, garble):
    raw = pair_raw(write_raw, "one.raw", 1.0, 1.0)
    text = raw.read_text()
    if garble == "number":
        text = text.replace("\t1.1\n", "\t1.1.1\n", 1)
    elif garble == "truncated":
        text = text[:text.index(" 2\t")]
    else:
        text = text.replace("No. Variables: 5", "No. Variables: 6")
    raw.write_text(text)
    assert main([str(pair_deck), "--under", "xdut", str(raw)]) == 1
    assert len(capsys.readouterr().err.splitlines()) == 1
