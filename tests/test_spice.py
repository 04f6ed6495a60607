"""ngspice runner: corner header, one run, strict reading of printed values"""

from pathlib import Path

import pytest

from rumgrid import spice
from rumgrid.spice import Run, SpiceError, corner_header, printed, read_corners

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "dac10_msb.limits.toml"


@pytest.fixture
def corners():
    return read_corners(LIMITS)


# Corner header

@pytest.mark.parametrize("corner, expected", [
    ("tt", ["/kit/libs.tech/ngspice/models/cornerRES.lib res_typ", "cornerHBT.lib hbt_typ",
            "cornerMOSlv.lib mos_tt", ".temp 27\n", ".param vdd=3.3\n", ".param rdrive=500\n"]),
    ("ss_hot", ["cornerHBT.lib hbt_wcs", "cornerDIO.lib dio_ss", ".temp 125\n",
                ".param vdd=3.0\n"]),
])
def test_header(corners, corner, expected):
    header = corner_header(corners[corner], "/kit")
    for line in expected:
        assert line in header


def test_header_with_a_seed_draws_mismatch(corners):
    header = corner_header(corners["ss_hot"], "/kit", seed=7)
    print(header)
    for line in ["hbt_wcs_mismatch\n", "res_wcs_mismatch\n", "mos_ss_mismatch\n", "dio_ss\n",
                 ".option seed=7\n"]:
        assert line in header
    assert "mismatch" not in corner_header(corners["ss_hot"], "/kit") and "seed" not in \
        corner_header(corners["ss_hot"], "/kit")


def test_header_without_process():
    with pytest.raises(SpiceError, match="no process"):
        corner_header({"name": "nokit", "vdd": 3.3, "temp": 27}, "/kit")


def test_corners_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="no limits file"):
        read_corners(tmp_path / "absent.toml")


def test_corners_garbled(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(SpiceError):
        read_corners(path)


def test_corners_none(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(SpiceError, match="no corner"):
        read_corners(path)


# Printed values

def test_printed_reads_each_name_once():
    values = printed("ioutp_a = 1.990753e-03\nv(xblock.vb0) = 1.4645\n",
                     ["ioutp_a", "v(xblock.vb0)"])
    print(values)
    assert values == {"ioutp_a": 1.990753e-03, "v(xblock.vb0)": 1.4645}


@pytest.mark.parametrize("text, message", [
    ("other = 1\n", "printed 0 times"),
    ("ioutp_a = 1\nioutp_a = 1\n", "printed 2 times"),
    ("ioutp_a = 1.9e-3x\n", "not a number"),
    ("ioutp_a = nan\n", "not finite"),
    ("ioutp_a = inf\n", "not finite"),
])
def test_printed_refuses_garbled_values(text, message):
    with pytest.raises(SpiceError, match=message):
        printed(text, ["ioutp_a"])
    print(f"{text.strip()!r}: refused")


# Iterations and stepping

def test_direct_run_reads_iterations_and_no_stepping():
    run = Run(Path("x"), "Total iterations = 22\nTotal analysis time (seconds) = 11.5\n", 30.0)
    assert (run.iterations, run.stepping, run.analysis_s) == (22, [], 11.5)


def test_stepped_run_names_its_stepping_once_each():
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nNote: Starting source stepping\n"
            "Note: Starting dynamic gmin stepping\nTotal iterations = 328\n")
    run = Run(Path("x"), text, 1.0)
    print(run.stepping)
    assert run.stepping == ["dynamic gmin", "true gmin", "source"]
    assert run.iterations == 328


def test_transient_operating_point_counts_as_stepping():
    text = "Note: Transient op started\nTotal iterations = 446\n"
    assert Run(Path("x"), text, 1.0).stepping == ["transient op"]


@pytest.mark.parametrize("text", ["", "Total iterations = 5\nTotal iterations = 6\n",
                                  "Total iterations = many\n"])
def test_iterations_missing_or_repeated_fail(text):
    with pytest.raises(SpiceError, match="Total iterations"):
        Run(Path("x"), text, 1.0).iterations


def test_analysis_time_missing_fails():
    with pytest.raises(SpiceError, match="no analysis time"):
        Run(Path("x"), "Total iterations = 5\n", 1.0).analysis_s


# One run

def test_run_in_its_own_folder(tmp_path):
    deck = ("* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nset num_threads=1\nop\n"
            "print v(b)\nrusage totiter\nrusage time\n.endc\n.end\n")
    run = spice.run(tmp_path / "divider", deck, 60)
    print(f"divider: v(b) = {printed(run.text, ['v(b)'])['v(b)']}, {run.iterations} iterations")
    assert printed(run.text, ["v(b)"]) == {"v(b)": 1.0}
    assert run.stepping == [] and (tmp_path / "divider" / "ngspice.log").is_file()


def test_run_with_an_error_fails(tmp_path):
    deck = "* broken\nV1 a 0 2\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="exited 1"):
        spice.run(tmp_path / "broken", deck, 60)
    print((tmp_path / "broken" / "ngspice.log").read_text()[-300:])


def test_ngspice_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.run(tmp_path / "none", "* none\n.end\n", 10)


def test_kit_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="no ihp-sg13g2 kit"):
        spice.kit_root()


def test_run_past_its_time_out_fails(tmp_path):
    deck = "* slow\nV1 a 0 sin(0 1 1g)\nR1 a 0 1k\n.control\ntran 1f 1u\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="took over"):
        spice.run(tmp_path / "slow", deck, 0.5)
    print("a run past its time-out: refused")
