"""The paper's bounds reproduced before our figures are printed (review F10)"""

import pytest

from rumgrid.sequence import compare

# Published figures not reproduced, with the reading that was tried
MISSES = {
    "6-bit non-symmetric square, quadratic, centre at every slot":
        "2.24 needs the centre on the slot-index grid (+/-3.5), half the array's span",
}


@pytest.fixture(scope="module")
def published():
    return {item.label: item for item in compare.published_bounds(compare.read_paper())}


@pytest.mark.parametrize("label, paper", [
    ("8-bit non-symmetric square, linear, 9 x 9 coefficients", 0.42),
    ("6-bit non-symmetric square, linear, 9 x 9 coefficients", 1.56),
    ("8-bit symmetric square, centred quadratic", 0.369),
])
def test_required_bounds(published, label, paper):
    item = published[label]
    print(f"{label}: ours {item.ours:.4f}, paper {item.paper}")
    assert item.required and item.paper == paper
    assert item.reproduced


@pytest.mark.parametrize("label", [
    "8-bit non-symmetric square, quadratic, centre at every slot",
    "6-bit non-symmetric square, quadratic, centre on the slot-index grid",
    pytest.param("6-bit non-symmetric square, quadratic, centre at every slot",
                 marks=pytest.mark.xfail(strict=True, reason=MISSES[
                     "6-bit non-symmetric square, quadratic, centre at every slot"])),
])
def test_other_bounds(published, label):
    item = published[label]
    print(f"{label}: ours {item.ours:.4f}, paper {item.paper}")
    assert item.reproduced


def test_reproduced_rounds_to_paper_digits():
    assert compare.Published("a", 0.4167, 0.42, 2, True).reproduced
    assert not compare.Published("a", 0.4251, 0.42, 2, True).reproduced
    assert not compare.Published("a", 0.3675, 0.369, 3, True).reproduced


def test_missing_paper(tmp_path):
    with pytest.raises(compare.PaperError):
        compare.read_paper(tmp_path / "absent.csv")
    assert compare.main(["--paper", str(tmp_path / "absent.csv"), "--case", "sym8_square"]) == 1


@pytest.mark.parametrize("text", [
    "array,scheme,linear\n8-bit symmetric,GET,0\n",
    "array,scheme,linear,quadratic,where\n8-bit symmetric,GET,zero,0.99,Table 3\n",
    "array,scheme,linear,quadratic,where\n8-bit symmetric,GET,0\n",
    "",
])
def test_garbled_paper(tmp_path, text):
    path = tmp_path / "paper.csv"
    path.write_text(text)
    with pytest.raises(compare.PaperError):
        compare.read_paper(path)


def test_wrong_published_figure_stops_ours(tmp_path, capsys):
    text = compare.PAPER.read_text().replace(
        "6-bit non-symmetric,Bound square,1.56,2.24", "6-bit non-symmetric,Bound square,1.47,2.24")
    path = tmp_path / "paper.csv"
    path.write_text(text)
    assert compare.main(["--paper", str(path), "--case", "sym8_square"]) == 1
    output = capsys.readouterr()
    assert "NOT reproduced" in output.out
    assert "sym8_square:" not in output.out


def test_prints_ours_beside_paper(capsys):
    assert compare.main(["--case", "sym8_square"]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "balanced" in output and "0.37 (Proposed square scheme)" in output
