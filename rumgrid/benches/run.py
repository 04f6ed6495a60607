"""Command line shared by the block's benches"""

import argparse
import os
from dataclasses import dataclass
from pathlib import Path

from rumgrid import spice
from rumgrid.benches.block_op import BenchError, report, shared_solve, solve

LIMITS = "signoff/dac10_msb.limits.toml"


@dataclass
class Setting:
    netlist: Path
    header: str
    corner: str
    seed: str
    out: Path
    share: Path
    timeout: float
    shared: bool
    save: bool = False


def parser(description):
    options = argparse.ArgumentParser(description=description)
    options.add_argument("--netlist", help="extracted netlist (default $SIGNOFF_NETLIST)")
    options.add_argument("--corner", help="corner of --limits (default: signoff's header)")
    options.add_argument("--limits", default=LIMITS)
    options.add_argument("--seed", type=int, help="with --corner, draw this mismatch sample")
    options.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    options.add_argument("--timeout", type=float, default=1800.0)
    options.add_argument("--save-voltages", action="store_true",
                         help="outside signoff, write every node voltage to op/op.raw")
    return options


def setting(args):
    """Inputs from the command line, or from signoff's environment under signoff."""
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not netlist or not Path(netlist).is_file():
        raise BenchError(f"no extracted netlist {netlist}")
    if not out:
        raise BenchError("no run folder: give --out or run under signoff")
    out = Path(out)
    if args.corner:
        corners = spice.read_corners(args.limits)
        if args.corner not in corners:
            raise BenchError(f"no corner {args.corner} in {args.limits}")
        header = spice.corner_header(corners[args.corner], spice.kit_root(), args.seed)
        return Setting(Path(netlist), header, args.corner,
                       "" if args.seed is None else str(args.seed), out, out / "op", args.timeout,
                       shared=False, save=args.save_voltages)

    # Under signoff every bench of a corner and sample shares one operating point
    if args.save_voltages:
        raise BenchError("--save-voltages needs --corner, outside signoff")
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise BenchError(f"no header {path}: give --corner or run under signoff")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set")
    return Setting(Path(netlist), Path(path).read_text(), corner,
                   os.environ.get("SIGNOFF_SEED", ""), out, out.parents[1] / "block_op",
                   args.timeout, shared=True)


def operating_point(setting):
    """The full-scale operating point of the setting's netlist, solved or shared."""
    init = spice.spiceinit(spice.kit_root())
    tag = setting.corner + (f"_seed{setting.seed}" if setting.seed else "")
    if setting.shared:
        solution = shared_solve(setting.netlist, setting.header, setting.share, tag,
                                setting.timeout, init)
    else:
        solution = solve(setting.netlist, setting.header, setting.share, setting.timeout, init,
                         setting.save)
    for line in report(solution, tag):
        print(line, flush=True)
    return solution
