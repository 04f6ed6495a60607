"""Simulation cost of N extracted unary cells on the bias block"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from rumgrid import spice
from rumgrid.spice import ANALYSIS_LINE, SpiceError


class ScalingError(SpiceError):
    pass


@dataclass
class Timing:
    cells: int
    corner: str
    op_s: float
    tran_s: float
    wall_s: float
    ifs_ua: float


# Deck

def write_deck(cells, header, netlists):
    if cells < 1:
        raise ScalingError(f"the deck needs at least one cell, not {cells}")
    lines = [f"* {cells} unary cells on the bias block, one full-scale step", header.rstrip()]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += [
        ".param vh={vdd-0.35} vl={vdd-0.75}",
        ".param t1=1n t2=4n",
        "VDD AVDD 0 {vdd}",
        "IREF AVDD IREF {iref}",
        "XB IREF VB0 VBCAS AVDD 0 bias",
        "VD DS 0 dc {vh} pulse({vl} {vh} {t1} {tedge} {tedge} {t2-t1-tedge} 1u)",
        "VDB DBS 0 dc {vl} pulse({vh} {vl} {t1} {tedge} {tedge} {t2-t1-tedge} 1u)",
        "VSP AVDD OP 0",
        "RLP OP IOUTP {rload}",
        "VSN AVDD ON 0",
        "RLN ON IOUTN {rload}",
    ]

    # give each switch input its own driver, as every D<k> of the block has
    for k in range(1, cells + 1):
        lines.append(f"RD{k} DS D{k} {{rdrive}}")
        lines.append(f"RDB{k} DBS DB{k} {{rdrive}}")
        lines.append(f"X{k} IOUTP IOUTN D{k} DB{k} VB0 VBCAS 0 unary_cell")

    # Start the bias and every tail and common node near their levels, as the benches do.
    starts = ["v(vb0)=1.45", "v(vbcas)=2.1", "v(iref)=2.2", "v(xb.n)=2.85", "v(xb.xd)=2.2"]
    for k in range(1, cells + 1):
        starts += [f"v(x{k}.tail)=1.4", f"v(x{k}.com)={{vdd-1.1}}"]
    lines += [".options reltol=1e-5 klu"]
    lines += [".nodeset " + " ".join(starts[i:i + 6]) for i in range(0, len(starts), 6)]
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let ifs_ua = i(vsp)*1e6",
        "print ifs_ua",
        "rusage time",
        "tran 1p 7n 0 2p",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Log reading

def read_log(text, source):
    """Return the op time, the transient time and the full-scale current from one run's log."""
    errors = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        raise ScalingError(f"{source}: {errors[0]}")
    totals = [float(value) for value in ANALYSIS_LINE.findall(text)]
    if len(totals) != 2:
        raise ScalingError(f"{source}: expected 2 analysis times, found {len(totals)}")
    if not 0 <= totals[0] <= totals[1] or not all(map(math.isfinite, totals)):
        raise ScalingError(f"{source}: analysis times {totals} do not grow")
    try:
        current = spice.printed(text, ["ifs_ua"], source)["ifs_ua"]
    except SpiceError as error:
        raise ScalingError(str(error)) from None
    return totals[0], totals[1] - totals[0], current


def fit_growth(points):
    """Least-squares exponent b of time = a N^b over (N, seconds) pairs."""
    if len(points) < 2 or len({n for n, _ in points}) < 2:
        raise ScalingError("a growth fit needs at least two cell counts")
    if any(n <= 0 or seconds <= 0 for n, seconds in points):
        raise ScalingError(f"a growth fit needs positive counts and times: {points}")
    xs = [math.log(n) for n, _ in points]
    ys = [math.log(seconds) for _, seconds in points]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    return slope / sum((x - mean_x) ** 2 for x in xs)


# Runs

def run_case(cells, corner, header, netlists, folder, init, timeout):
    print(f"scaling: {cells} cells at {corner} in {folder}", flush=True)
    result = spice.run(folder, write_deck(cells, header, netlists), timeout, init)
    op_s, tran_s, ifs_ua = read_log(result.text, folder / "ngspice.log")
    return Timing(cells, corner, op_s, tran_s, result.wall_s, ifs_ua)


def table(timings):
    rows = [f"{'Cells':>5}  {'Corner':8}  {'Op (s)':>8}  {'Transient (s)':>13}  "
            f"{'Run (s)':>8}  {'Full scale (uA)':>15}"]
    for timing in timings:
        rows.append(f"{timing.cells:5d}  {timing.corner:8}  {timing.op_s:8.2f}  {timing.tran_s:13.2f}  "
                    f"{timing.wall_s:8.2f}  {timing.ifs_ua:15.3f}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time one op and one full-scale transient of "
                                                 "N extracted unary cells on the bias block.")
    parser.add_argument("--cells", default="8,16,32,64")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--limits", default="signoff/dac10_msb.limits.toml")
    parser.add_argument("--netlists", default="build/extracted/bias.spice,build/extracted/unary_cell.spice")
    parser.add_argument("--out", default="build/scaling")
    parser.add_argument("--timeout", type=float, default=7200.0, help="seconds per run")
    args = parser.parse_args(argv)

    try:
        counts = [int(text) for text in args.cells.split(",")]
        corners = spice.read_corners(args.limits)
        kit_root = spice.kit_root()
        init = spice.spiceinit(kit_root)
        netlists = [Path(path) for path in args.netlists.split(",")]
        missing = [str(path) for path in netlists if not path.is_file()]
        if missing:
            raise ScalingError(f"missing extracted netlists: {', '.join(missing)}")

        # run one case at a time, so that no two runs share a core
        timings = []
        for name in args.corners.split(","):
            if name not in corners:
                raise ScalingError(f"no corner {name} in {args.limits}")
            header = spice.corner_header(corners[name], kit_root)
            for cells in counts:
                folder = Path(args.out) / f"{name}_{cells}"
                timings.append(run_case(cells, name, header, netlists, folder, init,
                                        args.timeout))
                print(table(timings[-1:]).splitlines()[1], flush=True)

        # print the summary and the fitted growth at each corner
        print(table(timings))
        for name in args.corners.split(","):
            for label, pick in (("op", lambda t: t.op_s), ("transient", lambda t: t.tran_s)):
                points = [(t.cells, pick(t)) for t in timings if t.corner == name]
                if len({n for n, _ in points}) > 1:
                    print(f"{name} {label}: time grows as N^{fit_growth(points):.2f}")
    except (ScalingError, ValueError) as error:
        print(f"scaling: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
