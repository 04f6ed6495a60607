"""Full-scale bench of dac10_msb: the IOUTP current at code 1023"""

import sys

from rumgrid.benches import run
from rumgrid.measure import MeasureError


def main(argv=None):
    args = run.parser("IOUTP current of the extracted dac10_msb at code 1023.").parse_args(argv)
    try:
        solution = run.operating_point(run.setting(args))
    except (MeasureError, OSError) as error:
        print(f"fullscale: {error}", flush=True)
        return 1
    print(f"fullscale: IOUTN carries {solution.ioutn_a * 1e9:.3f} nA at code 1023")
    print(f"ifs_ma = {solution.ioutp_a * 1e3:.7f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
