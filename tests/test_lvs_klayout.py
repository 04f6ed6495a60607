"""Kit KLayout LVS result reading and schematic conversion"""

from pathlib import Path

import pytest

from scripts import lvs_klayout
from scripts.lvs_klayout import (ConversionError, ReportError, convert_schematic,
                                 read_log_verdict, read_report, read_result)


@pytest.fixture
def lvs(cases):
    return cases / "lvs_klayout"


# Deck log

def test_log_match(lvs):
    assert read_log_verdict((lvs / "match.log.txt").read_text()) is True


def test_log_mismatch(lvs):
    assert read_log_verdict((lvs / "mismatch.log.txt").read_text()) is False


def test_log_without_verdict(lvs):
    with pytest.raises(ReportError, match="no verdict"):
        read_log_verdict((lvs / "unfinished.log.txt").read_text())


def test_log_with_both_verdicts(lvs):
    text = (lvs / "match.log.txt").read_text() + (lvs / "mismatch.log.txt").read_text()
    with pytest.raises(ReportError, match="both verdicts"):
        read_log_verdict(text)


# Deck report

def test_report_match(lvs):
    assert read_report((lvs / "match.lvsdb").read_text(), "switch_pair") == (True, [])


def test_report_mismatch_names_the_device(lvs):
    matched, problems = read_report((lvs / "mismatch.lvsdb").read_text(), "current_cell")
    assert not matched
    assert problems == [
        "circuit current_cell / CURRENT_CELL: no match",
        "  net $4 / E: mismatch",
        "  net AVSS / AVSS: mismatch",
        "  device $1 D$rppd w=0.5 l=29.895 ps=0.18 b=9 m=1"
        " / R1 RPPD w=0.5 l=28.84 ps=0 b=9 m=1: match with warning",
    ]


def test_report_with_a_matcher_log(lvs):
    # The kit's deck logs its messages inside a mismatched pair, as it did on
    # the placed array whose outputs are still separate pieces.
    matched, problems = read_report((lvs / "logged_mismatch.lvsdb").read_text(), "current_cell")
    print("\n".join(problems))
    assert not matched
    assert problems[:2] == [
        "circuit current_cell / CURRENT_CELL: no match",
        "  log: Net IOUTN is not matching any net from reference netlist (2 times)",
    ]


def test_report_truncated(lvs):
    with pytest.raises(ReportError, match="open bracket"):
        read_report((lvs / "truncated.lvsdb").read_text(), "current_cell")


def test_report_for_another_cell(lvs):
    with pytest.raises(ReportError, match="no layout circuit unary_cell"):
        read_report((lvs / "match.lvsdb").read_text(), "unary_cell")


def test_report_circuit_on_one_side():
    text = "#%lvsdb-klayout\nJ(\n)\nH(\n)\nZ(\n X(current_cell () X)\n)\n"
    assert read_report(text, "current_cell") == (False, ["circuit current_cell / (none): no match"])


def test_report_without_header():
    with pytest.raises(ReportError, match="lvsdb-klayout"):
        read_report("J(\n)\n", "current_cell")


# Log and report together

def test_result_match(lvs):
    assert read_result(lvs / "match.log.txt", lvs / "match.lvsdb", "switch_pair") == (True, [])


def test_result_disagreement(lvs):
    with pytest.raises(ReportError, match="disagrees"):
        read_result(lvs / "match.log.txt", lvs / "mismatch.lvsdb", "current_cell")


def test_result_missing_report(lvs, tmp_path):
    with pytest.raises(ReportError, match="missing deck output"):
        read_result(lvs / "match.log.txt", tmp_path / "switch_pair.lvsdb", "switch_pair")


# Schematic conversion

def write(path, text):
    path.write_text(text)
    return path


def test_conversion_to_kit_forms(tmp_path):
    write(tmp_path / "leg.spice", ".subckt leg C B AVSS\n"
          "XQ1 C B E AVSS npn13G2 Nx=1\n"
          "XR1 E AVSS AVSS rppd w=0.5e-6 l=28.84e-6 b=9 m=1\n"
          ".ends leg\n")
    top = write(tmp_path / "top.spice", ".include leg.spice\n.subckt top C B AVSS\n"
                "X1 C B AVSS leg\n.ends top\n")
    converted = convert_schematic(top, tmp_path / "out")
    assert converted == tmp_path / "out" / "top.spice"
    leg = (tmp_path / "out" / "leg.spice").read_text().splitlines()
    assert "QQ1 C B E AVSS npn13G2 le=900e-9 we=70.0n m=1" in leg
    assert "RR1 E AVSS 0 $SUB=AVSS $[rppd] w=0.5e-6 l=28.84e-6 b=9 m=1" in leg
    assert "X1 C B AVSS leg" in converted.read_text().splitlines()


