"""Array picture read back from the GDS"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import Patch, PathPatch, Rectangle
from matplotlib.path import Path as Outline

from rumgrid.checks import gds, labels, order

PROGRAM = "array_plot"
DUMMY_PREFIX = "dummy_"

# Longest side of the drawn array and the margin around it, in inches
ARRAY_INCHES = 9.0
MARGIN_INCHES = (0.9, 0.7, 0.3, 0.6)

COLOURS = {"slot": "#dce9f5", "bank": "0.85", "dummy": "0.6", "ring": "#4d9a55",
           "TopMetal1": "#c0392b", "TopMetal2": "#2c5aa0"}
# the router's wiring drawn in the top cell itself
TREE_LAYERS = {"TopMetal1": (126, 0), "TopMetal2": (134, 0)}


def dummy_boxes(top):
    """Outline of every dummy placed in the top cell, one per array member."""
    layout = top.layout()
    boxes = []
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        if not child.name.startswith(DUMMY_PREFIX):
            continue
        try:
            box = gds.outline(child)
        except gds.CheckError:
            box = child.bbox()
        for trans in instance.cell_inst.each_cplx_trans():
            boxes.append(box.transformed(trans))
    return boxes


def guard_ring(top):
    """Ptap ring drawn in the top cell itself."""
    return gds.region(top, gds.ACTIV, recursive=False) & gds.region(top, gds.PSD,
                                                                     recursive=False)


def slot_numbers(top, slots):
    """Sequence numbers in each slot, from the D labels in the slots or, failing that,
    from the switch lines traced from their D pins to the switches they reach."""
    numbers = {}
    for label in labels.read_labels(top, slots):
        if label.kind == "D" and label.slot is not None:
            numbers.setdefault((label.slot.row, label.slot.column), []).append(label.number)
    if numbers:
        return numbers
    _, found = order.switches(top)
    pins = order.read_pins(top)
    nets = order.extract(top, pins, found)
    for pin in pins:
        match = re.fullmatch(r"D(\d+)", pin.name)
        if match is None or pin.net is None:
            continue
        for switch, net in nets.items():
            if net == pin.net and switch.side == "left" and switch.bit is None:
                numbers.setdefault(switch.position, []).append(int(match[1]))
    return numbers


def others(top, holder):
    """Outline and name of every other cell placed in the top cell, such as the bias block."""
    layout = top.layout()
    found = []
    if holder.cell_index() == top.cell_index():
        return found
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        if child.cell_index() == holder.cell_index():
            continue
        found.append((child.name, instance.bbox()))
    return found


def _outline_path(polygon, dbu):
    vertices, codes = [], []
    loops = [list(polygon.each_point_hull())]
    loops += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for loop in loops:
        vertices += [(point.x * dbu, point.y * dbu) for point in loop] + [(0.0, 0.0)]
        codes += [Outline.MOVETO] + [Outline.LINETO] * (len(loop) - 1) + [Outline.CLOSEPOLY]
    return Outline(vertices, codes)


def _rectangle(box, dbu, **style):
    return Rectangle((box.left * dbu, box.bottom * dbu), box.width() * dbu,
                     box.height() * dbu, **style)


def draw(gds_path, out, cell_name=None):
    """Draw slots, dummies and guard ring of an array GDS into a PNG."""
    layout, top = gds.load(gds_path, cell_name)
    dbu = layout.dbu
    holder, trans = order.slot_holder(top)
    slots = [gds.Slot(slot.row, slot.column, slot.name, slot.box.transformed(trans))
             for slot in gds.slots(holder, labels.SLOT_CELLS)]
    numbers = slot_numbers(top, slots)
    dummies = [box.transformed(trans) for box in dummy_boxes(holder)]
    ring = guard_ring(holder).transformed(trans)
    blocks = others(top, holder)
    extent = top.bbox()
    width, height = extent.width() * dbu, extent.height() * dbu
    area = width * height * 1e-6

    # Size the figure to the array
    scale = ARRAY_INCHES / (1.02 * max(width, height))
    left, bottom, right, top_margin = MARGIN_INCHES
    drawn = ((width + 0.02 * max(width, height)) * scale,
             (height + 0.02 * max(width, height)) * scale)
    size = (drawn[0] + left + right, drawn[1] + bottom + top_margin)
    figure = Figure(figsize=size, dpi=150)
    FigureCanvasAgg(figure)
    axes = figure.add_axes([left / size[0], bottom / size[1], drawn[0] / size[0],
                            drawn[1] / size[1]])

    # Fill the guard ring and shade the dummies
    for polygon in ring.each():
        axes.add_patch(PathPatch(_outline_path(polygon, dbu), facecolor=COLOURS["ring"],
                                 edgecolor="none"))
    for box in dummies:
        axes.add_patch(_rectangle(box, dbu, facecolor=COLOURS["dummy"], edgecolor="0.35",
                                  linewidth=0.4, alpha=0.6))

    # Draw each slot with its sequence number above the wiring
    wiring = {name: gds.region(holder, layer, recursive=False).transformed(trans)
              + (gds.region(top, layer, recursive=False) if holder.cell_index() != top.cell_index() else db.Region())
              for name, layer in TREE_LAYERS.items()}
    slot_width = min(slot.box.width() for slot in slots) * dbu * scale * 72
    font = min(12.0, slot_width / 4)
    banks = 0
    for slot in slots:
        centre = slot.box.center()
        x, y = centre.x * dbu, centre.y * dbu
        found = numbers.get((slot.row, slot.column), [])
        if slot.name == labels.BANK:
            banks += 1
            axes.add_patch(_rectangle(slot.box, dbu, facecolor=COLOURS["bank"], edgecolor="0.2",
                                      hatch="//", linewidth=0.6))
            text = "bank" if not found else "bank\n" + ",".join(map(str, sorted(found)))
            axes.text(x, y, text, ha="center", va="center", fontsize=font,
                      backgroundcolor=COLOURS["bank"], zorder=5)
            continue
        axes.add_patch(_rectangle(slot.box, dbu, facecolor=COLOURS["slot"], edgecolor="0.2",
                                  linewidth=0.6))
        text = ",".join(map(str, sorted(found))) or "?"
        axes.text(x, y, text, ha="center", va="center", fontsize=font, zorder=5)

    # Outline the other blocks with their names
    for name, box in blocks:
        axes.add_patch(_rectangle(box, dbu, facecolor="#f3e3c3", edgecolor="0.3", linewidth=0.6))
        centre = box.center()
        axes.text(centre.x * dbu, centre.y * dbu, name, ha="center", va="center",
                  fontsize=font * 0.8, rotation=90 if box.height() > box.width() else 0, zorder=5)

    # Lay the trees and AVSS bands over the slots
    for name, region in wiring.items():
        for polygon in region.each():
            axes.add_patch(PathPatch(_outline_path(polygon, dbu), facecolor=COLOURS[name],
                                     edgecolor="none", alpha=0.55))

    # Label axes and title, with a key
    pad = 0.01 * max(width, height)
    axes.set_xlim(extent.left * dbu - pad, extent.right * dbu + pad)
    axes.set_ylim(extent.bottom * dbu - pad, extent.top * dbu + pad)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(f"{top.name}: {width:.2f} µm × {height:.2f} µm, {area:.4f} mm²")
    key = [Patch(facecolor=COLOURS["slot"], edgecolor="0.2", label="unary slot"),
           Patch(facecolor=COLOURS["bank"], edgecolor="0.2", hatch="//", label="bank"),
           Patch(facecolor=COLOURS["dummy"], edgecolor="0.35", alpha=0.6, label="dummy"),
           Patch(facecolor=COLOURS["ring"], label="guard ring")]
    key += [Patch(facecolor=COLOURS[name], alpha=0.55, label=name)
            for name, region in wiring.items() if not region.is_empty()]
    figure.legend(handles=key, loc="lower center", ncol=len(key), frameon=False, fontsize=8)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    ring_text = "guard ring found" if not ring.is_empty() else "no guard ring"
    shapes = ", ".join(f"{region.count()} {name} shapes" for name, region in wiring.items())
    print(f"{PROGRAM}: {len(slots)} slots ({len(slots) - banks} unary, {banks} bank), "
          f"{len(dummies)} dummies, {ring_text}, {shapes}, {width:.2f} x {height:.2f} um, "
          f"{area:.4f} mm2", flush=True)
    print(f"{PROGRAM}: wrote {out}", flush=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rumgrid.array_plot",
                                     description="Draw the array read back from its GDS")
    parser.add_argument("gds", help="GDS file of the array")
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--cell", help="top cell; the file's only top cell when left out")
    options = parser.parse_args(argv)

    try:
        draw(options.gds, options.out, options.cell)
    except gds.CheckError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
