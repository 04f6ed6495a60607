"""Guard ring around the array"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from rumgrid.checks import gds

PROGRAM = "guard_ring"
MAX_CONTACT_GAP = 1.0
LISTED = 8

# Act.a, the kit's minimum Activ width, as the depth of the strips searched for gaps
ACTIVE_WIDTH = 0.15


@dataclass
class Side:
    name: str
    length: int
    width: int
    contacts: int
    longest: int


@dataclass
class Opening:
    side: str
    start: int
    end: int

    @property
    def width(self):
        return self.end - self.start


@dataclass
class Result:
    top: str
    dbu: float
    limit: int
    problems: list = field(default_factory=list)
    outer: db.Box = None
    hole: db.Box = None
    outside: int = 0
    sides: list = field(default_factory=list)
    openings: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def verdict(self):
        if not self.passed:
            return f"{PROGRAM}: FAIL, " + "; ".join(self.problems)
        widths = sorted({side.width for side in self.sides})
        ends = dict.fromkeys((widths[0], widths[-1]))
        wide = " to ".join(gds.microns(width, self.dbu) for width in ends)
        return (f"{PROGRAM}: PASS, ring {gds.microns(self.outer.width(), self.dbu)} x "
                f"{gds.microns(self.outer.height(), self.dbu)} um, {wide} um wide, "
                f"{len(self.sides)} sides contacted")


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def largest_hole(ptap):
    """The ptap polygon whose largest hole is the largest of all, with that hole."""
    best = None
    for polygon in ptap.each():
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            if best is None or hole.area() > best[1].area():
                best = (polygon, hole)
    return best or (None, None)


def longest_stretch(start, end, spans):
    """Longest part of [start, end] that no span covers, ends included."""
    longest, reached = 0, start
    for low, high in sorted(spans):
        longest = max(longest, low - reached)
        reached = max(reached, high)
    return max(longest, end - reached)


def covered_length(spans):
    """Length of the union of spans."""
    total, reached = 0, None
    for low, high in sorted(spans):
        if reached is None or low > reached:
            total += high - low
            reached = high
        elif high > reached:
            total += high - reached
            reached = high
    return total


def box_text(box, dbu):
    return (f"({gds.microns(box.left, dbu)}, {gds.microns(box.bottom, dbu)}; "
            f"{gds.microns(box.right, dbu)}, {gds.microns(box.top, dbu)}) um")


def diagnose(front, ptap, dbu, say):
    """Uncovered pieces of a strip along each side of the devices' bounding box.

    Returns the pieces and whether most of every side is uncovered.
    """
    bounds = front.bbox()
    depth = round(ACTIVE_WIDTH / dbu)
    left, bottom, right, top = bounds.left, bounds.bottom, bounds.right, bounds.top
    strips = {
        "bottom": (db.Box(left, bottom, right, bottom + depth), "x"),
        "top": (db.Box(left, top - depth, right, top), "x"),
        "left": (db.Box(left, bottom, left + depth, top), "y"),
        "right": (db.Box(right - depth, bottom, right, top), "y"),
    }
    say(f"  no closed ptap ring encloses the devices; searching a {gds.microns(depth, dbu)} um "
        f"strip inside each side of their bounding box {box_text(bounds, dbu)}")

    openings = []
    bare_sides = 0
    for name, (strip, axis) in strips.items():
        pieces = []
        for polygon in (db.Region(strip) - ptap).each():
            box = polygon.bbox()
            if axis == "x":
                pieces.append(Opening(name, box.left, box.right))
            else:
                pieces.append(Opening(name, box.bottom, box.top))
        pieces.sort(key=lambda piece: piece.start)
        length = strip.width() if axis == "x" else strip.height()
        uncovered = covered_length([(piece.start, piece.end) for piece in pieces])
        if 2 * uncovered > length:
            bare_sides += 1
        if not pieces:
            say(f"  {name}: covered along all {gds.microns(length, dbu)} um")
        else:
            say(f"  {name}: {plural(len(pieces), 'uncovered piece')}, "
                f"{gds.microns(uncovered, dbu)} of {gds.microns(length, dbu)} um")
        for piece in pieces[:LISTED]:
            say(f"    {axis} {gds.microns(piece.start, dbu)} to {gds.microns(piece.end, dbu)}, "
                f"{gds.microns(piece.width, dbu)} um wide")
        if len(pieces) > LISTED:
            say(f"    and {len(pieces) - LISTED} more")
        openings += pieces
    return openings, bare_sides == len(strips)


def side_strips(outer, hole):
    """(strip, axis, start, end, width) of each side of a rectangular frame."""
    return {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x",
                   outer.left, outer.right, hole.bottom - outer.bottom),
        "top": (db.Box(outer.left, hole.top, outer.right, outer.top), "x",
                outer.left, outer.right, outer.top - hole.top),
        "left": (db.Box(outer.left, outer.bottom, hole.left, outer.top), "y",
                 outer.bottom, outer.top, hole.left - outer.left),
        "right": (db.Box(hole.right, outer.bottom, outer.right, outer.top), "y",
                  outer.bottom, outer.top, outer.right - hole.right),
    }


def check(path, cell=None, max_gap=MAX_CONTACT_GAP, say=print):
    """Find the ptap guard ring, its enclosure of the devices and its contacts."""
    layout, top = gds.load(path, cell)
    dbu = layout.dbu
    if not math.isfinite(max_gap) or max_gap < 0:
        raise gds.CheckError(f"contact gap {max_gap} um is not a length")
    result = Result(top.name, dbu, round(max_gap / dbu))

    # Gather the devices and the ptap
    activ = gds.region(top, gds.ACTIV)
    front = (activ + gds.region(top, gds.GATPOLY)).merged()
    if front.is_empty():
        raise gds.CheckError(f"{top.name} holds no Activ or GatPoly")
    ptap = activ & gds.region(top, gds.PSD)
    holed = sum(1 for polygon in ptap.each() if polygon.holes())
    say(f"{PROGRAM}: {path}, top {top.name}")
    say(f"  ptap: {ptap.count()} polygons, {holed} with a hole")

    # Take the ptap polygon with the largest hole as the ring
    ring, hole = largest_hole(ptap)
    inside = outside = None
    if ring is not None:
        ring_region = db.Region(ring)
        devices = front - ring_region
        outside = devices.not_inside(db.Region(hole))
        inside = devices.count() - outside.count()

    # Diagnose a missing or open ring. A closed ring with stray devices outside
    # still holds most of them, while an open one leaves as the largest hole an
    # npn's own small ring, which holds only that npn.
    if ring is None or inside <= outside.count():
        openings, bare = diagnose(front, ptap, dbu, say)
        result.openings = openings
        if bare:
            result.problems.append("no guard ring")
        elif openings:
            listed = ", ".join(f"{piece.side} {gds.microns(piece.width, dbu)} um wide at "
                               f"{'x' if piece.side in ('bottom', 'top') else 'y'} "
                               f"{gds.microns(piece.start, dbu)}" for piece in openings[:4])
            more = f" and {len(openings) - 4} more" if len(openings) > 4 else ""
            result.problems.append(f"the ptap ring is open: {listed}{more}")
        else:
            result.problems.append("no closed ptap ring encloses the devices")
        return result

    # Check the enclosure
    result.outside = outside.count()
    if outside.is_empty():
        say(f"  devices: {inside} shapes, all inside the ring")
    else:
        where = box_text(outside.bbox(), dbu)
        say(f"  devices: {outside.count()} of {inside + outside.count()} shapes outside the "
            f"ring, within {where}")
        result.problems.append(f"{plural(outside.count(), 'device shape')} outside the ring, "
                               f"within {where}")

    # Check the frame is rectangular
    hull = db.Polygon(list(ring.each_point_hull()))
    if ring.holes() != 1 or not hull.is_box() or not hole.is_box():
        shape = (f"{ring.holes()} holes" if ring.holes() != 1 else
                 f"outer boundary has {ring.num_points_hull()} corners" if not hull.is_box() else
                 f"hole has {hole.num_points()} corners")
        say(f"  ring: not a rectangular frame, {shape}")
        result.problems.append(f"the ring is not a rectangular frame ({shape})")
        return result
    outer, inner = hull.bbox(), hole.bbox()
    result.outer, result.hole = outer, inner
    say(f"  ring: outer {box_text(outer, dbu)}, hole {box_text(inner, dbu)}")

    # Count the contacts under Metal1 along each side
    on_ring = gds.region(top, gds.CONT).inside(ring_region)
    contacts = on_ring.inside(gds.region(top, gds.METAL1))
    say(f"  contacts: {on_ring.count()} on the ring, {contacts.count()} of them under Metal1")
    centres = [(polygon.bbox().center(), polygon.bbox()) for polygon in contacts.each()]
    for name, (strip, axis, start, end, width) in side_strips(outer, inner).items():
        spans = [(box.left, box.right) if axis == "x" else (box.bottom, box.top)
                 for centre, box in centres if strip.contains(centre)]
        longest = longest_stretch(start, end, spans)
        side = Side(name, end - start, width, len(spans), longest)
        result.sides.append(side)
        say(f"  {name}: {gds.microns(side.length, dbu)} um long, {gds.microns(width, dbu)} um "
            f"wide, {side.contacts} contacts, longest stretch without one "
            f"{gds.microns(longest, dbu)} um")
        if not spans:
            result.problems.append(f"{name} side has no contact under Metal1")
        elif longest > result.limit:
            result.problems.append(f"{name} side has a {gds.microns(longest, dbu)} um stretch "
                                   f"without contact (limit {gds.microns(result.limit, dbu)} um)")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m rumgrid.checks.{PROGRAM}",
        description="Check the closed, contacted ptap ring around the array")
    parser.add_argument("gds", help="GDS file of the array")
    parser.add_argument("--cell", help="top cell; the file's only top cell when left out")
    parser.add_argument("--max-gap", type=float, default=MAX_CONTACT_GAP,
                        help=f"longest stretch of a side without contact in um "
                             f"(default {MAX_CONTACT_GAP:g})")
    options = parser.parse_args(argv)

    try:
        result = check(options.gds, options.cell, options.max_gap)
    except gds.CheckError as error:
        print(f"{PROGRAM}: FAIL, cannot check: {error}")
        return 2
    print(result.verdict())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
