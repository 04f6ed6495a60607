"""Linearity bench of dac10_msb: INL, DNL and the bias spread at full scale"""

import sys
import tomllib
from pathlib import Path

import numpy as np

from rumgrid import spice
from rumgrid.benches import carry, run
from rumgrid.benches.block_op import write_currents, write_offsets
from rumgrid.measure import MeasureError
from rumgrid.measure.linearity import CARRY_CODES, carry_gap, figures, levels, write_curve


def spread(offsets):
    """Largest less least of the cells' offsets, in mV, with the cells that set it."""
    values = np.array([offsets[number] for number in sorted(offsets)])
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"need two or more finite offsets, got {values}")
    high, low = int(np.argmax(values)), int(np.argmin(values))
    numbers = sorted(offsets)
    return float(values[high] - values[low]) * 1e3, numbers[high], numbers[low]


def row_limit(path, name):
    """The largest value that a row of the specification allows."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    rows = [row for row in limits.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise MeasureError(f"{path}: no single row {name} with a max")
    return float(rows[0]["max"])


def write_measured(path, measured):
    lines = ["code,amps"] + [f"{code},{value:.10e}" for code, value in zip(CARRY_CODES, measured)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    args = run.parser("Full-scale operating point of the extracted dac10_msb; each switch's "
                      "current summed in switching order into INL and DNL, and the spread of "
                      "VB0 - AVSS over the cells.").parse_args(argv)
    try:
        setting = run.setting(args)

        solution = run.operating_point(setting)
        setting.out.mkdir(parents=True, exist_ok=True)
        write_currents(setting.out / "currents.csv", solution.currents)
        write_offsets(setting.out / "offsets.csv", solution.offsets)
        unary = [solution.currents[f"U{number}"] for number in range(1, 64)]
        bits = [solution.currents[f"B{bit}"] for bit in range(4)]
        output = levels(unary, bits)
        write_curve(setting.out / "curve.csv", output)
        results = figures(output)
        spread_mv, high, low = spread(solution.offsets)

        # Major carries at transistor level, at the corners only. The sweep
        # costs minutes, and where the loop's own INL or DNL already misses
        # its limit the corner has failed, so it is left out there.
        gap = None
        limit = row_limit(args.limits, "inl"), row_limit(args.limits, "dnl")
        missed = results["inl_lsb"] > limit[0] or results["dnl_lsb"] > limit[1]
        if missed and not setting.seed:
            print(f"linearity: INL {results['inl_lsb']:.4f} LSB or DNL {results['dnl_lsb']:.4f} "
                  f"LSB misses its limit; no carry sweep, so carry_gap has no figure here",
                  flush=True)
        if not setting.seed and not missed:
            measured, sweep = carry.sweep(setting.netlist, setting.header, setting.out / "carry",
                                          setting.timeout, spice.spiceinit(spice.kit_root()))
            write_measured(setting.out / "carry.csv", measured)
            gap = carry_gap(measured, unary, bits)
    except (MeasureError, OSError) as error:
        print(f"linearity: {error}", flush=True)
        return 1

    print(f"linearity: VB0 - AVSS at the legs from {min(solution.offsets.values()) * 1e3:.4f} mV "
          f"(cell {low}) to {max(solution.offsets.values()) * 1e3:.4f} mV (cell {high})")
    print(f"inl_lsb = {results['inl_lsb']:.6g}")
    print(f"inl_code = {results['inl_code']}")
    print(f"dnl_lsb = {results['dnl_lsb']:.6g}")
    print(f"dnl_code = {results['dnl_code']}")
    print(f"bias_spread_mv = {spread_mv:.6g}")
    print(f"op_iterations = {solution.iterations}")
    print(f"op_s = {solution.analysis_s:.1f}")
    if gap is not None:
        stepping = ", ".join(sweep.stepping) + " stepping ran" if sweep.stepping \
            else "no gmin or source stepping"
        print(f"linearity: carry sweep: {sweep.iterations} Newton iterations, {stepping}, "
              f"analysis {sweep.analysis_s:.1f} s, run {sweep.wall_s:.1f} s")
        print(f"carry_gap_lsb = {gap[0]:.6g}")
        print(f"carry_gap_u = {gap[1]}")
        print(f"carry_iterations = {sweep.iterations}")
        print(f"carry_s = {sweep.analysis_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
