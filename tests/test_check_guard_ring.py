"""Guard ring check on synthetic arrays"""

import subprocess
import sys

import pytest

from rumgrid.checks import guard_ring
from rumgrid.checks.gds import CheckError
from tests.cases import layout_cases as cases


def run(path, **options):
    lines = []
    result = guard_ring.check(str(path), say=lines.append, **options)
    return result, lines


def test_clean_ring_passes(tmp_path):
    path = cases.write_array(tmp_path / "clean.gds")
    result, lines = run(path)
    print(f"clean ring: {result.verdict()}")
    assert result.passed
    assert result.verdict() == ("guard_ring: PASS, ring 81.28 x 99.28 um, 0.64 um wide, "
                                "4 sides contacted")
    assert [side.name for side in result.sides] == ["bottom", "top", "left", "right"]
    assert all(side.longest <= 220 for side in result.sides)


def test_clean_ring_exits_zero(tmp_path):
    path = cases.write_array(tmp_path / "clean.gds")
    result = subprocess.run([sys.executable, "-m", "rumgrid.checks.guard_ring", str(path)],
                            capture_output=True, text=True)
    verdict = result.stdout.splitlines()[-1]
    print(f"command line, clean ring: exit {result.returncode}, {verdict}")
    assert result.returncode == 0
    assert verdict.startswith("guard_ring: PASS")


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_gap_of_one_grid_step(tmp_path, side, capsys):
    path = cases.write_array(tmp_path / f"gap_{side}.gds", ring_gap=side)
    code = guard_ring.main([str(path)])
    lines = capsys.readouterr().out.splitlines()
    print(f"0.005 um gap on the {side} side: exit {code}, {lines[-1]}")
    assert code == 1
    axis = "x" if side in ("bottom", "top") else "y"
    assert lines[-1].startswith(f"guard_ring: FAIL, the ptap ring is open: {side} 0.005 um wide "
                                f"at {axis} ")
    assert f"  {side}: 1 uncovered piece, 0.005 of " in "\n".join(lines)


def test_gap_is_placed(tmp_path):
    path = cases.write_array(tmp_path / "gap_bottom.gds", ring_gap="bottom")
    result, lines = run(path)
    print(f"0.005 um gap on the bottom side: {result.verdict()}")
    assert [(piece.side, piece.start, piece.width) for piece in result.openings] == \
        [("bottom", 30000, 5)]
    assert "    x 30 to 30.005, 0.005 um wide" in lines


def test_no_ring(tmp_path):
    path = cases.write_array(tmp_path / "no_ring.gds", ring=False)
    result, lines = run(path)
    print(f"no ring: {result.verdict()}")
    assert result.verdict() == "guard_ring: FAIL, no guard ring"


def test_device_outside_ring(tmp_path):
    path = cases.write_array(tmp_path / "outside.gds", outside_device=True)
    result, lines = run(path)
    print(f"device outside the ring: {result.verdict()}")
    assert not result.passed
    assert result.outside == 1
    assert result.problems == ["1 device shape outside the ring, "
                               "within (-16.64, 27.7; -15.64, 30.3) um"]


def test_side_without_contacts(tmp_path):
    path = cases.write_array(tmp_path / "no_contacts.gds", contacts_off="top")
    result, lines = run(path)
    print(f"no contacts on the top side: {result.verdict()}")
    assert result.problems == ["top side has no contact under Metal1"]


def test_contact_stretch_just_past_limit(tmp_path):
    path = cases.write_array(tmp_path / "stretch.gds", contact_gap=("bottom", 1005))
    result, lines = run(path)
    print(f"1.005 um stretch on the bottom side: {result.verdict()}")
    assert result.problems == ["bottom side has a 1.005 um stretch without contact (limit 1 um)"]


def test_contact_stretch_at_limit(tmp_path):
    path = cases.write_array(tmp_path / "stretch.gds", contact_gap=("bottom", 1000))
    result, lines = run(path)
    print(f"1 um stretch on the bottom side: {result.verdict()}")
    assert result.passed
    assert result.sides[0].longest == 1000


def test_wider_limit_from_command_line(tmp_path, capsys):
    path = cases.write_array(tmp_path / "stretch.gds", contact_gap=("right", 1005))
    codes = [guard_ring.main([str(path)]), guard_ring.main([str(path), "--max-gap", "1.005"])]
    verdicts = [line for line in capsys.readouterr().out.splitlines()
                if line.startswith("guard_ring: ")]
    print(f"1.005 um stretch on the right side: exits {codes}, {verdicts[-1]}")
    assert codes == [1, 0]


def test_contacts_without_metal1_do_not_count(tmp_path):
    path = cases.write_array(tmp_path / "no_metal.gds", metal_gap="left")
    result, lines = run(path)
    print(f"Metal1 cut on the left side: {result.verdict()}")
    assert "  contacts: 2108 on the ring, 2090 of them under Metal1" in lines
    assert result.problems == ["left side has a 3.24 um stretch without contact (limit 1 um)"]


def test_hole_not_rectangular(tmp_path):
    path = cases.write_array(tmp_path / "notch.gds", notch=True)
    result, lines = run(path)
    print(f"ptap tab inside the hole: {result.verdict()}")
    assert result.problems == ["the ring is not a rectangular frame (hole has 8 corners)"]


def test_missing_gds(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(CheckError, match="no GDS"):
        run(path)
    code = guard_ring.main([str(path)])
    verdict = capsys.readouterr().out.splitlines()[-1]
    print(f"missing GDS: exit {code}, {verdict}")
    assert code != 0
    assert verdict.startswith("guard_ring: FAIL, cannot check: no GDS")


def test_garbled_gds(tmp_path, capsys):
    path = cases.write_garbled(tmp_path / "garbled.gds")
    with pytest.raises(CheckError, match="cannot read"):
        run(path)
    code = guard_ring.main([str(path)])
    verdict = capsys.readouterr().out.splitlines()[-1]
    print(f"garbled GDS: exit {code}, {verdict}")
    assert code != 0
    assert verdict.startswith("guard_ring: FAIL, cannot check:")
