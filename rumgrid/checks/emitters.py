"""npn13G2 emitter count of one cell"""

import argparse
import sys

from rumgrid.checks import gds

PROGRAM = "emitters"
# the kit's recommended most npn13G2 emitters on a chip (npn13G2.bR)
MAX_EMITTERS = 4000
# emitter window, Activ mask and nSD block, as the kit's deck finds an emitter
EMITTER_LAYERS = ((33, 0), (1, 20), (7, 21))


def count(cell):
    """Emitter windows under a cell, merged."""
    found = gds.region(cell, EMITTER_LAYERS[0])
    for layer in EMITTER_LAYERS[1:]:
        found &= gds.region(cell, layer)
    return found.merged().count()


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m rumgrid.checks.{PROGRAM}",
                                     description="Count a cell's npn13G2 emitters")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="top cell; the file's only top cell when left out")
    parser.add_argument("--max", type=int, default=MAX_EMITTERS)
    options = parser.parse_args(argv)
    try:
        _, cell = gds.load(options.gds, options.cell)
    except gds.CheckError as error:
        print(f"{PROGRAM}: FAIL, cannot check: {error}", flush=True)
        return 2
    found = count(cell)
    verdict = "PASS" if found <= options.max else "FAIL"
    print(f"{PROGRAM}: {verdict}, {cell.name} holds {found} npn13G2 emitters, at most "
          f"{options.max}", flush=True)
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
