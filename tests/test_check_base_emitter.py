"""Base-emitter check on small netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

from rumgrid.checks import base_emitter
from rumgrid.measure.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "base_emitter"


def case(name):
    return str(CASES / f"{name}.spice")


def test_clean_netlist_passes(capsys):
    assert base_emitter.main([case("clean"), "--top", "blk"]) == 0
    verdict = capsys.readouterr().out.splitlines()[-1]
    print(verdict)
    assert verdict == "base_emitter: PASS, 3 npn13G2 under blk, none with base and emitter on one net"


def test_one_device_is_found(capsys):
    (device,) = base_emitter.shorted(case("shorted"), "blk")
    print(f"shorted: {device.path} on {device.nodes}")
    assert device.path == "blk.xq2"
    assert base_emitter.main([case("shorted"), "--top", "blk"]) == 1
    assert "1 of 2 npn13G2" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["nested_after", "nested_before"])
def test_joined_one_level_up_is_found(name):
    (device,) = base_emitter.shorted(case(name), "blk")
    print(f"{name}: {device.path} on {device.nodes}")
    assert device.path == "blk.x2.xq"
    assert device.nodes == ("c", "b", "b", "avss")


def test_flat_extracted_form():
    # The first line is the .subckt itself, as in signoff's extracted netlists
    (device,) = base_emitter.shorted(case("flat"), "blk")
    print(f"flat: {device.path} on {device.nodes}")
    assert device.path == "blk.x2"


def test_a_few_offenders_are_named(capsys):
    assert base_emitter.main([case("many"), "--top", "blk"]) == 1
    verdict = capsys.readouterr().out.splitlines()[-1]
    print(verdict)
    assert verdict.startswith("base_emitter: FAIL, 7 of 8 npn13G2 under blk")
    assert "blk.x5 (on avss) and 2 more" in verdict
    assert "blk.x6" not in verdict


@pytest.mark.parametrize("name, top", [("none", "blk"), ("garbled", "blk"), ("unfinished", "blk"),
                                       ("three_nodes", "blk"), ("no_npn", "blk"),
                                       ("clean", "other")])
def test_cannot_check_fails(capsys, name, top):
    with pytest.raises(NetlistError):
        base_emitter.shorted(case(name), top)
    assert base_emitter.main([case(name), "--top", top]) == 2
    print(capsys.readouterr().out.splitlines()[-1])


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "rumgrid.checks.base_emitter", case("shorted"),
                             "--top", "blk"], capture_output=True, text=True)
    print(f"command line: exit {result.returncode}, {result.stdout.splitlines()[-1]}")
    assert result.returncode == 1
