# Build every cell's GDS
# Run as: klayout -zz -r scripts/make_layout.py -rd out=build/gds
import os
import sys

sys.path.insert(0, os.getcwd())

from rumgrid.cells import draw
from rumgrid.cells.current_cell import current_cell
from rumgrid.cells.switch_pair import switch_pair
from rumgrid.cells.unary_cell import unary_cell
from rumgrid.cells.unary_tile import unary_tile

GENERATORS = {
    "current_cell": current_cell,
    "switch_pair": switch_pair,
    "unary_cell": unary_cell,
    "unary_tile": unary_tile,
}

out = globals().get("out", "build/gds")
os.makedirs(out, exist_ok=True)
for name, generator in GENERATORS.items():
    layout = draw.new_layout()
    cell = generator(layout)
    path = os.path.join(out, f"{name}.gds")
    draw.write_gds(layout, cell, path)
    print(f"wrote {path}")
