"""Raw file reader tests"""

import shutil

import numpy as np
import pytest

from rumgrid.measure import MeasureError
from rumgrid.measure.rawfile import RawFileError, parse_raw, read_raw


# Real ngspice files, simulated once a test session

def test_real_op_and_tran_plots(rc_run):
    plots = read_raw(rc_run / "multi.raw")
    assert [plot.name for plot in plots] == ["Operating Point", "Transient Analysis"]

    op, tran = plots
    assert list(op.vectors) == ["v(in)", "v(out)", "i(v1)"]
    assert op.points == 1
    assert op.vectors["v(out)"][0] == pytest.approx(1.0)

    assert list(tran.vectors) == ["time", "v(out)"]
    assert tran.points == 574
    assert tran.vectors["time"][0] == 0.0
    assert tran.vectors["time"][-1] == pytest.approx(11e-9)
    assert np.all(np.diff(tran.vectors["time"]) > 0)


def test_real_tran_matches_multi_plot_file(rc_run):
    (tran,) = read_raw(rc_run / "tran.raw")
    multi = read_raw(rc_run / "multi.raw")[1]
    assert list(tran.vectors) == ["time", "v(out)", "i(v1)"]
    assert np.array_equal(tran.vectors["v(out)"], multi.vectors["v(out)"])


def test_real_hierarchical_names(hbt_run):
    (op,) = read_raw(hbt_run / "op.raw")
    assert len(op.vectors) == 50
    assert "v(xdut.x1.e)" in op.vectors
    assert "v(xdut.tail)" in op.vectors
    assert op.vectors["v(vcc)"][0] == pytest.approx(2.5)


def test_batch_style_point_lines():
    # ngspice -r writes "0\t\t<value>" and pads the point count
    text = ("Title: t\nDate: d\nPlotname: Operating Point\nFlags: real\n"
            "No. Variables: 2\nNo. Points: 1       \nVariables:\n"
            "\t0\tv(a)\tvoltage\n\t1\ti(v1)\tcurrent\nValues:\n0\t\t1.5e+00\n\t-2e-3\n")
    (plot,) = parse_raw(text)
    assert plot.vectors["v(a)"][0] == 1.5
    assert plot.vectors["i(v1)"][0] == -2e-3


def test_names_are_lower_cased(make_raw):
    (plot,) = parse_raw(make_raw(["TIME", "V(Out)"], [[0, 1], [1, 2]]))
    assert list(plot.vectors) == ["time", "v(out)"]
    assert list(plot.vectors["v(out)"]) == [1.0, 2.0]


def test_extra_variable_fields_are_ignored(make_raw):
    text = make_raw(["time", "v(a)"], [[0, 1]])
    text = text.replace("\tv(a)\tvoltage", "\tv(a)\tvoltage\tgrid=3")
    (plot,) = parse_raw(text)
    assert plot.vectors["v(a)"][0] == 1.0


