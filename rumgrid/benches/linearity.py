"""Linearity bench of dac10_msb: INL, DNL and the bias spread at full scale"""

import sys

import numpy as np

from rumgrid.benches import run
from rumgrid.benches.block_op import BenchError, write_currents, write_offsets
from rumgrid.measure import MeasureError
from rumgrid.measure.linearity import figures, levels, write_curve


def spread(offsets):
    """Largest less least of the cells' offsets, in mV, with the cells that set it."""
    values = np.array([offsets[number] for number in sorted(offsets)])
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"need two or more finite offsets, got {values}")
    high, low = int(np.argmax(values)), int(np.argmin(values))
    numbers = sorted(offsets)
    return float(values[high] - values[low]) * 1e3, numbers[high], numbers[low]


def main(argv=None):
    args = run.parser("Full-scale operating point of the extracted dac10_msb; each switch's "
                      "current summed in switching order into INL and DNL, and the spread of "
                      "VB0 - AVSS over the cells.").parse_args(argv)
    try:
        setting = run.setting(args)

        # Mismatch samples wait for a start from the nominal solution: started
        # from the node sets alone, about one in twelve falls back to gmin
        # stepping for minutes.
        if setting.seed and not args.corner:
            raise BenchError("mismatch samples are not run under signoff yet; "
                             "make linearity-mc runs them outside it")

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
