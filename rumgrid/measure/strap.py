"""Drop along the block's ground straps, by hand and in the extracted operating point"""

import sys

import numpy as np

from rumgrid.measure import ArgumentParser, MeasureError
from rumgrid.measure.avss import read_nodes
from rumgrid.measure.rawfile import read_raw

PROGRAM = "strap"
# TopMetal2 sheet resistance, the kit's typical extraction table
TOPMETAL2_SHEET = 0.011
# measured over hand must lie within these, so that a factor of 2 shows
RATIO = (2 / 3, 3 / 2)


def hand_drop(bands, low, high, current, width, sheet=TOPMETAL2_SHEET):
    """Rise of one strap from height `low` to `high`, in V.

    Every band sends the same share of `current` into the strap at its
    centre height, so the strap at height h carries the shares of the bands
    above h.
    """
    bands = np.sort(np.asarray(bands, dtype=float))
    if bands.size == 0 or not width > 0 or not high > low:
        raise MeasureError(f"need bands, a positive width and high > low, got {bands.size} "
                           f"bands, width {width}, {low} to {high}")
    share = current / bands.size
    edges = np.concatenate(([low], bands[(bands > low) & (bands < high)], [high]))
    drop = 0.0
    for bottom, top in zip(edges[:-1], edges[1:]):
        above = np.count_nonzero(bands > bottom)
        drop += above * share * (top - bottom) * sheet / width
    return drop


def strap_nodes(located, volts, box, joins):
    """(y, V) of every AVSS piece inside a strap's box at the height of a band's join.

    Magic places some pieces of the band extensions and the ring's ties
    inside the strap's outline between the joins, so only the joins count.
    """
    left, bottom, right, top = box
    found = []
    for name, (x, y) in located.items():
        at_join = any(low <= y <= high for low, high in joins)
        if left <= x <= right and bottom <= y <= top and at_join:
            key = f"v(xblock.{name})"
            if key in volts:
                found.append((y, volts[key]))
    return sorted(found)


def compare(nodes, bands, current, width):
    """Measured and hand rise between the strap's lowest and highest piece, and their ratio."""
    heights = sorted({y for y, _ in nodes})
    if len(heights) < 2 or heights[-1] - heights[0] < 1.0:
        raise MeasureError(f"the strap holds {len(nodes)} extracted pieces, too few to measure "
                           f"a rise")
    low, high = nodes[0], nodes[-1]
    measured = high[1] - low[1]
    hand = hand_drop(bands, low[0], high[0], current, width)
    return low[0], high[0], measured, hand, measured / hand


def geometry(gds_path):
    """Bottom and top of every band, and the two straps' boxes of the drawn block, in um."""
    from rumgrid.block import STRAP_WIDTH, band_rows, ground_return
    from rumgrid.checks import gds

    try:
        _, array = gds.load(gds_path, "routed_array")
    except gds.CheckError as error:
        raise MeasureError(str(error)) from None
    bands = band_rows(array)
    left, right, _ = ground_return(array.dbbox(), bands)
    boxes = [(box.left, box.bottom, box.right, box.top) for box in (left, right)]
    return bands, boxes, STRAP_WIDTH


def main(argv=None):
    parser = ArgumentParser(prog=f"python3 -m rumgrid.measure.{PROGRAM}",
                            description="Compare the rise along each ground strap in an "
                                        "operating point of the extracted block with the "
                                        "hand calculation.")
    parser.add_argument("raw", help="ASCII raw file of the operating point with every voltage")
    parser.add_argument("--nodes", required=True, help="Magic's .res.ext of the block")
    parser.add_argument("--gds", required=True, help="the block's GDS")
    try:
        args = parser.parse_args(argv)
        plots = read_raw(args.raw)
        volts = {name.lower(): float(values[0]) for name, values in plots[0].vectors.items()}
        if "i(vsp)" not in volts:
            raise MeasureError(f"{args.raw} has no i(vsp), the full-scale current")
        current = volts["i(vsp)"] / 2
        located = read_nodes(args.nodes)
        joins, boxes, width = geometry(args.gds)
        centres = [(low + high) / 2 for low, high in joins]
        rows = []
        for side, box in zip(("left", "right"), boxes):
            nodes = strap_nodes(located, volts, box, joins)
            rows.append((side, compare(nodes, centres, current, width)))
    except MeasureError as error:
        print(f"{PROGRAM}: FAIL, cannot check: {error}", flush=True)
        return 2

    failed = 0
    for side, (low, high, measured, hand, ratio) in rows:
        within = RATIO[0] <= ratio <= RATIO[1]
        failed += not within
        print(f"{PROGRAM}: {side} strap from y = {low:.1f} to {high:.1f} um rises "
              f"{measured * 1e3:.4f} mV, by hand {hand * 1e3:.4f} mV (ratio {ratio:.2f})", flush=True)
    verdict = "PASS" if not failed else "FAIL"
    print(f"{PROGRAM}: {verdict}, measured over hand within {RATIO[0]:.2f} to {RATIO[1]:.2f} on "
          f"{len(rows) - failed} of {len(rows)} straps", flush=True)
    return 0 if not failed else 1


if __name__ == "__main__":
    sys.exit(main())