def test_conversion_reads_a_shared_include_once(tmp_path):
    write(tmp_path / "leg.spice", ".subckt leg C B AVSS\nXQ1 C B AVSS AVSS npn13G2 Nx=1\n"
          ".ends leg\n")
    for name in ("left", "right"):
        write(tmp_path / f"{name}.spice", f".include leg.spice\n.subckt {name} C B AVSS\n"
              f"X1 C B AVSS leg\n.ends {name}\n")
    top = write(tmp_path / "top.spice", ".include left.spice\n.include right.spice\n"
                ".subckt top C B AVSS\nXL C B AVSS left\nXR C B AVSS right\n.ends top\n")
    out = tmp_path / "out"
    convert_schematic(top, out)
    includes = [line for name in ("top", "left", "right")
                for line in (out / f"{name}.spice").read_text().splitlines()
                if line.startswith(".include leg.spice")]
    commented = [name for name in ("left", "right")
                 if "* .include leg.spice" in (out / f"{name}.spice").read_text().splitlines()]
    assert len(includes) == 1
    assert len(commented) == 1


@pytest.mark.parametrize("devices, expected", [
    (["XR1 A N S rppd w=0.5e-6 l=28.84e-6 b=9 ps=0.18e-6",
      "XR2 N B S rppd w=0.5e-6 l=29.25e-6 b=0"],
     ["RR1 A N 0 $SUB=S $[rppd] w=0.5e-6 l=28.84e-6 ps=0.18e-6 b=9 m=1",
      "RR2 N B 0 $SUB=S $[rppd] w=0.5e-6 l=29.25e-6 b=0 m=1"]),
    (["XMR G G S S sg13_lv_nmos w=2u l=2u ng=1",
      "XMD1 S S S S sg13_lv_nmos w=2u l=2u"],
     ["MMR G G S S sg13_lv_nmos w=2u l=2u ng=1 m=1",
      "MMD1 S S S S sg13_lv_nmos w=2u l=2u ng=1 m=1"]),
    (["XCC A S cap_cmim w=36.5e-6 l=36.5e-6"],
     ["CCC A S cap_cmim w=36.5e-6 l=36.5e-6 m=1"]),
], ids=["rppd keeps every parameter", "nmos", "mim"])
def test_conversion_of_device_lines(tmp_path, devices, expected):
    body = "\n".join(devices)
    top = write(tmp_path / "top.spice", f".subckt top A B G N P S\n{body}\n.ends top\n")
    lines = convert_schematic(top, tmp_path / "out").read_text().splitlines()
    for line in expected:
        assert line in lines


@pytest.mark.parametrize("device, match", [
    ("XR1 IREF G AVSS rppd w=0.5e-6 l=2e-6 trise=5", "trise"),
    ("XQ1 IREF G P AVSS npn13G2 Nx=1 le=1e-6", "le"),
    ("XM0A P G AVSS sg13_lv_nmos w=2u l=2u ng=1", "4 nodes"),
    ("XM0A P G AVSS AVSS sg13_lv_nmos w=2u l=2u ng=1 nf=2", "nf"),
    ("XCC IREF cap_cmim w=36.5e-6 l=36.5e-6", "2 nodes"),
    ("XCC IREF AVSS cap_cmim w=36.5e-6 l=36.5e-6 wfeed=3e-6", "wfeed"),
], ids=["unknown rppd parameter", "unknown npn parameter", "nmos without bulk",
        "unknown nmos parameter", "mim with one node", "unknown mim parameter"])
def test_conversion_refuses_bad_device_line(tmp_path, device, match):
    top = write(tmp_path / "top.spice", f".subckt top IREF G P AVSS\n{device}\n.ends top\n")
    with pytest.raises(ConversionError, match=match):
        convert_schematic(top, tmp_path / "out")


def test_conversion_refuses_unknown_device(tmp_path):
    top = write(tmp_path / "top.spice", ".subckt top A B\nXR1 A B B rhigh w=1e-6 l=1e-6\n.ends\n")
    with pytest.raises(ConversionError, match="rhigh"):
        convert_schematic(top, tmp_path / "out")


def test_conversion_missing_include(tmp_path):
    top = write(tmp_path / "top.spice", ".include gone.spice\n")
    with pytest.raises(ConversionError, match="gone.spice"):
        convert_schematic(top, tmp_path / "out")


# Known misses come from the pending list

def outcome(cell, matched, verdict):
    return lvs_klayout.CellResult(cell, matched, verdict, 1.0, Path("x.log"), [])


def test_pending_rows_list_cells(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("rumgrid:kit_lvs_deck  tool: general row\n"
                       "rumgrid:kit_lvs_deck:leg  tool: bent rppd read as longer\n"
                       "dac10_msb:drc:dac10_msb  not built yet\n")
    assert lvs_klayout.listed_misses(pending) == {"leg": "tool: bent rppd read as longer"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(lvs_klayout.ReportError, match="cannot read the pending list"):
        lvs_klayout.listed_misses(tmp_path / "absent")


def test_listed_mismatch_passes_and_unlisted_fails():
    listed = {"leg": "tool: reason"}
    assert lvs_klayout.judge(outcome("leg", False, "mismatch"), listed) == (
        "mismatch, listed as pending", False)
    assert lvs_klayout.judge(outcome("pair", False, "mismatch"), listed) == ("mismatch", True)


def test_listed_cell_that_matches_fails():
    assert lvs_klayout.judge(outcome("leg", True, "match"), {"leg": "r"}) == (
        "match, pending row to remove", True)


def test_listed_cell_with_an_error_still_fails():
    assert lvs_klayout.judge(outcome("leg", False, "timeout"), {"leg": "r"}) == ("timeout", True)
    assert lvs_klayout.judge(outcome("leg", False, "error"), {"leg": "r"}) == ("error", True)
