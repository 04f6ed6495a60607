# Build every cell's GDS
# Run as: klayout -zz -r scripts/make_layout.py -rd out=build/gds [-rd only=cell,cell]
import os
import sys

sys.path.insert(0, os.getcwd())

from rumgrid.cells import draw
from rumgrid.cells.bank_tile import bank_tile
from rumgrid.cells.bias import bias
from rumgrid.cells.bias_mirror import bias_mirror
from rumgrid.cells.binary_bank import binary_bank
from rumgrid.cells.current_cell import current_cell
from rumgrid.cells.decoupling import decoupling
from rumgrid.cells.switch_pair import switch_pair
from rumgrid.cells.unary_cell import unary_cell
from rumgrid.cells.unary_tile import unary_tile
from rumgrid.place import area_report, unary_array
from rumgrid.route import REPORTS, routed_array, routed_tile
from rumgrid.block import dac10_msb

GENERATORS = {
    "bias_mirror": bias_mirror,
    "current_cell": current_cell,
    "switch_pair": switch_pair,
    "unary_cell": unary_cell,
    "unary_tile": unary_tile,
    "bias": bias,
    "binary_bank": binary_bank,
    "bank_tile": bank_tile,
    "decoupling": decoupling,
    "unary_array": unary_array,
    "routed_tile": routed_tile,
    "routed_array": routed_array,
    "dac10_msb": dac10_msb,
}

out = globals().get("out", "build/gds")
trunks = globals().get("trunks", "build/route/trunks.csv")
switch_lines = os.path.join(os.path.dirname(trunks), "switch_lines.csv")
only = globals().get("only", "")
os.makedirs(out, exist_ok=True)
# Build every cell in order and write the chosen ones. The kit's PCell cache
# sets the order of layer records, so a cell built alone differs in bytes.
built = {}
for name, generator in GENERATORS.items():
    layout = draw.new_layout()
    cell = generator(layout)
    built[name] = layout
    if only and name not in only.split(","):
        continue
    path = os.path.join(out, f"{name}.gds")
    draw.write_gds(layout, cell, path)
    print(f"wrote {path}")
    if name == "routed_array":
        os.makedirs(os.path.dirname(trunks), exist_ok=True)
        with open(trunks, "w") as handle:
            handle.write(REPORTS[name])
        with open(switch_lines, "w") as handle:
            handle.write(REPORTS["switch_lines"])
        print(f"wrote {trunks} and {switch_lines}")
    if name == "unary_array":
        print("\n".join(area_report(cell, built["bias"].cell("bias"),
                                    built["decoupling"].cell("decoupling"))))
