"""Linearity bench of dac10_msb: INL, DNL and the bias spread at full scale"""

import sys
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


def write_measured(path, measured):
    lines = ["code,amps"] + [f"{code},{value:.10e}" for code, value in zip(CARRY_CODES, measured)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    options = run.parser("Full-scale operating point of the extracted dac10_msb; each switch's "
                         "current summed in switching order into INL and DNL, and the spread of "
                         "VB0 - AVSS over the cells.")
    options.add_argument("--carry", action="store_true",
                         help="also sweep the 63 major carries at transistor level (minutes)")
    args = options.parse_args(argv)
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

        # Major carries at transistor level, on request
        gap = None
        if args.carry:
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
