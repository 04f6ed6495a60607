"""Full-scale operating point of the extracted dac10_msb"""

import fcntl
import hashlib
import json
import math
import re
import time
from collections import defaultdict
from dataclasses import asdict, dataclass
from pathlib import Path

from rumgrid import spice
from rumgrid.measure import MeasureError
from rumgrid.measure.avss import parse_netlist

CELLS = 63
BITS = 4
SUBCKT = "dac10_msb"
# the deck's node on each port of the block but the switch inputs
PORTS = {"avdd": "avdd", "avss": "0", "iref": "iref", "ioutp": "ioutp", "ioutn": "ioutn"}
TAIL = re.compile(r"xarray_x(\d+)_tail(__\S*)?$")
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
MISMATCH_LINE = re.compile(r"^\.lib\s+\S+\s+\S+_mismatch\s*$", re.MULTILINE | re.IGNORECASE)
# At 125 C the kit's VBIC model starts Newton from junction voltages set with
# the 27 C saturation current and the 125 C thermal voltage, about 1.2 V, and
# the first step throws the self-heating far out, so a direct operating point
# falls back to gmin stepping. Above this temperature the bench sweeps the
# temperature up from the coldest corner instead, each point starting from the
# last solution. About one mismatch sample in twelve fails a direct start at
# 27 C too, so a sample tries op without stepping and sweeps only if it fails:
# the sweep costs about four times a direct op, as every device's temperature
# terms are evaluated again at each point.
DIRECT_UP_TO = 27.0
SWEEP_FROM = -40.0
SWEEP_STEP = 67.0


class BenchError(MeasureError):
    pass


# Switch probes

def switch_devices(text, subckt=SUBCKT):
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
        device = words[0].upper().startswith("X") and "npn13g2" in map(str.lower, words)
        if len(words) < 6 or not device:
            continue
        collector, base = words[1], words[2]
        if base.upper() not in wanted:
            continue
        name = wanted[base.upper()]
        if collector.upper() != "IOUTP":
            raise BenchError(f"switch {words[0]} on {base} has its collector on {collector}, "
                             f"not IOUTP")
        if name in found:
            raise BenchError(f"two switches on {base}: {found[name]} and {words[0]}")
        found[name] = words[0]
    missing = [name for name in wanted.values() if name not in found]
    if missing:
        raise BenchError(f"no D-side switch for {', '.join(missing[:6])}"
                         f"{' and more' if len(missing) > 6 else ''}")
    return {name: f"@q.xblock.{device.lower()}.qnpn13g2[ic]" for name, device in found.items()}


# Leg ends

def leg_nodes(text, source="netlist"):
    """Base nodes and AVSS ends of each unary cell's legs, by sequence number.

    A leg device is an npn13G2 whose collector is a piece of the cell's tail.
    Its AVSS end is every AVSS piece reached from its emitter through
    resistors alone (the rppd chain and the wires).
    """
    netlist = parse_netlist(text, source)
    neighbours = defaultdict(set)
    for resistor in netlist.resistors:
        neighbours[resistor.first].add(resistor.second)
        neighbours[resistor.second].add(resistor.first)
    for device in netlist.devices:
        if device.model == "rppd" and len(device.nodes) >= 2:
            neighbours[device.nodes[0]].add(device.nodes[1])
            neighbours[device.nodes[1]].add(device.nodes[0])

    bases, emitters = defaultdict(set), defaultdict(set)
    for device in netlist.devices:
        if device.model != "npn13g2" or len(device.nodes) < 3:
            continue
        match = TAIL.match(device.nodes[0])
        if match:
            bases[int(match.group(1))].add(device.nodes[1])
            emitters[int(match.group(1))].add(device.nodes[2])

    missing = [number for number in range(1, CELLS + 1) if number not in bases]
    if missing:
        raise BenchError(f"{source}: no leg devices on the tail of cell "
                         f"{', '.join(map(str, missing[:6]))}")
    cells = {}
    for number in range(1, CELLS + 1):
        ends = set()
        for emitter in emitters[number]:
            ends |= avss_ends(emitter, neighbours)
        if not ends:
            raise BenchError(f"{source}: the legs of cell {number} reach no AVSS piece "
                             f"through resistors")
        cells[number] = (sorted(bases[number]), sorted(ends))
    return cells


