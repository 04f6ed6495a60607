"""Linearity and full-scale benches: figures from one operating point"""

import pytest

from rumgrid import spice
from rumgrid.benches import block_op, carry, fullscale, linearity, run
from rumgrid.measure.linearity import CARRY_CODES, levels

CELL = 31.28e-6


def solution(folder, low_cell=None):
    currents = {f"U{k}": CELL for k in range(1, 64)}
    currents |= {f"B{bit}": CELL / 16 * (1 << bit) for bit in range(4)}
    if low_cell:
        currents[f"U{low_cell}"] *= 0.99
    offsets = {k: 1.4615 for k in range(1, 64)}
    offsets[20] += 0.00031
    offsets[41] -= 0.00012
    return block_op.Solution(currents=currents, ioutp_a=sum(currents.values()), ioutn_a=1e-10,
                             offsets=offsets, iterations=22, stepping=[], analysis_s=11.0,
                             wall_s=30.0, folder=str(folder))


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* stand-in\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    folder = tmp_path / "spec" / "linearity" / "tt"
    for name, value in {"SIGNOFF_NETLIST": netlist, "SIGNOFF_HEADER": header,
                        "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": ""}.items():
        monkeypatch.setenv(name, str(value))
    return folder


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}


def fake_sweep(offset_lsb=0.0):
    """A carry sweep that finds the loop's levels, with code 512 moved by offset_lsb."""
    def sweep(netlist, header, folder, timeout, init=None):
        currents = solution(folder, low_cell=1).currents
        unary = [currents[f"U{k}"] for k in range(1, 64)]
        bits = [currents[f"B{bit}"] for bit in range(4)]
        loop = levels(unary, bits)
        measured = loop[CARRY_CODES]
        measured[CARRY_CODES.index(512)] += offset_lsb * (loop[-1] - loop[0]) / 1023
        text = "Total iterations = 1500\nTotal analysis time (seconds) = 300.0\n"
        return measured, spice.Run(folder, text, 310.0)
    return sweep


def test_figures_by_hand(signoff_run, monkeypatch, capsys):
    # cell 1 switches first and is 1 % low: INL is 0.01 x 16 LSB less its share of the line
    monkeypatch.setattr(run, "operating_point", lambda setting: solution(setting.out, low_cell=1))
    monkeypatch.setattr(carry, "sweep", fake_sweep(0.03))
    monkeypatch.setattr(spice, "kit_root", lambda: signoff_run)
    assert linearity.main(["--carry"]) == 0
    figures = printed(capsys.readouterr().out)
    lsb_per_cell = 16 * 1023 / (1023 - 0.16)
    expected = 0.01 * lsb_per_cell * (1 - 16 / 1023)
    print(figures)
    assert figures["inl_lsb"] == pytest.approx(expected, rel=1e-3)
    assert figures["bias_spread_mv"] == pytest.approx(0.43, rel=1e-6)
    assert figures["op_iterations"] == 22
    assert (signoff_run / "curve.csv").is_file() and (signoff_run / "offsets.csv").is_file()

    # The carry gap is the step at 512 against the loop's
    assert figures["carry_gap_lsb"] == pytest.approx(0.03, rel=1e-3)
    assert figures["carry_gap_u"] == 32 and figures["carry_iterations"] == 1500
    assert (signoff_run / "carry.csv").read_text().startswith("code,amps\n15,")


def test_no_carry_sweep_unless_asked(signoff_run, monkeypatch, capsys):
    monkeypatch.setattr(run, "operating_point", lambda setting: solution(setting.out))
    monkeypatch.setattr(carry, "sweep", lambda *args: pytest.fail("must not sweep"))
    assert linearity.main([]) == 0
    assert "carry_gap_lsb" not in capsys.readouterr().out


def test_fullscale_prints_ioutp(signoff_run, monkeypatch, capsys):
    monkeypatch.setattr(run, "operating_point", lambda setting: solution(setting.out))
    assert fullscale.main([]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["ifs_ma"] == pytest.approx(63 * CELL * 1e3 + 15 / 16 * CELL * 1e3, rel=1e-6)


def test_mismatch_sample_has_no_carry_sweep(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setattr(run, "operating_point", lambda setting: solution(setting.out))
    monkeypatch.setattr(carry, "sweep", lambda *args: pytest.fail("must not sweep"))
    assert linearity.main([]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["inl_lsb"] < 0.01 and "carry_gap_lsb" not in figures


@pytest.mark.parametrize("missing", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER"])
def test_missing_input_fails(signoff_run, monkeypatch, capsys, missing):
    monkeypatch.delenv(missing)
    assert linearity.main([]) == 1
    assert fullscale.main([]) == 1
    print(capsys.readouterr().out.strip())


def test_under_signoff_the_run_is_shared(signoff_run):
    setting = run.setting(run.parser("x").parse_args([]))
    assert setting.share == signoff_run.parents[1] / "block_op"
    assert setting.corner == "tt" and setting.seed == ""
