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


# sg13_lv_nmos across all four terminals

BIAS_PORTS = ("d1", "g1", "s1", "b1", "d2", "g2", "s2", "b2", "c", "b", "e")
BIAS_DECK = """* bias block with both kinds
.subckt bias d1 g1 s1 b1 d2 g2 s2 b2 c b e
XQ c b e 0 npn13G2 Nx=1
XM1 d1 g1 s1 b1 sg13_lv_nmos w=1u l=0.5u
XM2 d2 g2 s2 b2 SG13_LV_NMOS w=2u l=0.5u
.ends bias
""" + "".join(f"{top} {' '.join(f'{top}_{port}' for port in BIAS_PORTS)} bias\n"
              for top in ("xbias", "xdut"))
LV_PAIR_NAMES = [f"{first}-{second}" for first, second in
                 [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")]]


@pytest.fixture
def bias_deck(tmp_path):
    path = tmp_path / "bias.sp"
    path.write_text(BIAS_DECK)
    return path


def bias_voltages(**changes):
    voltages = {}
    for top in ("xbias", "xdut"):
        voltages.update({f"{top}_{port}": 0.6 for port in BIAS_PORTS})
        voltages.update({f"{top}_c": 1.0, f"{top}_b": 0.8, f"{top}_e": 0.1})
    voltages.update(changes)
    return voltages


def centred(top, high, low, difference):
    return bias_voltages(**{f"{top}_{high}": 0.6 + difference / 2,
                            f"{top}_{low}": 0.6 - difference / 2})


def bias_plot(make_raw, voltages, plotname="Operating Point"):
    names = [f"v({node})" for node in voltages]
    return make_raw(names, [list(voltages.values())], plotname=plotname)


def bias_raw(tmp_path, make_raw, name, voltages):
    path = tmp_path / name
    path.write_text(bias_plot(make_raw, voltages))
    return path


@pytest.fixture(scope="module")
def stress_run(kit_run):
    return kit_run("stress", ("op.raw", "tran.raw"))


def test_lv_figure_is_exact(bias_deck, tmp_path, make_raw, capsys):
    raw = bias_raw(tmp_path, make_raw, "op.raw",
                   bias_voltages(xbias_d1=0.9, xbias_g1=1.45, xbias_s1=0.5, xbias_b1=0.12))
    assert main([str(bias_deck), "--under", "xbias", "--lv", str(raw)]) == 0
    lines = capsys.readouterr().out.splitlines()
    judged = [line for line in lines if JUDGED.match(line)]
    assert judged == ["vce_max_v = 0.9", "vbc_max_v = -0.2", "lv_vmax_v = 1.33"]
    assert f"lv_worst: device=xbias.xm1 pair=g-b file={raw}" in lines
    assert "vce: found 1 npn13G2 and 2 sg13_lv_nmos under xbias" in lines


@pytest.mark.parametrize("first, second, device", [(1.0, 1.2, "xbias.xm2"),
                                                   (1.2, 1.0, "xbias.xm1")])
def test_lv_worst_device(bias_deck, tmp_path, make_raw, first, second, device):
    voltages = centred("xbias", "d1", "s1", first)
    voltages.update({"xbias_d2": 0.6 + second / 2, "xbias_s2": 0.6 - second / 2})
    raw = bias_raw(tmp_path, make_raw, "op.raw", voltages)
    stress = measure_stress(bias_deck, ["xbias"], [raw], lv=True)
    assert stress.lv.value == pytest.approx(1.2)
    assert (stress.lv.device, stress.lv.pair) == (device, "d-s")
    assert stress.lv_devices == 2


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("pair", LV_PAIR_NAMES)
def test_lv_worst_pair(bias_deck, tmp_path, make_raw, pair, sign):
    first, second = pair.split("-")
    raw = bias_raw(tmp_path, make_raw, "op.raw",
                   centred("xbias", f"{first}2", f"{second}2", sign * 1.1))
    stress = measure_stress(bias_deck, ["xbias"], [raw], lv=True)
    assert stress.lv.value == pytest.approx(1.1)
    assert (stress.lv.device, stress.lv.pair) == ("xbias.xm2", pair)


@pytest.mark.parametrize("first, second, worst", [(1.0, 1.25, "high"), (1.25, 1.0, "low")])
def test_lv_worst_plot(bias_deck, tmp_path, make_raw, first, second, worst):
    raw = tmp_path / "op.raw"
    raw.write_text(bias_plot(make_raw, centred("xbias", "g1", "s1", first), "low")
                   + bias_plot(make_raw, centred("xbias", "g1", "s1", second), "high"))
    stress = measure_stress(bias_deck, ["xbias"], [raw], lv=True)
    assert stress.lv.value == pytest.approx(1.25)
    assert (stress.lv.device, stress.lv.pair, stress.lv.plot) == ("xbias.xm1", "g-s", worst)


@pytest.mark.parametrize("first, second, worst",
                         [(1.0, 1.25, "second.raw"), (1.25, 1.0, "first.raw")])
def test_lv_worst_file(bias_deck, tmp_path, make_raw, first, second, worst):
    raws = [bias_raw(tmp_path, make_raw, "first.raw", centred("xbias", "d2", "b2", first)),
            bias_raw(tmp_path, make_raw, "second.raw", centred("xbias", "d2", "b2", second))]
    stress = measure_stress(bias_deck, ["xbias"], raws, lv=True)
    assert stress.lv.value == pytest.approx(1.25)
    assert (stress.lv.device, stress.lv.pair) == ("xbias.xm2", "d-b")
    assert Path(stress.lv.file).name == worst


def test_lv_not_measured_without_flag(bias_deck, tmp_path, make_raw, capsys):
    raw = bias_raw(tmp_path, make_raw, "op.raw", bias_voltages(xbias_g1=2.0))
    assert main([str(bias_deck), "--under", "xbias", str(raw)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if JUDGED.match(line)] == ["vce_max_v = 0.9",
                                                             "vbc_max_v = -0.2"]
    assert not [line for line in lines if line.startswith("lv_")]
    assert "vce: found 1 npn13G2 under xbias" in lines


# Several top-level instances

@pytest.mark.parametrize("top", ["xbias", "xdut"])
def test_worst_in_either_instance(bias_deck, tmp_path, make_raw, top):
    raw = bias_raw(tmp_path, make_raw, "op.raw",
                   bias_voltages(**{f"{top}_c": 1.5, f"{top}_s1": 1.9}))
    stress = measure_stress(bias_deck, ["xbias", "xdut"], [raw], lv=True)
    assert (stress.vce.value, stress.vce.device) == (pytest.approx(1.4), f"{top}.xq")
    assert (stress.lv.value, stress.lv.device) == (pytest.approx(1.3), f"{top}.xm1")
    assert (stress.devices, stress.lv_devices) == (2, 4)


def test_lv_only_instance_beside_npn_instance(tmp_path, write_raw):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.subckt mirror d g\nXM d g 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n"
                    ".subckt leg c b\nXQ c b 0 0 npn13G2\n.ends\n"
                    "xbias n1 n2 mirror\nxdut n3 n2 leg\n")
    raw = write_raw("op.raw", ["v(n1)", "v(n2)", "v(n3)"], [[1.1, 0.7, 1.2]],
                    plotname="Operating Point")
    stress = measure_stress(deck, ["xbias", "xdut"], [raw], lv=True)
    assert (stress.lv.value, stress.lv.pair) == (pytest.approx(1.1), "d-s")
    assert stress.vce.value == pytest.approx(1.2)
    with pytest.raises(MeasureError, match="no npn13G2 under xbias"):
        measure_stress(deck, ["xbias", "xdut"], [raw])
    with pytest.raises(MeasureError, match="no npn13G2 under xbias"):
        measure_stress(deck, ["xbias"], [raw], lv=True)


@pytest.mark.parametrize("unders, message", [
    (["xbias", "xnone"], "no top-level instance xnone"),
    (["xbias", "XBIAS"], "xbias given more than once"),
])
def test_bad_instance_list(bias_deck, tmp_path, make_raw, capsys, unders, message):
    raw = bias_raw(tmp_path, make_raw, "op.raw", bias_voltages())
    arguments = [argument for under in unders for argument in ("--under", under)]
    assert main([str(bias_deck), *arguments, "--lv", str(raw)]) == 1
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and message in err


def test_instance_without_devices(bias_deck, tmp_path, write_raw):
    deck = tmp_path / "deck.sp"
    deck.write_text(BIAS_DECK + ".subckt load a\nR1 a 0 1k\n.ends\nxload n load\n")
    raw = write_raw("op.raw", ["v(n)"], [[1.0]])
    with pytest.raises(MeasureError, match="no npn13G2 or sg13_lv_nmos under xload"):
        measure_stress(deck, ["xbias", "xload"], [raw], lv=True)


# Refused sg13_lv_nmos input

def test_lv_flag_without_lv_devices(pair_deck, write_raw, capsys):
    raw = pair_raw(write_raw, "one.raw", 1.0, 1.0)
    assert main([str(pair_deck), "--under", "xdut", "--lv", str(raw)]) == 1
    captured = capsys.readouterr()
    assert "no sg13_lv_nmos under xdut" in captured.err
    assert "lv_vmax_v" not in captured.out


def test_lv_device_with_three_nodes(tmp_path, write_raw):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.subckt one a\nXQ a a 0 0 npn13g2\n"
                    "XM a a 0 sg13_lv_nmos w=1u l=1u\n.ends\nxdut n one\n")
    raw = write_raw("op.raw", ["v(n)"], [[1.0]])
    with pytest.raises(MeasureError, match="xdut.xm connects 3 nodes, sg13_lv_nmos has 4"):
        measure_stress(deck, "xdut", [raw], lv=True)


def test_lv_missing_node_vector(bias_deck, tmp_path, make_raw):
    voltages = bias_voltages()
    del voltages["xbias_s2"]
    raw = bias_raw(tmp_path, make_raw, "op.raw", voltages)
    with pytest.raises(MeasureError, match=r"no vector v\(xbias_s2\) for pin s of xbias.xm2"):
        measure_stress(bias_deck, ["xbias"], [raw], lv=True)


@pytest.mark.parametrize("garble", ["cut", "values", "nan"])
def test_lv_garbled_op_raw(bias_deck, tmp_path, make_raw, capsys, garble):
    raw = bias_raw(tmp_path, make_raw, "op.raw", bias_voltages(xbias_d1=0.75))
    text = raw.read_text()
    if garble == "cut":
        text = text[:text.index("\t0.75\n") + 3]
    elif garble == "values":
        text = text.replace("Values:\n", "")
    else:
        text = text.replace("\t0.75\n", "\tnan\n", 1)
    raw.write_text(text)
    assert main([str(bias_deck), "--under", "xbias", "--lv", str(raw)]) == 1
    captured = capsys.readouterr()
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("vce: error:")
    assert "_max_v" not in captured.out


# Simulated bias stages

def test_real_lv_stress(cases, stress_run):
    deck = cases / "stress" / "deck.sp"
    raws = [stress_run / "op.raw", stress_run / "tran.raw"]
    stress = measure_stress(deck, ["xbias", "xdut"], raws, lv=True)

    # Recompute the worst by hand
    candidates = []
    for raw in raws:
        for plot in read_raw(raw):
            for top in ("xbias", "xdut"):
                for device in instances(deck, top, "sg13_lv_nmos"):
                    nodes = dict(zip("dgsb", device.nodes))
                    for pair in LV_PAIR_NAMES:
                        first, second = (plot.vectors[f"v({nodes[pin]})"]
                                         if nodes[pin] != "0" else 0.0 for pin in pair.split("-"))
                        candidates.append((float(np.max(np.abs(first - second))),
                                           device.path, pair, str(raw)))
    best = max(candidates)
    assert (stress.lv.value, stress.lv.device, stress.lv.pair, stress.lv.file) == best
    assert (stress.devices, stress.lv_devices) == (2, 4)


def test_process_on_real_lv_files(cases, stress_run):
    result = run_module(cases / "stress" / "deck.sp", "--under", "xbias", "--under", "xdut",
                        "--lv", stress_run / "op.raw", stress_run / "tran.raw")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if JUDGED.match(line))
    assert set(figures) == {"vce_max_v", "vbc_max_v", "lv_vmax_v"}
    assert 0 < float(figures["lv_vmax_v"]) < 2.5
    assert "lv_worst: device=" in result.stdout