def is_avss(node):
    return node == "avss" or node.startswith("avss__")


def avss_ends(start, neighbours):
    seen, stack, ends = {start}, [start], set()
    while stack:
        node = stack.pop()
        for other in neighbours[node]:
            if is_avss(other):
                ends.add(other)
            elif other not in seen:
                seen.add(other)
                stack.append(other)
    return ends


def deck_node(node):
    """The deck's name of a node of the block."""
    node = node.lower()
    return PORTS.get(node, f"xblock.{node}")


def spread_names(cells):
    """The voltages to print for the bias spread, without repeats."""
    nodes = {node for bases, ends in cells.values() for node in bases + ends}
    return sorted(f"v({deck_node(node)})" for node in nodes if deck_node(node) != "0")


def bias_spread(cells, volts):
    """Each cell's VB0 at its legs' bases less AVSS at their resistor ends, mean over its legs."""
    def value(node):
        name = deck_node(node)
        return 0.0 if name == "0" else volts[f"v({name})"]

    offsets = {}
    for number, (bases, ends) in cells.items():
        base = sum(value(node) for node in bases) / len(bases)
        offsets[number] = base - sum(value(node) for node in ends) / len(ends)
    return offsets


# Deck

def starts():
    """Node sets near the levels of the bias and every tail and common node.

    From zero the tails and common nodes hang on gmin alone.
    """
    nodes = ["v(xblock.vb0)=1.3", "v(xblock.vbcas)=2.2", "v(iref)=2.2",
             "v(xblock.xbias_n)=2.85", "v(xblock.xbias_xd)=2.2"]
    nodes += [f"v(xblock.xarray_x{k}_tail)=1.4 v(xblock.xarray_x{k}_com)={{vdd-1.1}}"
              for k in range(1, CELLS + 1)]
    nodes += [f"v(xblock.xarray_xbank_t{bit})=1.4 v(xblock.xarray_xbank_com{bit})={{vdd-1.1}}"
              for bit in range(BITS)]
    return nodes