# Refused input

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_error_is_a_measure_error(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")


def test_empty_file():
    with pytest.raises(RawFileError, match="no plot"):
        parse_raw("\n\n")


def test_bad_number(make_raw):
    text = make_raw(["time", "v(a)"], [[0, 1], [1, 2]]).replace("\t2.0", "\t2.0e-x")
    with pytest.raises(RawFileError, match="not a number"):
        parse_raw(text)


def test_non_finite_value(make_raw):
    text = make_raw(["time", "v(a)"], [[0, 1], [1, 2]]).replace("\t2.0", "\tnan")
    with pytest.raises(RawFileError, match="non-finite"):
        parse_raw(text)


def test_truncated_points(make_raw):
    text = make_raw(["time", "v(a)"], [[0, 1], [1, 2], [2, 3]])
    cut = text[:text.index(" 2\t")] + " 2\t2.0\n"
    with pytest.raises(RawFileError, match="truncated"):
        parse_raw(cut)


def test_truncated_header(make_raw):
    text = make_raw(["time", "v(a)"], [[0, 1]])
    with pytest.raises(RawFileError, match="ends"):
        parse_raw(text[:text.index("\nVariables:") + 1])


def test_more_variables_declared_than_listed(make_raw):
    text = make_raw(["time", "v(a)"], [[0, 1]]).replace("No. Variables: 2", "No. Variables: 3")
    with pytest.raises(RawFileError, match="variable 2"):
        parse_raw(text)


def test_fewer_variables_declared_than_listed(make_raw):
    text = make_raw(["time", "v(a)"], [[0, 1]]).replace("No. Variables: 2", "No. Variables: 1")
    with pytest.raises(RawFileError, match="Values:"):
        parse_raw(text)


def test_more_points_than_declared(make_raw):
    text = make_raw(["time", "v(a)"], [[0, 1], [1, 2]]).replace("No. Points: 2", "No. Points: 1")
    with pytest.raises(RawFileError, match="Title:"):
        parse_raw(text)


def test_wrong_point_index(make_raw):
    text = make_raw(["time", "v(a)"], [[0, 1], [1, 2]]).replace(" 1\t1.0", " 7\t1.0")
    with pytest.raises(RawFileError, match="expected point 1"):
        parse_raw(text)


def test_value_missing_from_point(make_raw):
    text = make_raw(["time", "v(a)", "v(b)"], [[0, 1, 2], [1, 3, 4]]).replace("\t4.0\n", "")
    with pytest.raises(RawFileError):
        parse_raw(text)


def test_complex_data(make_raw):
    text = make_raw(["frequency", "v(a)"], [[1, 2]], plotname="AC Analysis", flags="complex")
    with pytest.raises(RawFileError, match="complex"):
        parse_raw(text)


def test_unknown_flag(make_raw):
    with pytest.raises(RawFileError, match="flags"):
        parse_raw(make_raw(["time", "v(a)"], [[0, 1]], flags="real unpadded"))


def test_binary_file(rc_run, tmp_path):
    text = (rc_run / "op_low.raw").read_text()
    binary = text[:text.index("Values:")] + "Binary:\n\0\0\0\0"
    path = tmp_path / "binary.raw"
    path.write_text(binary)
    with pytest.raises(RawFileError, match="binary"):
        read_raw(path)


def test_duplicate_variable(make_raw):
    with pytest.raises(RawFileError, match="twice"):
        parse_raw(make_raw(["time", "v(a)", "V(A)"], [[0, 1, 2]]))


def test_zero_points(make_raw):
    text = make_raw(["time", "v(a)"], [[0, 1]]).replace("No. Points: 1", "No. Points: 0")
    with pytest.raises(RawFileError, match="No. Points is 0"):
        parse_raw(text)


def test_garbage_before_title():
    with pytest.raises(RawFileError, match="Title:"):
        parse_raw("hello\nTitle: x\n")


def test_cut_inside_last_value(rc_run):
    text = (rc_run / "tran.raw").read_text()
    with pytest.raises(RawFileError, match="truncated"):
        parse_raw(text[:text.rindex("e-")])


# Simulation of the decks

def test_ngspice_missing_from_path(ngspice, cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        ngspice(cases / "rc" / "deck.sp", tmp_path, ["tran.raw"])


def test_failed_run(ngspice, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* two sources on one node\nV1 a 0 1\nV2 a 0 2\n"
                    ".control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(pytest.fail.Exception, match="exit 1"):
        ngspice(deck, tmp_path, [])


def test_missing_output(ngspice, cases, tmp_path):
    with pytest.raises(pytest.fail.Exception, match=r"missing \['absent.raw'\]"):
        ngspice(cases / "rc" / "deck.sp", tmp_path, ["tran.raw", "absent.raw"])


def test_wrong_kit(ngspice, cases, spiceinit, tmp_path):
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    with pytest.raises(pytest.fail.Exception, match="cornerHBT.lib"):
        ngspice(cases / "hbt" / "deck.sp", tmp_path, ["op.raw"], {"PDK": "nokit"})
