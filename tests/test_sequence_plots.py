"""Switching order picture tests"""

import numpy as np
import pytest

from rumgrid.sequence import balanced, cases, fields, placement, plots, rowcol
from rumgrid.sequence.inl import OrderError

PNG = b"\x89PNG\r\n\x1a\n"


def assert_png(path):
    print(f"checking {path.name}", flush=True)
    assert path.is_file()
    assert path.read_bytes()[:8] == PNG


def write_placement(path, outline, order, seed=3):
    numbers = placement.slot_numbers(outline, order)
    margins = dict.fromkeys(numbers, balanced.Margins(0.0))
    placement.write(path, placement.Placement(outline, numbers, margins, seed), "test")
    return path


# Drawing functions on hand-made orders

def test_small_square_pictures(tmp_path):
    outline = fields.square("tiny", 4, 2.0)
    order = np.arange(16)[::-1]
    print("drawing tiny, 4 x 4 slots in reverse order", flush=True)
    array, curves = plots.draw_case("tiny", outline, order, 0, tmp_path)
    assert (array.name, curves.name) == ("tiny_array.png", "tiny_inl.png")
    assert_png(array)
    assert_png(curves)


def test_symmetric_halves_share_numbers(tmp_path):
    outline = fields.symmetric_square("tiny_symmetric", 4, 4)
    order = np.array([3, 0, 7, 1, 6, 2, 5, 4])
    print("numbering tiny_symmetric, 8 sources as 16 half cells", flush=True)
    numbers = placement.slot_numbers(outline, order)
    assert len(numbers) == 16
    for slot, number in numbers.items():
        assert numbers[outline.mirror(*slot)] == number
    assert numbers[outline.sources[3][0]] == 1
    assert_png(plots.draw_array(outline, order, tmp_path / "halves.png", "halves"))


def test_holes_are_drawn_labelled(tmp_path):
    outline = cases.CASES["dac10_msb"].outline
    order = rowcol.generate(outline)
    print("drawing dac10_msb in row-column order with the bank slot", flush=True)
    assert_png(plots.draw_array(outline, order, tmp_path / "bank.png", "bank", "bank"))


def test_order_must_be_a_permutation():
    outline = fields.square("tiny", 2, 2.0)
    print("refusing an order with a source twice", flush=True)
    with pytest.raises(OrderError):
        placement.slot_numbers(outline, [0, 1, 1, 3])


# Command line with a placement file

def test_main_draws_from_placement(tmp_path):
    outline = cases.CASES["dac10_msb"].outline
    order = rowcol.generate(outline)[::-1]
    path = write_placement(tmp_path / "placement.csv", outline, order)
    print(f"running main on {path}", flush=True)
    assert plots.main(["--out", str(tmp_path / "out"), "--case", "dac10_msb",
                       "--placement", str(path)]) == 0
    assert_png(tmp_path / "out" / "dac10_msb_array.png")
    assert_png(tmp_path / "out" / "dac10_msb_inl.png")
    assert np.array_equal(plots.read_placed(path)[0], order)
    assert plots.read_placed(path)[1] == 3


def test_missing_placement_fails(tmp_path):
    print("running main on a placement file that is not there", flush=True)
    assert plots.main(["--out", str(tmp_path / "out"), "--case", "dac10_msb",
                       "--placement", str(tmp_path / "absent.csv")]) != 0
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("garble", ["bad number", "short row", "binary"])
def test_garbled_placement_fails(tmp_path, garble):
    outline = cases.CASES["dac10_msb"].outline
    path = write_placement(tmp_path / "placement.csv", outline, rowcol.generate(outline))
    lines = path.read_text().splitlines()
    if garble == "bad number":
        lines[-1] = lines[-1].replace(lines[-1].split(",")[4], "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif garble == "short row":
        path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(",", 1)[0]]) + "\n")
    else:
        path.write_bytes(b"\xff\xfe\x00garbage\x89")
    print(f"running main on a placement with a {garble}", flush=True)
    assert plots.main(["--out", str(tmp_path / "out"), "--case", "dac10_msb",
                       "--placement", str(path)]) != 0
    assert not (tmp_path / "out").exists()


def test_placement_of_another_outline_fails(tmp_path):
    outline = fields.square("dac10_msb", 8, 2.0)
    path = write_placement(tmp_path / "placement.csv", outline, np.arange(64))
    print("running main on a dac10_msb placement without the bank slot", flush=True)
    assert plots.main(["--out", str(tmp_path / "out"), "--case", "dac10_msb",
                       "--placement", str(path)]) != 0


def test_unknown_case_fails(tmp_path, capsys):
    print("running main on a case that does not exist", flush=True)
    assert plots.main(["--out", str(tmp_path / "out"), "--case", "dac12_msb"]) != 0
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1
    assert "dac12_msb" in message