def temperature(header):
    """The corner's temperature, from the header's one .temp line."""
    found = TEMP_LINE.findall(header)
    if len(found) != 1:
        raise BenchError(f"the header has {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f".temp {found[0]} is not a number") from None


def is_sample(header):
    """A header that reads the kit's mismatch sections draws a sample."""
    return bool(MISMATCH_LINE.search(header))


def analysis(temp, sweep=False):
    """The analysis line, and the index suffix that reads its last point."""
    if temp <= DIRECT_UP_TO and not sweep:
        return "op", ""
    if temp <= SWEEP_FROM:
        raise BenchError(f"{temp:g} C is not above the sweep's start, {SWEEP_FROM:g} C")
    steps = math.ceil((temp - SWEEP_FROM) / SWEEP_STEP - 1e-9)
    step = (temp - SWEEP_FROM) / steps
    return f"dc temp {SWEEP_FROM:g} {temp:g} {step:g}", "[last]"


def switches():
    """The block's switch pins in port order."""
    pins = [name for k in range(1, CELLS + 1) for name in (f"D{k}", f"DB{k}")]
    return pins + [f"B{bit}" for bit in range(BITS)] + [f"BB{bit}" for bit in range(BITS)]


def bench_lines(title, header, netlist, drive):
    """Supply, reference, loads, the switch drive and the block, with the node sets."""
    lines = [
        title, header.rstrip(),
        f".include {netlist}",
        ".param vh={vdd-0.35} vl={vdd-0.75}",
        "VDD AVDD 0 {vdd}",
        "IREF AVDD IREF {iref}",
        "VSP AVDD OP 0",
        "RLP OP IOUTP {rload}",
        "VSN AVDD ON 0",
        "RLN ON IOUTN {rload}",
    ]
    lines += drive
    lines.append("XBLOCK AVDD 0 IREF IOUTP IOUTN " + " ".join(switches()) + f" {SUBCKT}")
    lines.append(".options reltol=1e-5 klu")
    nodes = starts()
    lines += [".nodeset " + " ".join(nodes[i:i + 4]) for i in range(0, len(nodes), 4)]
    return lines


def full_scale_drive():
    """Every switch on its D side."""
    high = [f"D{k}" for k in range(1, CELLS + 1)] + [f"B{bit}" for bit in range(BITS)]
    low = [f"DB{k}" for k in range(1, CELLS + 1)] + [f"BB{bit}" for bit in range(BITS)]
    lines = ["VH HI 0 {vh}", "VL LO 0 {vl}"]
    lines += [f"R{name} HI {name} {{rdrive}}" for name in high]
    lines += [f"R{name} LO {name} {{rdrive}}" for name in low]
    return lines


def write_deck(header, netlist, probes, voltages=(), save=False, sweep=False, stepping=True):
    """Full scale, both outputs to AVDD through rload and a sense source.

    Without stepping, an operating point that the direct Newton iteration
    cannot find fails at once instead of stepping gmin or the sources.
    """
    lines = bench_lines("* dac10_msb at full scale, extracted", header, netlist,
                        full_scale_drive())
    if not stepping:
        lines.append(".options gminsteps=0 srcsteps=0")
    line, last = analysis(temperature(header), sweep)
    lines += [".control", "set num_threads=1"]
    if not stepping:
        lines.append("optran 1 0 0 1n 1n 0")
    lines.append(line)
    if last:
        lines.append("let last = length(i(vsp)) - 1")
    lines += [f"let ioutp_a = i(vsp){last}", f"let ioutn_a = i(vsn){last}",
              "print ioutp_a ioutn_a"]
    lines += [f"print {probe}" for probe in probes.values()]
    lines += [f"print {name}{last}" for name in voltages]
    if save:
        lines += ["set filetype=ascii", "write op.raw all"]
    lines += ["rusage totiter", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


AIDS = ("KLU, reltol 1e-5, one thread; node sets on VB0, VBCAS, IREF, two bias nodes and the "
        f"tail and common node of every cell and bit ({5 + 2 * (CELLS + BITS)} nodes); "
        f"above {DIRECT_UP_TO:g} C, and for a mismatch sample whose op fails without stepping, "
        f"a temperature sweep up from {SWEEP_FROM:g} C in steps of at most {SWEEP_STEP:g} K "
        "in place of op; no stepping asked for")


# Solve

@dataclass
class Solution:
    currents: dict
    ioutp_a: float
    ioutn_a: float
    offsets: dict
    iterations: int
    stepping: list
    analysis_s: float
    wall_s: float
    folder: str


def check_sum(currents, total_out, tolerance=1e-4):
    """The probes must add up to the sensed IOUTP current, else a probe is missing or misnamed."""
    total = sum(currents.values())
    if abs(total - total_out) > tolerance * abs(total_out):
        raise BenchError(f"the switches carry {total * 1e3:.6f} mA but IOUTP "
                         f"{total_out * 1e3:.6f} mA")
    return total


def solve(netlist, header, folder, timeout, init=None, save=False):
    """One full-scale operating point: each switch's current and each cell's bias offset."""
    text = Path(netlist).read_text()
    probes = switch_devices(text)
    cells = leg_nodes(text, str(netlist))
    voltages = spread_names(cells)
    netlist = Path(netlist).resolve()
    sample = is_sample(header) and temperature(header) <= DIRECT_UP_TO
    line, last = analysis(temperature(header))
    print(f"block_op: {len(probes)} switch probes, {len(voltages)} bias nodes, {line}"
          f"{' without stepping' if sample else ''}, solving in {folder}", flush=True)
    failed_iterations, failed_s = 0, 0.0
    started = time.monotonic()
    try:
        result = spice.run(folder, write_deck(header, netlist, probes, voltages, save,
                                              stepping=not sample), timeout, init)
        if sample and result.stepping:
            raise spice.SpiceError(f"{folder}: {', '.join(result.stepping)} ran")
    except spice.SpiceError as error:
        if not sample:
            raise

        # Keep the failed attempt's cost in the figures
        log = Path(folder) / "ngspice.log"
        counts = spice.ITERATIONS_LINE.findall(log.read_text()) if log.is_file() else []
        failed_iterations = int(counts[-1]) if counts else 0
        failed_s = time.monotonic() - started
        line, last = analysis(temperature(header), sweep=True)
        print(f"block_op: {error} after {failed_iterations} iterations and {failed_s:.0f} s; "
              f"{line} in its place", flush=True)
        result = spice.run(Path(folder) / "sweep", write_deck(header, netlist, probes, voltages,
                                                               save, sweep=True), timeout, init)
    values = spice.printed(result.text, ["ioutp_a", "ioutn_a"] + list(probes.values())
                           + [name + last for name in voltages], f"{result.folder}/ngspice.log")
    values |= {name: values[name + last] for name in voltages}
    currents = {name: values[probe] for name, probe in probes.items()}
    check_sum(currents, values["ioutp_a"])
    return Solution(currents=currents, ioutp_a=values["ioutp_a"], ioutn_a=values["ioutn_a"],
                    offsets=bias_spread(cells, values),
                    iterations=result.iterations + failed_iterations,
                    stepping=result.stepping, analysis_s=result.analysis_s,
                    wall_s=result.wall_s + failed_s, folder=str(folder))


def shared_solve(netlist, header, share, tag, timeout, init=None):
    """Solve once for every bench that asks with the same netlist and header.

    The run and its result sit in `share` under a key of the header and the
    netlist's text. A lock makes a second bench wait for the first one's
    result instead of solving again.
    """
    # signoff titles each bench's copy of the netlist with the bench's name,
    # so comment lines stay out of the key
    digest = hashlib.sha256(header.encode())
    for line in Path(netlist).read_bytes().splitlines(keepends=True):
        if not line.startswith(b"*"):
            digest.update(line)
    key = f"{tag}_{digest.hexdigest()[:16]}"
    share = Path(share)
    share.mkdir(parents=True, exist_ok=True)
    stored = share / key / "solution.json"
    with open(share / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            data = json.loads(stored.read_text())
            data["offsets"] = {int(number): value for number, value in data["offsets"].items()}
            print(f"block_op: the operating point solved in {share / key} serves this bench too",
                  flush=True)
            return Solution(**data)
        solution = solve(netlist, header, share / key, timeout, init)
        stored.parent.mkdir(parents=True, exist_ok=True)
        stored.write_text(json.dumps(asdict(solution), indent=1) + "\n")
    return solution


def report(solution, corner):
    """Lines on the operating point's cost and its aids."""
    stepping = (", ".join(solution.stepping) + " stepping ran") if solution.stepping \
        else "no gmin or source stepping"
    return [f"block_op: {corner}: {solution.iterations} Newton iterations, {stepping}, "
            f"analysis {solution.analysis_s:.1f} s, run {solution.wall_s:.1f} s",
            f"block_op: aids: {AIDS}"]


def write_currents(path, currents):
    lines = ["name,amps"] + [f"{name},{value:.12e}" for name, value in currents.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def write_offsets(path, offsets):
    lines = ["cell,offset_v"] + [f"{number},{offsets[number]:.9e}" for number in sorted(offsets)]
    Path(path).write_text("\n".join(lines) + "\n")
