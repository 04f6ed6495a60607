"""Full-scale operating point of the extracted dac10_msb"""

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
ANALYSIS_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
PRINTED = re.compile(r"^(\S+) = (\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


# Switch probes

def switch_devices(text, subckt="dac10_msb"):
    """The D-side switch of every unary cell and bit, by the pin on its base.

    Each is returned as the ngspice name of its Q device under instance
    xblock. The collector must be IOUTP, because the probe is the current
    that the switch steers to the output.
    """
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\b.*?^\.ends", text)
    if not body:
        raise BenchError(f"no subcircuit {subckt} in the netlist")
    wanted = {f"D{k}": f"U{k}" for k in range(1, CELLS + 1)}
    wanted |= {f"B{bit}": f"B{bit}" for bit in range(BITS)}
    found = {}
    for line in body[0].splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "npn13g2" not in map(str.lower, words):
            continue
        collector, base = words[1], words[2]
        if base.upper() not in wanted:
            continue
        name = wanted[base.upper()]
        if collector.upper() != "IOUTP":
            raise BenchError(f"switch {words[0]} on {base} has its collector on {collector}, not IOUTP")
        if name in found:
            raise BenchError(f"two switches on {base}: {found[name]} and {words[0]}")
        found[name] = words[0]
    missing = [name for name in wanted.values() if name not in found]
    if missing:
        raise BenchError(f"no D-side switch for {', '.join(missing[:6])}"
                         f"{' and more' if len(missing) > 6 else ''}")
    return {name: f"@q.xblock.{device.lower()}.qnpn13g2[ic]" for name, device in found.items()}


# Deck

def write_deck(header, netlist, probes):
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
    lines.append(".options reltol=1e-5 klu")

    # Start the bias and every tail and common node near their levels, as the
    # unary and bias benches do; from zero the tails and common nodes hang on
    # gmin alone.
    starts = ["v(xblock.vb0)=1.3", "v(xblock.vbcas)=2.2", "v(iref)=2.2",
              "v(xblock.xbias_n)=2.85", "v(xblock.xbias_xd)=2.2"]
    starts += [f"v(xblock.xarray_x{k}_tail)=1.4 v(xblock.xarray_x{k}_com)={{vdd-1.1}}"
               for k in range(1, CELLS + 1)]
    starts += [f"v(xblock.xarray_xbank_t{bit})=1.4 v(xblock.xarray_xbank_com{bit})={{vdd-1.1}}"
               for bit in range(BITS)]
    lines += [".nodeset " + " ".join(starts[i:i + 4]) for i in range(0, len(starts), 4)]

    lines += [".control", "set num_threads=1", "op",
              "let ifs_a = i(vsp) - i(vsn)", "print ifs_a"]
    lines += [f"print {probe}" for probe in probes.values()]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Run and read

def run(folder, deck, timeout, spiceinit=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if spiceinit:
        shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=dict(os.environ, PDK=KIT))
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder}: no operating point within {timeout:g} s") from None
    text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(text)
    if result.returncode:
        raise BenchError(f"{folder}: ngspice exited {result.returncode}")
    return text, time.monotonic() - started


def read_currents(text, probes):
    """Each probe's current and the full-scale current, as ngspice printed them."""
    printed = {}
    for name, value in PRINTED.findall(text):
        printed.setdefault(name.lower(), []).append(value)
    currents = {}
    for name, probe in [("ifs", "ifs_a")] + list(probes.items()):
        values = printed.get(probe.lower(), [])
        if len(values) != 1:
            raise BenchError(f"{probe} printed {len(values)} times, not once")
        try:
            currents[name] = float(values[0])
        except ValueError:
            raise BenchError(f"{probe} = {values[0]} is not a number") from None
    return currents


def write_currents(path, currents):
    lines = ["name,amps"] + [f"{name},{currents[name]:.12e}" for name in currents if name != "ifs"]
    Path(path).write_text("\n".join(lines) + "\n")


def check_sum(currents, tolerance=1e-4):
    """The probes must add up to the sensed full scale, else a probe is missing or misnamed."""
    total = sum(value for name, value in currents.items() if name != "ifs")
    if abs(total - currents["ifs"]) > tolerance * abs(currents["ifs"]):
        raise BenchError(f"the switches carry {total * 1e3:.6f} mA but the outputs "
                         f"{currents['ifs'] * 1e3:.6f} mA")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Full-scale operating point of the extracted "
                                                 "dac10_msb with each switch's current.")
    parser.add_argument("--netlist", help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="models and parameters (default $SIGNOFF_HEADER)")
    parser.add_argument("--corner", help="write the header from this corner of --limits instead")
    parser.add_argument("--limits", default="signoff/dac10_msb.limits.toml")
    parser.add_argument("--seed", type=int, help="with --corner, draw this mismatch sample")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--timeout", type=float, default=1500.0)
    args = parser.parse_args(argv)

    try:
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        out = args.out or os.environ.get("SIGNOFF_DIR")
        if not netlist or not Path(netlist).is_file():
            raise BenchError(f"no extracted netlist {netlist}")
        if not out:
            raise BenchError("no run folder: give --out or run under signoff")
        spiceinit = None
        if args.corner:
            kit_root = Path(os.environ.get("PDK_ROOT", "")) / KIT
            spiceinit = kit_root / "libs.tech" / "ngspice" / ".spiceinit"
            if not spiceinit.is_file():
                raise BenchError(f"no {KIT} kit under PDK_ROOT")
            corners = read_corners(args.limits)
            if args.corner not in corners:
                raise BenchError(f"no corner {args.corner} in {args.limits}")
            header = corner_header(corners[args.corner], kit_root, args.seed)
        else:
            header_path = args.header or os.environ.get("SIGNOFF_HEADER")
            if not header_path or not Path(header_path).is_file():
                raise BenchError(f"no header {header_path}")
            header = Path(header_path).read_text()

        # Find the probes and solve
        probes = switch_devices(Path(netlist).read_text())
        print(f"block_bench: {len(probes)} switch probes, solving in {out}", flush=True)
        text, wall = run(out, write_deck(header, netlist, probes), args.timeout, spiceinit)
        currents = read_currents(text, probes)
        check_sum(currents)
        write_currents(Path(out) / "currents.csv", currents)
        times = ANALYSIS_LINE.findall(text)
        print(f"block_bench: operating point {float(times[-1]) if times else float('nan'):.1f} s, "
              f"run {wall:.1f} s, full scale {currents['ifs'] * 1e3:.6f} mA", flush=True)
    except (BenchError, ScalingError) as error:
        print(f"block_bench: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
