"""Major carries of dac10_msb at transistor level"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from rumgrid import spice
from rumgrid.benches.block_op import BITS, CELLS, BenchError, bench_lines, is_sample
from rumgrid.measure import MeasureError
from rumgrid.measure.linearity import CARRY_CODES

# The sweep climbs through codes 15, 31 .. 1007 with the bits on, steps to
# 1008, and comes down through 992, 976 .. 16 with the bits off, so each
# point switches one cell (the middle one also the bits).
POINTS = 2 * CELLS
TOP = CELLS - 1
SWEEP_FILE = "carry.txt"
HEADER = re.compile(r"^\s*v-sweep\s+i\(vsp\)\s+v\(tnow\)\s*$", re.IGNORECASE)
# Two solutions of one code from different starts agree within Newton's tolerance
SAME_CODE_RTOL = 1e-5


def point_code(point):
    """The code that sweep point 0 .. 125 applies."""
    if not 0 <= point < POINTS:
        raise BenchError(f"sweep point {point} is outside 0..{POINTS - 1}")
    if point <= TOP:
        return 16 * point + 15
    return 16 * (POINTS - point)


def drive():
    """Each switch input from a comparator on the sweep, through rdrive.

    The comparators read ngspice's time, which a DC sweep sets to the sweep
    value after each point, so a point is solved with the code of the point
    before it. With comparators on the swept node itself, one code at tt
    took 344 iterations and gmin stepping, against 22 with the same code
    held by fixed sources. TNOW records the value that each point was
    solved with.
    """
    lines = ["VIDX IDX 0 0", "BTNOW TNOW 0 V = time"]
    for k in range(1, CELLS + 1):
        on = f"(time > {k - 0.5:g} && time < {POINTS - k + 0.5:g})"
        lines.append(f"BSD{k} SD{k} 0 V = {on} ? {{vh}} : {{vl}}")
        lines.append(f"BSDB{k} SDB{k} 0 V = {on} ? {{vl}} : {{vh}}")
    for bit in range(BITS):
        on = f"(time < {TOP + 0.5:g})"
        lines.append(f"BSB{bit} SB{bit} 0 V = {on} ? {{vh}} : {{vl}}")
        lines.append(f"BSBB{bit} SBB{bit} 0 V = {on} ? {{vl}} : {{vh}}")
    names = [name for k in range(1, CELLS + 1) for name in (f"D{k}", f"DB{k}")]
    names += [name for bit in range(BITS) for name in (f"B{bit}", f"BB{bit}")]
    lines += [f"R{name} S{name} {name} {{rdrive}}" for name in names]
    return lines


def write_deck(header, netlist):
    """The carry sweep: one DC sweep of IDX, each point starting from the last."""
    if is_sample(header):
        raise BenchError("the carry sweep runs at the corners, not on mismatch samples")
    lines = bench_lines("* dac10_msb major carries, extracted", header, netlist, drive())

    # A point that fails its direct solve goes straight to gmin stepping; at
    # 125 C the first point always does
    lines.append(".options noopiter")
    lines += [".control", "set num_threads=1", f"dc vidx 0 {POINTS} 1",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"wrdata {SWEEP_FILE} i(vsp) v(tnow)",
              "rusage totiter", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """IOUTP current at the carry codes 15, 16, 31, 32 .. 1008, from the sweep's wrdata file.

    Each row's code is the one its TNOW names. A code solved twice must give
    the same current.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror or error}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not HEADER.match(lines[0]):
        raise BenchError(f"{path}: the first line must name v-sweep, i(vsp) and v(tnow)")

    amps = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected 3")
        try:
            value, now = float(fields[1]), float(fields[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: {line.strip()!r} is not three numbers") from None
        point = round(now)
        if abs(now - point) > 1e-6 or not 0 <= point < POINTS:
            raise BenchError(f"{path}:{number}: TNOW {fields[2]} is not a point 0..{POINTS - 1}")
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: current {fields[1]} is not finite")
        code = point_code(point)
        if code in amps and abs(amps[code] - value) > SAME_CODE_RTOL * abs(value):
            raise BenchError(f"{path}:{number}: code {code} gave {amps[code]:.9g} A and "
                             f"{value:.9g} A")
        amps[code] = value

    missing = [code for code in CARRY_CODES if code not in amps]
    if missing:
        raise BenchError(f"{path}: {len(missing)} of {POINTS} carry codes missing, "
                         f"first {missing[0]}")
    return np.array([amps[code] for code in CARRY_CODES])


def sweep(netlist, header, folder, timeout, init=None):
    """Run the carry sweep; the measured currents in CARRY_CODES order and the run."""
    deck = write_deck(header, Path(netlist).resolve())
    print(f"carry: {POINTS + 1} points, codes 15 .. 1007, 1008 .. 16, solving in {folder}",
          flush=True)
    result = spice.run(folder, deck, timeout, init)
    return read_sweep(Path(folder) / SWEEP_FILE), result


# One pair against two operating points

def code_drive(code):
    """Switch inputs held at one code by fixed sources."""
    if not 0 <= code < 16 * (CELLS + 1):
        raise BenchError(f"code {code} is outside 0..{16 * (CELLS + 1) - 1}")
    lines = ["VH HI 0 {vh}", "VL LO 0 {vl}"]
    for k in range(1, CELLS + 1):
        on = k <= code >> 4
        lines += [f"RD{k} {'HI' if on else 'LO'} D{k} {{rdrive}}",
                  f"RDB{k} {'LO' if on else 'HI'} DB{k} {{rdrive}}"]
    for bit in range(BITS):
        on = bool(code >> bit & 1)
        lines += [f"RB{bit} {'HI' if on else 'LO'} B{bit} {{rdrive}}",
                  f"RBB{bit} {'LO' if on else 'HI'} BB{bit} {{rdrive}}"]
    return lines


def write_code_deck(header, netlist, code):
    lines = bench_lines(f"* dac10_msb at code {code}, extracted", header, netlist,
                        code_drive(code))
    lines += [".control", "set num_threads=1", "set numdgt=12", "op", "let iout_a = i(vsp)",
              "print iout_a",
              "rusage totiter", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_current(netlist, header, code, folder, timeout, init=None):
    """IOUTP current of one operating point at one code, and its run."""
    result = spice.run(folder, write_code_deck(header, Path(netlist).resolve(), code),
                       timeout, init)
    return spice.printed(result.text, ["iout_a"], f"{folder}/ngspice.log")["iout_a"], result


def main(argv=None):
    from rumgrid.benches import run
    from rumgrid.measure.linearity import read_measured

    options = run.parser("Step at one major carry from two operating points, against the "
                         "carry sweep's step at the same pair.")
    options.add_argument("--pair", type=int, default=32, help="u of codes 16u - 1 and 16u")
    options.add_argument("--sweep", required=True, help="carry.csv that the linearity bench wrote")
    options.add_argument("--max-lsb", type=float, default=0.01)
    args = options.parse_args(argv)
    try:
        if not args.corner:
            raise BenchError("give --corner")
        if not 1 <= args.pair <= CELLS:
            raise BenchError(f"--pair {args.pair} is outside 1..{CELLS}")
        setting = run.setting(args)
        init = spice.spiceinit(spice.kit_root())
        measured = read_measured(args.sweep)
        lsb = (measured[-1] - measured[0]) / (CARRY_CODES[-1] - CARRY_CODES[0])
        low, high = 16 * args.pair - 1, 16 * args.pair
        currents = {}
        for code in (low, high):
            currents[code], result = code_current(setting.netlist, setting.header, code,
                                                  setting.out / f"code{code}", setting.timeout,
                                                  init)
            print(f"carry: code {code}: {currents[code] * 1e3:.9f} mA, {result.iterations} "
                  f"Newton iterations, {', '.join(result.stepping) or 'no'} stepping", flush=True)
        index = CARRY_CODES.index(low)
        swept = measured[index + 1] - measured[index]
        separate = currents[high] - currents[low]
    except (MeasureError, OSError) as error:
        print(f"carry: error: {error}", flush=True)
        return 1
    difference = (swept - separate) / lsb
    print(f"carry: step {low} to {high}: sweep {swept / lsb:.6f} LSB, two operating points "
          f"{separate / lsb:.6f} LSB (LSB {lsb * 1e9:.3f} nA from the sweep's ends)")
    print(f"step_difference_lsb = {difference:.6g}")
    if abs(difference) > args.max_lsb:
        print(f"carry: FAIL, the sweep and the operating points differ by more than "
              f"{args.max_lsb:g} LSB")
        return 1
    print("carry: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
