"""Dummy ring check on synthetic arrays"""

import subprocess
import sys

import pytest

from rumgrid.checks import dummy_row
from rumgrid.checks.gds import CheckError
from tests.cases import layout_cases as cases


def run(path, **options):
    lines = []
    result = dummy_row.check(str(path), say=lines.append, **options)
    return result, lines


def failed_bands(result):
    return {(band.row, band.column, band.direction) for band in result.failed}


def test_clean_grid_passes(tmp_path):
    path = cases.write_array(tmp_path / "clean.gds", rows=4, columns=4)
    result, lines = run(path)
    print(f"clean 4 x 4 grid: {result.verdict()}")
    assert result.passed
    assert result.edge_slots == 12
    assert len(result.bands) == 4 * 10 + 4
    assert result.verdict() == "dummy_row: PASS, 44 edge bands of 12 slots match"
    assert "  comparing 4 front-end layers within 7 um of each edge slot: 1/0 5/0 6/0 14/0" in lines


def test_help(capsys):
    with pytest.raises(SystemExit) as stop:
        dummy_row.main(["--help"])
    text = capsys.readouterr().out
    print(f"--help: exit {stop.value.code}, {len(text.splitlines())} lines")
    assert stop.value.code == 0
    assert "--distance" in text and "--active" in text


def test_clean_grid_exits_zero(tmp_path):
    path = cases.write_array(tmp_path / "clean.gds")
    result = subprocess.run([sys.executable, "-m", "rumgrid.checks.dummy_row", str(path)],
                            capture_output=True, text=True)
    verdict = result.stdout.splitlines()[-1]
    print(f"command line, clean 3 x 3 grid: exit {result.returncode}, {verdict}")
    assert result.returncode == 0
    assert verdict.startswith("dummy_row: PASS")


def test_missing_bottom_row_is_named(tmp_path, capsys):
    path = cases.write_array(tmp_path / "no_bottom.gds", skip=[(-1, column) for column in range(3)])
    code = dummy_row.main([str(path)])
    lines = capsys.readouterr().out.splitlines()
    print(f"bottom dummy row removed: exit {code}, {lines[-1]}")
    assert code == 1
    assert "    the whole dummy row below the grid is missing" in lines
    assert lines[-1].startswith("dummy_row: FAIL, 7 of 32 edge bands differ (below 7)")
    assert lines[-1].endswith("the whole dummy row below the grid is missing")


def test_missing_corner_fails_its_diagonal_only(tmp_path):
    path = cases.write_array(tmp_path / "no_corner.gds", skip=[(-1, -1)])
    result, lines = run(path)
    print(f"lower left corner dummy removed: {result.verdict()}")
    assert not result.passed
    assert failed_bands(result) == {(0, 0, (-1, -1))}
    assert not result.missing
    assert "  lower left corner: 1 slot, 1 band, 1 differ" in lines


def test_dummy_moved_one_grid_step(tmp_path):
    path = cases.write_array(tmp_path / "moved.gds", dummy_shift={(-1, 1): (0.005, 0.0)})
    result, lines = run(path)
    print(f"dummy below column 1 moved 0.005 um: {result.verdict()}")
    assert not result.passed
    assert (0, 1, (-1, 0)) in failed_bands(result)
    assert {band.side for band in result.failed} == {"below"}
    assert not result.missing


def test_dummy_without_gatpoly(tmp_path):
    path = cases.write_array(tmp_path / "no_gatpoly.gds",
                             dummy_without={(3, 1): cases.GATPOLY})
    result, lines = run(path)
    print(f"dummy above column 1 without GatPoly: {result.verdict()}")
    assert not result.passed
    assert (2, 1, (1, 0)) in failed_bands(result)
    assert {tuple(band.layers) for band in result.failed} == {("5/0",)}
    assert any(line.startswith("    row 2 column 1 up: 5/0 differ, XOR ") for line in lines)


def test_binary_bank_at_edge_passes(tmp_path):
    path = cases.write_array(tmp_path / "binary.gds", binary={(0, 1)})
    result, lines = run(path)
    print(f"binary_bank at row 0 column 1: {result.verdict()}")
    assert result.passed
    assert ("  9 active slots (1 binary_bank, 8 unary_cell) on a 3 x 3 grid, pitch 20 x 26 um"
            in lines)
    assert (0, 1, (-1, 0)) in {(band.row, band.column, band.direction) for band in result.bands}


def test_binary_bank_left_out_of_active_fails(tmp_path):
    path = cases.write_array(tmp_path / "binary.gds", binary={(0, 1)})
    result, lines = run(path, active=["unary_cell"])
    print(f"binary_bank at row 0 column 1 not active: {result.verdict()}")
    assert not result.passed
    assert {band.side for band in result.failed} == {"inside"}


def test_missing_gds(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(CheckError, match="no GDS"):
        run(path)
    code = dummy_row.main([str(path)])
    verdict = capsys.readouterr().out.splitlines()[-1]
    print(f"missing GDS: exit {code}, {verdict}")
    assert code != 0
    assert verdict.startswith("dummy_row: FAIL, cannot check: no GDS")


def test_garbled_gds(tmp_path, capsys):
    path = cases.write_garbled(tmp_path / "garbled.gds")
    with pytest.raises(CheckError, match="cannot read"):
        run(path)
    code = dummy_row.main([str(path)])
    verdict = capsys.readouterr().out.splitlines()[-1]
    print(f"garbled GDS: exit {code}, {verdict}")
    assert code != 0
    assert verdict.startswith("dummy_row: FAIL, cannot check:")


def test_no_active_slot(tmp_path):
    path = cases.write_array(tmp_path / "empty.gds", slots=False)
    with pytest.raises(CheckError, match="places none of binary_bank, unary_cell") as error:
        run(path, cell="unary_array")
    print(f"no active slot: {error.value}")


def test_slots_off_grid(tmp_path):
    path = cases.write_array(tmp_path / "off_grid.gds",
                             slot_shift={(1, 1): (0.005, 0.0), (2, 0): (0.0, 0.005)})
    with pytest.raises(CheckError, match="off the 20 x 26 grid") as error:
        run(path)
    print(f"two slots off the grid: {error.value}")


def test_missing_reference_cell(tmp_path):
    path = cases.write_array(tmp_path / "clean.gds")
    with pytest.raises(CheckError, match="no reference cell unit_cell") as error:
        run(path, unary="unit_cell")
    print(f"reference cell missing: {error.value}")


def test_distance_beyond_pitch(tmp_path):
    path = cases.write_array(tmp_path / "clean.gds")
    with pytest.raises(CheckError, match="exceeds the 20 x 26 um pitch") as error:
        run(path, distance=21.0)
    print(f"distance beyond the pitch: {error.value}")
