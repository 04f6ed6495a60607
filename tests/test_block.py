"""Block ground return: straps, run and TopVia2 arrays"""

import klayout.db as db
import pytest

from rumgrid import block
from rumgrid.cells import draw

BANDS = [(34.0, 54.0), (93.41, 113.41), (449.87, 469.87)]


def cuts(cell):
    layout = cell.layout()
    index = layout.find_layer(*draw.LAYERS["TopVia2"])
    return [shape.dbbox() for shape in cell.shapes(index).each()]


@pytest.mark.parametrize("bottom", [-8.78, -13.78])
def test_straps_and_run_follow_the_extent(bottom):
    extent = db.DBox(-8.77, bottom, 352.82, 507.73)
    left, right, run = block.ground_return(extent, BANDS)
    print(f"array bottom {bottom}: left strap {left}, right strap {right}, run {run}")
    assert left.right == pytest.approx(extent.left - block.STRAP_GAP)
    assert right.left == pytest.approx(extent.right + block.STRAP_GAP)
    assert left.width() == right.width() == pytest.approx(block.STRAP_WIDTH)
    assert run.top == pytest.approx(extent.bottom - block.RUN_GAP)
    assert run.height() == pytest.approx(block.RUN_WIDTH)
    assert run.center().x == pytest.approx(extent.center().x)
    for strap in (left, right):
        assert strap.bottom == pytest.approx(run.bottom)
        assert strap.top == pytest.approx(BANDS[-1][1])


def test_topvia2_array_fills_a_join():
    layout = draw.new_layout()
    cell = layout.create_cell("join")
    box = db.DBox(-30.77, 34.0, -10.77, 54.0)
    count = block.topvia2_array(cell, box)
    found = cuts(cell)
    print(f"20 x 20 um join: {count} TopVia2 cuts")
    assert count == len(found) == 100
    inner = box.enlarged(-block.TOPVIA2_ENCLOSURE, -block.TOPVIA2_ENCLOSURE)
    for cut in found:
        assert inner.contains(cut.p1) and inner.contains(cut.p2)
        assert cut.width() == pytest.approx(block.TOPVIA2_A)
    lefts = sorted({round(cut.left, 3) for cut in found})
    assert min(b - a for a, b in zip(lefts, lefts[1:])) >= block.TOPVIA2_A + block.TOPVIA2_SPACE - 1e-6


@pytest.mark.parametrize("side, count", [(1.9, 1), (1.899, 0), (3.86, 4), (3.859, 1)])
def test_topvia2_array_either_side_of_a_cut(side, count):
    layout = draw.new_layout()
    cell = layout.create_cell("join")
    box = db.DBox(0.0, 0.0, side, side)
    if count == 0:
        with pytest.raises(ValueError):
            block.topvia2_array(cell, box)
        print(f"{side} um: refused")
        return
    assert block.topvia2_array(cell, box) == count
    print(f"{side} um: {count} cuts")


def test_band_rows_from_pins_and_none_refused():
    layout = draw.new_layout()
    array = layout.create_cell("routed_array")
    for bottom, top in BANDS:
        draw.pin(array, "TopMetal1", -8.77, bottom, -7.77, top, "AVSS")
        draw.pin(array, "TopMetal1", 351.82, bottom, 352.82, top, "AVSS")
    draw.pin(array, "TopMetal1", 0.0, 0.0, 2.0, 2.0, "IOUTP")
    rows = block.band_rows(array)
    print(f"band rows: {rows}")
    assert [(round(bottom, 3), round(top, 3)) for bottom, top in rows] == BANDS

    bare = layout.create_cell("bare")
    draw.box(bare, "TopMetal1", 0.0, 0.0, 10.0, 10.0)
    with pytest.raises(ValueError):
        block.band_rows(bare)
    print("array without AVSS band pins: refused")
