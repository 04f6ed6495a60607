"""Emitter count check"""

import klayout.db as db
import pytest

from rumgrid.checks import emitters


def write(path, count):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for index in range(count):
        x = index * 2.0
        for layer in emitters.EMITTER_LAYERS:
            top.shapes(layout.layer(*layer)).insert(db.DBox(x, 0, x + 0.5, 0.5))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("count, status", [(3, 0), (4, 1)])
def test_limit_just_either_side(tmp_path, capsys, count, status):
    path = write(tmp_path / "e.gds", count)
    assert emitters.main([str(path), "--max", "3"]) == status
    print(capsys.readouterr().out.strip())


def test_missing_and_garbled_gds_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x07junk" * 20)
    assert emitters.main([str(tmp_path / "none.gds")]) == 2
    assert emitters.main([str(garbled)]) == 2
    print("missing and garbled GDS: refused")
