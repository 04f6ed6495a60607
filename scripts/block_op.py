"""First operating point of the extracted dac10_msb"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from scripts.scaling import KIT, ScalingError, corner_header, read_corners

CELLS = 63
BITS = 4
FULL_SCALE_LINE = re.compile(r"^ifs_ma = (\S+)\s*$", re.MULTILINE)
ANALYSIS_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


def write_deck(header, netlist):
    """Every switch on its D side, both outputs to AVDD through rload and a sense source."""
    high = [f"D{k}" for k in range(1, CELLS + 1)] + [f"B{bit}" for bit in range(BITS)]
    low = [f"DB{k}" for k in range(1, CELLS + 1)] + [f"BB{bit}" for bit in range(BITS)]
    switches = [name for k in range(1, CELLS + 1) for name in (f"D{k}", f"DB{k}")]
    switches += [f"B{bit}" for bit in range(BITS)] + [f"BB{bit}" for bit in range(BITS)]
    lines = [
        "* dac10_msb at full scale, extracted", header.rstrip(),
        f".include {Path(netlist).resolve()}",
        ".param vh={vdd-0.35} vl={vdd-0.75}",
        "VDD AVDD 0 {vdd}",
        "IREF AVDD IREF {iref}",
        "VH HI 0 {vh}",
        "VL LO 0 {vl}",
        "VSP AVDD OP 0",
        "RLP OP IOUTP {rload}",
        "VSN AVDD ON 0",
        "RLN ON IOUTN {rload}",
    ]
    lines += [f"R{name} HI {name} {{rdrive}}" for name in high]
    lines += [f"R{name} LO {name} {{rdrive}}" for name in low]
    lines.append("XBLOCK AVDD 0 IREF IOUTP IOUTN " + " ".join(switches) + " dac10_msb")
    lines += [
        ".options reltol=1e-5 klu",
    ]
    # Start the bias and every tail and common node near their levels, as the
    # benches do; from zero the tails and common nodes hang on gmin alone.
    starts = ["v(xblock.vb0)=1.3", "v(xblock.vbcas)=2.2", "v(iref)=2.2",
              "v(xblock.xbias_n)=2.85", "v(xblock.xbias_xd)=2.2"]
    starts += [f"v(xblock.xarray_x{k}_tail)=1.4 v(xblock.xarray_x{k}_com)={{vdd-1.1}}"
               for k in range(1, CELLS + 1)]
    starts += [f"v(xblock.xarray_xbank_t{bit})=1.4 v(xblock.xarray_xbank_com{bit})={{vdd-1.1}}"
               for bit in range(BITS)]
    lines += [".nodeset " + " ".join(starts[i:i + 4]) for i in range(0, len(starts), 4)]
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let ifs_ma = (i(vsp) - i(vsn))*1e3",
        "print ifs_ma",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Solve one operating point of the extracted "
                                                 "dac10_msb at full scale.")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--limits", default="signoff/dac10_msb.limits.toml")
    parser.add_argument("--netlist", default="build/extracted/dac10_msb.spice")
    parser.add_argument("--out", default="build/block_op")
    parser.add_argument("--timeout", type=float, default=3600.0)
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.limits)
        kit_root = Path(os.environ.get("PDK_ROOT", "")) / KIT
        spiceinit = kit_root / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise ScalingError(f"no {KIT} kit under PDK_ROOT")
        if not Path(args.netlist).is_file():
            raise ScalingError(f"no extracted netlist {args.netlist}")
        for name in args.corners.split(","):
            if name not in corners:
                raise ScalingError(f"no corner {name} in {args.limits}")
            folder = Path(args.out) / name
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(spiceinit, folder / ".spiceinit")
            (folder / "deck.sp").write_text(write_deck(corner_header(corners[name], kit_root),
                                                       args.netlist))
            print(f"block_op: {name} in {folder}", flush=True)
            started = time.monotonic()
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=args.timeout,
                                    env=dict(os.environ, PDK=KIT))
            wall = time.monotonic() - started
            text = result.stdout + result.stderr
            (folder / "ngspice.log").write_text(text)
            values = FULL_SCALE_LINE.findall(text)
            times = ANALYSIS_LINE.findall(text)
            if result.returncode or len(values) != 1 or not times:
                raise ScalingError(f"{folder}: no operating point (exit {result.returncode})")
            print(f"block_op: {name}: full scale {float(values[0]):.4f} mA, operating point "
                  f"{float(times[-1]):.1f} s, run {wall:.1f} s", flush=True)
    except (ScalingError, subprocess.TimeoutExpired) as error:
        print(f"block_op: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
