"""Switching order read back from the labels"""

import random
import subprocess
import sys

import klayout.db as db
import pytest

from rumgrid.checks import labels
from tests.cases import label_cases as cases


def run(capsys, gds_path, placement_path, expected):
    print(f"checking {gds_path.name} against {placement_path.name}", flush=True)
    progress = capsys.readouterr().out
    status = labels.main([str(gds_path), "--placement", str(placement_path)])
    output = capsys.readouterr().out
    print(progress + output, end="")
    assert status == expected, output
    return output


@pytest.fixture
def placement(tmp_path):
    return cases.write_placement(tmp_path / "placement.csv")


# Arrays that pass

def test_clean_array_passes(tmp_path, placement, capsys):
    gds_path = cases.write_gds(tmp_path / "clean.gds")
    output = run(capsys, gds_path, placement, 0)
    assert output.splitlines() == ["labels: PASS, 8 sequence numbers in their slots, "
                                   "bank at row 1 column 1"]


def test_label_on_shared_edge_goes_with_its_pin(tmp_path, placement, capsys):
    texts = cases.labels()
    label = cases.find(texts, "DB3")
    label[1] = cases.WIDTH
    pins = [db.Box(x - 250, y - 120, x + 250, y + 120) for name, x, y in texts if name != "DB3"]
    pins.append(db.Box(label[1] - 500, label[2] - 120, label[1], label[2] + 120))
    gds_path = cases.write_gds(tmp_path / "edge.gds", texts, pins=pins)
    run(capsys, gds_path, placement, 0)


def test_label_on_shared_edge_without_pin(tmp_path, placement, capsys):
    texts = cases.labels()
    cases.find(texts, "DB3")[1] = cases.WIDTH
    gds_path = cases.write_gds(tmp_path / "edge.gds", texts, pins=[])
    output = run(capsys, gds_path, placement, 1)
    assert "edge: DB3 at (42.600, 54.490) um lies on the edge of row 0 column 0 and row 0 " \
        "column 1" in output


