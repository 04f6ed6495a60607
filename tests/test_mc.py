"""Summary of make mc's mismatch samples"""

import numpy as np
import pytest

from rumgrid import mc
from rumgrid.measure import MeasureError

UA = 1e-6
BITS = np.array([1.0, 2.0, 4.0, 8.0]) * UA


def write_sample(shard, seed, low=0.0, cells=1):
    """A sample whose first `cells` switched cells are each `low` LSB short."""
    folder = shard / "spec" / "linearity" / f"tt_sample_{seed}"
    folder.mkdir(parents=True)
    unary = np.full(63, 16.0) * UA
    unary[:cells] -= low * UA
    lines = ["name,amps"] + [f"U{k},{float(amps)!r}" for k, amps in enumerate(unary, 1)]
    lines += [f"B{bit},{float(amps)!r}" for bit, amps in enumerate(BITS)]
    (folder / "currents.csv").write_text("\n".join(lines) + "\n")
    return folder


def shards(tmp_path, lows):
    """One shard per dict of seed: low."""
    paths = []
    for number, samples in enumerate(lows, 1):
        shard = tmp_path / f"shard_{number}"
        (shard / "spec" / "linearity" / "tt").mkdir(parents=True)
        for seed, low in samples.items():
            write_sample(shard, seed, *(low if isinstance(low, tuple) else (low,)))
        paths.append(shard)
    return paths


@pytest.mark.parametrize("lows, seed", [
    ([{1: 0.2, 2: 0.6}, {10001: 0.1}], 2),
    ([{1: 0.6, 2: 0.2}, {10001: 0.1}], 1),
    ([{1: 0.1, 2: 0.2}, {10001: 0.6}], 10001),
])
def test_worst_sample_either_order(tmp_path, lows, seed):
    rows = mc.measure(mc.sample_folders(shards(tmp_path, lows)), 3)
    table = mc.summarise(rows, 0.5)
    assert table["inl_worst_seed"] == seed
    assert table["dnl_worst_seed"] == seed
    assert table["samples"] == 3

    # A cell 0.6 LSB short puts INL near 0.6 (1 - 16/1023) and breaks the limit
    assert table["inl_worst_lsb"] == pytest.approx(0.6 * (1 - 16 / 1023), rel=1e-3)
    assert table["holding"] == 2


@pytest.mark.parametrize("below, above, name", [
    # One cell short: the step into code 16 sets DNL near the shortfall
    ((0.4995, 1), (0.5005, 1), "dnl"),
    # Two cells short: INL at code 32 is near twice the shortfall, DNL near once
    ((0.2578, 2), (0.2580, 2), "inl"),
])
def test_just_past_the_limit(tmp_path, below, above, name):
    rows = mc.measure(mc.sample_folders(shards(tmp_path, [{1: below, 2: above}])), 2)
    column = {"inl": 1, "dnl": 2}[name]
    assert rows[0][column] < 0.5 < rows[1][column]
    assert max(rows[0][1:]) < 0.5
    table = mc.summarise(rows, 0.5)
    assert table["holding"] == 1
    assert table[f"{name}_worst_seed"] == 2


def test_report_and_histogram(tmp_path, capsys):
    paths = shards(tmp_path, [{1: 0.1, 2: 0.3}, {10001: 0.2}])
    out = tmp_path / "summary"
    assert mc.main([str(path) for path in paths] + ["--samples", "3", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "inl_worst_seed = 2" in printed and "holding = 3" in printed
    table = (out / "samples.csv").read_text().splitlines()
    assert table[0] == "# written by rumgrid.mc"
    assert [line.split(",")[0] for line in table[2:]] == ["1", "2", "10001"]
    assert (out / "histogram.png").stat().st_size > 1000


def test_failed_sample_fails(tmp_path):
    paths = shards(tmp_path, [{1: 0.1}])
    (paths[0] / "spec" / "linearity" / "tt_sample_2").mkdir()
    with pytest.raises(MeasureError, match="sample 2 has no currents"):
        mc.measure(mc.sample_folders(paths), 2)


def test_garbled_currents_fail(tmp_path):
    paths = shards(tmp_path, [{1: 0.1, 2: 0.1}])
    currents = paths[0] / "spec" / "linearity" / "tt_sample_2" / "currents.csv"
    currents.write_text(currents.read_text().replace("U7,", "U7,x"))
    with pytest.raises(MeasureError, match="not a number"):
        mc.measure(mc.sample_folders(paths), 2)


def test_wrong_count_fails(tmp_path):
    with pytest.raises(MeasureError, match="found 2 samples, expected 3"):
        mc.measure(mc.sample_folders(shards(tmp_path, [{1: 0.1, 2: 0.1}])), 3)


def test_repeated_seed_fails(tmp_path):
    with pytest.raises(MeasureError, match="seed 1 is in both"):
        mc.sample_folders(shards(tmp_path, [{1: 0.1}, {1: 0.1}]))


def test_missing_shard_fails(tmp_path, capsys):
    assert mc.main([str(tmp_path / "absent"), "--samples", "1", "--out", str(tmp_path)]) == 1
    assert "no linearity runs" in capsys.readouterr().err
