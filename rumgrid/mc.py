"""INL and DNL over the mismatch samples of make mc"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from rumgrid.measure import MeasureError
from rumgrid.measure.linearity import figures, levels, read_currents

WRITER = "rumgrid.mc"
SAMPLE = re.compile(r"^\w+_sample_(\d+)$")
BENCH = "linearity"


def sample_folders(shards):
    """Each sample's run folder under the shards' signoff sim output, by seed."""
    found = {}
    for shard in shards:
        bench = Path(shard) / "spec" / BENCH
        if not bench.is_dir():
            raise MeasureError(f"{shard}: no {BENCH} runs (expected {bench})")
        for folder in sorted(bench.iterdir()):
            match = SAMPLE.match(folder.name)
            if not match:
                continue
            seed = int(match.group(1))
            if seed in found:
                raise MeasureError(f"seed {seed} is in both {found[seed]} and {folder}")
            found[seed] = folder
    return found


def measure(folders, expected):
    """INL and DNL of every sample; a sample without its currents fails the summary."""
    if len(folders) != expected:
        raise MeasureError(f"found {len(folders)} samples, expected {expected}")
    rows = []
    for seed in sorted(folders):
        currents = folders[seed] / "currents.csv"
        if not currents.is_file():
            raise MeasureError(f"sample {seed} has no currents ({currents}); its bench failed")
        result = figures(levels(*read_currents(currents)))
        rows.append((seed, result["inl_lsb"], result["dnl_lsb"]))
        print(f"mc: seed {seed}: INL {result['inl_lsb']:.4f} LSB, DNL {result['dnl_lsb']:.4f} LSB",
              flush=True)
    return rows


def summarise(rows, limit):
    """Mean, sigma and worst of INL and DNL with the worst seeds, and the samples that hold."""
    if not rows:
        raise MeasureError("no samples")
    seeds = np.array([row[0] for row in rows])
    table = {}
    for column, name in ((1, "inl"), (2, "dnl")):
        values = np.array([row[column] for row in rows])
        worst = int(np.argmax(values))
        table[f"{name}_mean_lsb"] = float(values.mean())
        table[f"{name}_sigma_lsb"] = float(values.std(ddof=1)) if len(values) > 1 else 0.0
        table[f"{name}_worst_lsb"] = float(values[worst])
        table[f"{name}_worst_seed"] = int(seeds[worst])
    inl = np.array([row[1] for row in rows])
    dnl = np.array([row[2] for row in rows])
    table["samples"] = len(rows)
    table["holding"] = int(np.sum((inl <= limit) & (dnl <= limit)))
    return table


def write_table(path, rows):
    lines = [f"# written by {WRITER}", "seed,inl_lsb,dnl_lsb"]
    lines += [f"{seed},{inl:.6g},{dnl:.6g}" for seed, inl, dnl in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def draw(rows, limit, path):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8, 3.6))
    FigureCanvasAgg(figure)
    for axes, column, name in zip(figure.subplots(1, 2), (1, 2), ("INL", "DNL")):
        values = [row[column] for row in rows]
        axes.hist(values, bins=20, range=(0, max(limit, max(values)) * 1.05), color="tab:blue")
        axes.axvline(limit, color="tab:red", linestyle="--", label=f"limit {limit:g} LSB")
        axes.set_xlabel(f"largest |{name}| (LSB)")
        axes.set_ylabel("samples")
        axes.legend(loc="upper right")
    figure.suptitle(f"dac10_msb at tt, {len(rows)} mismatch samples")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {WRITER}", description=(
        "Summary of the linearity bench's mismatch samples from signoff sim shards."))
    parser.add_argument("shards", nargs="+", help="--out folders of the signoff sim shards")
    parser.add_argument("--samples", type=int, required=True, help="samples the shards hold")
    parser.add_argument("--limit", type=float, default=0.5)
    parser.add_argument("--out", required=True, help="folder for samples.csv and histogram.png")
    args = parser.parse_args(argv)
    try:
        rows = measure(sample_folders(args.shards), args.samples)
        table = summarise(rows, args.limit)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        write_table(out / "samples.csv", rows)
        draw(rows, args.limit, out / "histogram.png")
    except (MeasureError, OSError) as error:
        print(f"mc: error: {error}", file=sys.stderr)
        return 1
    for name, value in table.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"mc: wrote {out / 'samples.csv'} and {out / 'histogram.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
