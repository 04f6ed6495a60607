"""Linearity and full-scale benches: figures from one operating point"""

import pytest

from rumgrid.benches import block_op, fullscale, linearity, run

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


def test_figures_by_hand(signoff_run, monkeypatch, capsys):
    # cell 1 switches first and is 1 % low: INL is 0.01 x 16 LSB less its share of the line
    monkeypatch.setattr(run, "operating_point", lambda setting: solution(setting.out, low_cell=1))
    assert linearity.main([]) == 0
    figures = printed(capsys.readouterr().out)
    lsb_per_cell = 16 * 1023 / (1023 - 0.16)
    expected = 0.01 * lsb_per_cell * (1 - 16 / 1023)
    print(figures)
    assert figures["inl_lsb"] == pytest.approx(expected, rel=1e-3)
    assert figures["bias_spread_mv"] == pytest.approx(0.43, rel=1e-6)
    assert figures["op_iterations"] == 22
    assert (signoff_run / "curve.csv").is_file() and (signoff_run / "offsets.csv").is_file()


def test_fullscale_prints_ioutp(signoff_run, monkeypatch, capsys):
    monkeypatch.setattr(run, "operating_point", lambda setting: solution(setting.out))
    assert fullscale.main([]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["ifs_ma"] == pytest.approx(63 * CELL * 1e3 + 15 / 16 * CELL * 1e3, rel=1e-6)


def test_mismatch_sample_under_signoff_fails(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setattr(run, "operating_point", lambda setting: pytest.fail("must not solve"))
    assert linearity.main([]) == 1
    assert "not run under signoff" in capsys.readouterr().out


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
