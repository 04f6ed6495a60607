"""Array picture read back from the GDS"""

import klayout.db as db

from rumgrid import array_plot
from tests.cases import label_cases as cases

PNG = b"\x89PNG\r\n\x1a\n"


def draw(capsys, gds_path, out, *options):
    print(f"drawing {gds_path.name} into {out.name}", flush=True)
    progress = capsys.readouterr()
    status = array_plot.main([str(gds_path), "--out", str(out), *options])
    captured = capsys.readouterr()
    print(progress.out + captured.out + captured.err, end="")
    return status, captured.out, captured.err


def test_clean_array_picture(tmp_path, capsys):
    gds_path = cases.write_gds(tmp_path / "clean.gds")
    out = tmp_path / "plots" / "unary_array.png"
    status, output, _ = draw(capsys, gds_path, out)
    assert status == 0
    assert out.is_file() and out.stat().st_size > 1000
    assert out.read_bytes()[:8] == PNG
    assert "9 slots (8 unary, 1 bank), 12 dummies, guard ring found" in output
    assert "162.40 x 212.83 um, 0.0346 mm2" in output


def test_array_without_ring_or_dummies(tmp_path, capsys):
    gds_path = cases.write_gds(tmp_path / "bare.gds", dummies=False, ring=False)
    out = tmp_path / "bare.png"
    status, output, _ = draw(capsys, gds_path, out)
    assert status == 0
    assert out.read_bytes()[:8] == PNG
    assert "0 dummies, no guard ring" in output


def test_slot_numbers_from_labels(tmp_path):
    gds_path = cases.write_gds(tmp_path / "clean.gds")
    print(f"reading sequence numbers of {gds_path.name}", flush=True)
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cases.TOP)
    slots = array_plot.gds.slots(top, array_plot.labels.SLOT_CELLS)
    numbers = array_plot.slot_numbers(top, slots)
    assert numbers == {position: [sequence] for position, sequence in cases.ORDER.items()}


def test_missing_gds_fails(tmp_path, capsys):
    out = tmp_path / "absent.png"
    status, _, errors = draw(capsys, tmp_path / "absent.gds", out)
    assert status == 1
    assert "no GDS at" in errors
    assert not out.exists()


def test_no_slot_fails(tmp_path, capsys):
    every = {(row, column): None for row in range(cases.ROWS) for column in range(cases.COLUMNS)}
    gds_path = cases.write_gds(tmp_path / "empty.gds", cells=every)
    out = tmp_path / "empty.png"
    status, _, errors = draw(capsys, gds_path, out, "--cell", cases.TOP)
    assert status == 1
    assert "holds no unary_cell" in errors
    assert not out.exists()