def test_command_line(tmp_path, placement):
    gds_path = cases.write_gds(tmp_path / "clean.gds")
    print(f"running python3 -m rumgrid.checks.labels on {gds_path.name}", flush=True)
    result = subprocess.run([sys.executable, "-m", "rumgrid.checks.labels", str(gds_path),
                             "--placement", str(placement), "--cell", cases.TOP],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("labels: PASS")


# Labels that fail

def test_swapped_sequence_numbers(tmp_path, placement, capsys):
    order = dict(cases.ORDER)
    order[0, 0], order[2, 2] = order[2, 2], order[0, 0]
    gds_path = cases.write_gds(tmp_path / "swapped.gds", cases.labels(order))
    output = run(capsys, gds_path, placement, 1)
    assert "mismatch: sequence 3 (D3, DB3) in row 2 column 2, placement has row 0 column 0" \
        in output
    assert "mismatch: sequence 4 (D4, DB4) in row 0 column 0, placement has row 2 column 2" \
        in output
    assert "labels: FAIL, 2 problems, 6 of 8 sequence numbers in their slots" in output


def test_missing_d_label(tmp_path, placement, capsys):
    texts = [text for text in cases.labels() if text[0] != "D5"]
    gds_path = cases.write_gds(tmp_path / "missing.gds", texts)
    output = run(capsys, gds_path, placement, 1)
    assert "missing: D5 (sequence 5, row 1 column 0)" in output
    assert "slot: row 1 column 0 holds DB5; it needs exactly one D and one DB" in output


def test_db_names_another_sequence(tmp_path, placement, capsys):
    texts = cases.labels()
    cases.find(texts, "DB7")[0] = "DB1"
    gds_path = cases.write_gds(tmp_path / "other.gds", texts)
    output = run(capsys, gds_path, placement, 1)
    assert "slot: row 0 column 1 holds D7 and DB1" in output
    assert "missing: DB7 (sequence 7, row 0 column 1)" in output
    assert "doubled: DB1 2 times, at row 0 column 1, row 0 column 2" in output


def test_label_outside_every_slot(tmp_path, placement, capsys):
    texts = cases.labels()
    label = cases.find(texts, "D2")
    label[1], label[2] = -5000, 10000
    gds_path = cases.write_gds(tmp_path / "outside.gds", texts)
    output = run(capsys, gds_path, placement, 1)
    assert "outside: D2 at (-5.000, 10.000) um is in no slot" in output


def test_doubled_label(tmp_path, placement, capsys):
    texts = cases.labels()
    texts.append(["D8", *cases.spot(0, 0, (5000, 5000))])
    gds_path = cases.write_gds(tmp_path / "doubled.gds", texts)
    output = run(capsys, gds_path, placement, 1)
    assert "doubled: D8 2 times, at row 0 column 0, row 1 column 2" in output
    assert "mismatch: sequence 8 (D8) in row 0 column 0, placement has row 1 column 2" in output


def test_bank_misses_a_bit(tmp_path, placement, capsys):
    texts = [text for text in cases.labels() if text[0] != "BB2"]
    gds_path = cases.write_gds(tmp_path / "bank.gds", texts)
    output = run(capsys, gds_path, placement, 1)
    assert "missing: BB2 (bank, row 1 column 1)" in output


def test_bank_bit_in_a_unary_slot(tmp_path, placement, capsys):
    texts = cases.labels()
    label = cases.find(texts, "B1")
    label[1], label[2] = cases.spot(0, 0, (5000, 5000))
    gds_path = cases.write_gds(tmp_path / "stray_bit.gds", texts)
    output = run(capsys, gds_path, placement, 1)
    assert "bank: B1 in row 0 column 0, not in the bank at row 1 column 1" in output


def test_sequence_beyond_placement(tmp_path, placement, capsys):
    texts = cases.labels()
    cases.find(texts, "D8")[0] = "D9"
    gds_path = cases.write_gds(tmp_path / "beyond.gds", texts)
    output = run(capsys, gds_path, placement, 1)
    assert "unknown: D9 at row 1 column 2; the placement has sequence 1 to 8" in output
    assert "missing: D8 (sequence 8, row 1 column 2)" in output


def test_bank_slot_holds_a_unary_cell(tmp_path, placement, capsys):
    gds_path = cases.write_gds(tmp_path / "no_bank.gds",
                               cells={(1, 1): cases.UNARY, (0, 0): cases.BANK_CELL})
    output = run(capsys, gds_path, placement, 1)
    assert "bank: row 1 column 1 holds a unary_cell, not a binary_bank" in output
    assert "slot: row 0 column 0 holds a binary_bank, not a unary_cell" in output


def test_empty_slot(tmp_path, placement, capsys):
    gds_path = cases.write_gds(tmp_path / "empty.gds", cells={(2, 1): None})
    output = run(capsys, gds_path, placement, 1)
    assert "slot: no slot at row 2 column 1 for sequence 6" in output
    assert "outside: D6 at (60.350, 173.310) um is in no slot" in output


# Inputs that cannot be judged

def cannot_check(capsys, gds_path, placement_path, reason):
    output = run(capsys, gds_path, placement_path, 2)
    assert output.startswith("labels: FAIL, cannot check: ")
    assert reason in output
    assert "PASS" not in output


def placement_lines(edit):
    lines = cases.placement_text().splitlines()
    return "\n".join(edit(lines)) + "\n"


def test_placement_duplicate_sequence(tmp_path, capsys):
    def repeat(lines):
        lines[-1] = lines[-1].replace(",8,4", ",7,4")
        return lines
    path = cases.write_placement(tmp_path / "twice.csv", placement_lines(repeat))
    gds_path = cases.write_gds(tmp_path / "clean.gds")
    cannot_check(capsys, gds_path, path, "sequence 7 is listed twice")


def test_placement_row_not_integer(tmp_path, capsys):
    def garble(lines):
        lines[4] = "x" + lines[4][1:]
        return lines
    path = cases.write_placement(tmp_path / "garbled.csv", placement_lines(garble))
    gds_path = cases.write_gds(tmp_path / "clean.gds")
    cannot_check(capsys, gds_path, path, "line 5: row 'x' is not an integer")


@pytest.mark.parametrize("edit, reason", [
    (lambda lines: [lines[0]] + lines[2:], "0 '# outline ...' lines"),
    (lambda lines: lines[:3] + ["row,column,x,y,weight"] + [line.rsplit(",", 2)[0] + ",4"
                                                          for line in lines[4:]],
     "missing column sequence"),
    (lambda lines: lines[:-1], "sequence numbers are not exactly 1 to 8 (see 8)"),
    (lambda lines: lines + ["3,0,0,0,9,4"], "row 3 column 0 is outside the 3 x 3 grid"),
    (lambda lines: lines + ["1,1,0,0,9,4"], "row 1 column 1 is the bank's hole"),
    (lambda lines: lines + ["0,0,0,0,9,4"], "row 0 column 0 is listed twice"),
], ids=["no outline", "no sequence column", "short", "off grid", "on hole", "slot twice"])
def test_placement_garbled(tmp_path, capsys, edit, reason):
    path = cases.write_placement(tmp_path / "edited.csv", placement_lines(edit))
    gds_path = cases.write_gds(tmp_path / "clean.gds")
    cannot_check(capsys, gds_path, path, reason)


def test_placement_missing(tmp_path, capsys):
    gds_path = cases.write_gds(tmp_path / "clean.gds")
    cannot_check(capsys, gds_path, tmp_path / "absent.csv", "No such file")


def test_gds_missing(tmp_path, placement, capsys):
    cannot_check(capsys, tmp_path / "absent.gds", placement, "no GDS at")


def test_gds_garbled(tmp_path, placement, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    cannot_check(capsys, path, placement, "cannot read")


def test_gds_truncated(tmp_path, placement, capsys):
    path = cases.write_gds(tmp_path / "truncated.gds")
    path.write_bytes(path.read_bytes()[:-200])
    cannot_check(capsys, path, placement, "Unexpected end-of-file")


def test_gds_without_the_cell(tmp_path, placement, capsys):
    gds_path = cases.write_gds(tmp_path / "clean.gds")
    print(f"checking {gds_path.name} for a cell it lacks", flush=True)
    status = labels.main([str(gds_path), "--placement", str(placement), "--cell", "dac_top"])
    output = capsys.readouterr().out
    print(output, end="")
    assert status == 2
    assert "has no cell dac_top" in output
