"""Settling study: deck variants and the cross-check's inputs"""

from pathlib import Path

import pytest

from scripts.settle_study import (BENCH, CELLS, PROBES, StudyError, bench_body,
                                  cross_check, decoupling_lines)

TEXT = BENCH.read_text()


def test_bench_keeps_its_decoupling_cell():
    body = bench_body(TEXT, "cell", "lumped")
    print("cell: XC kept")
    assert "XC VB0 VBCAS 0 decoupling" in body
    assert not body.startswith("* full-scale step")


def test_no_decoupling_drops_the_instance():
    body = bench_body(TEXT, "none", "lumped")
    print("none: no XC, no cap_cmim")
    assert "decoupling" not in body.split(".control")[0].replace("* decouple", "")
    assert "cap_cmim" not in body


def test_decoupling_by_value():
    lines = decoupling_lines("10")
    side = float(lines[0].split("w=")[1].split("e-6")[0])
    print(f"10 pF: {lines}")
    assert len(lines) == 2 and side ** 2 * 1.5e-3 == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("text", ["ten", "0", "-5", ""])
def test_garbled_decoupling_fails(text):
    with pytest.raises(StudyError):
        decoupling_lines(text)
    print(f"decoupling {text!r}: refused")


def test_drawn_cells_replace_the_mirrors():
    body = bench_body(TEXT, "cell", "cells")
    cells = [line for line in body.splitlines() if line.endswith(" unary_cell")]
    print(f"cells form: {len(cells)} unary cells")
    assert len(cells) == CELLS
    assert "GB0" not in body and "XBANK" in body and "sparse" not in body
    assert "xu." not in body and "icas" not in body


def test_unknown_form_fails():
    with pytest.raises(StudyError):
        bench_body(TEXT, "cell", "array")
    print("form 'array': refused")


def test_bench_without_decoupling_line_fails():
    with pytest.raises(StudyError):
        bench_body(TEXT.replace("XC VB0 VBCAS 0 decoupling", ""), "none", "lumped")
    print("bench without XC: refused")


def test_cross_check_needs_every_probe(tmp_path):
    printed = "\n".join(f"@q.xu.{device}.qnpn13g2[{name}] = 1e-15"
                        for device, names in PROBES.items() for name in names)
    short = "\n".join(printed.splitlines()[1:])
    with pytest.raises(StudyError):
        cross_check(tmp_path, short, {"name": "tt", "temp": 27, "params": {"tedge": 5e-11}},
                    Path("none.spice"), 2e-3)
    print("a missing probe line: refused")
