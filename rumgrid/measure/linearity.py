"""Static linearity of dac10_msb"""

import csv
import math
import sys
from pathlib import Path

import numpy as np

from rumgrid.measure import ArgumentParser, MeasureError

UNARY = 63
BITS = 4
CODES = (UNARY + 1) << BITS
CURRENT_NAMES = ([f"U{number}" for number in range(1, UNARY + 1)]
                 + [f"B{bit}" for bit in range(BITS)])
CARRY_CODES = [code for u in range(1, UNARY + 1) for code in (16 * u - 1, 16 * u)]
WRITER = "rumgrid.measure.linearity"


def read_table(path, header):
    """(line number, fields) of each data row of a small CSV with the given header."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    numbered = [(number, line) for number, line in enumerate(text.splitlines(), 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise MeasureError(f"{path}: empty file, expected the header {','.join(header)}")

    # Check the header
    rows = [[field.strip() for field in row] for row in csv.reader(line for _, line in numbered)]
    if rows[0] != list(header):
        raise MeasureError(f"{path}:{numbered[0][0]}: header {','.join(rows[0])!r} is not "
                           f"{','.join(header)!r}")

    # Keep rows of the right width
    table = []
    for (number, _), row in zip(numbered[1:], rows[1:]):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        table.append((number, row))
    return table


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_currents(path):
    """Unary cell currents by sequence number (1 first) and bit currents (B0 first), in A."""
    amps = {}
    for number, (name, text) in read_table(path, ("name", "amps")):
        where = f"{path}:{number}"
        if name not in CURRENT_NAMES:
            raise MeasureError(f"{where}: {name!r} is none of U1..U{UNARY} or B0..B{BITS - 1}")
        if name in amps:
            raise MeasureError(f"{where}: {name} is listed twice")
        value = finite(text, where)
        if value <= 0:
            raise MeasureError(f"{where}: current {name} = {value:g} A is not positive")
        amps[name] = value

    missing = [name for name in CURRENT_NAMES if name not in amps]
    if missing:
        raise MeasureError(f"{path}: no current for {', '.join(missing)}")
    unary = np.array([amps[f"U{number}"] for number in range(1, UNARY + 1)])
    bits = np.array([amps[f"B{bit}"] for bit in range(BITS)])
    return unary, bits


def read_measured(path):
    """Output currents at the carry codes 15, 16, 31, 32 .. 1007, 1008, in that order."""
    codes, values = [], []
    for number, (text, amps) in read_table(path, ("code", "amps")):
        where = f"{path}:{number}"
        try:
            code = int(text)
        except ValueError:
            raise MeasureError(f"{where}: code {text!r} is not an integer") from None
        if code in codes:
            raise MeasureError(f"{where}: code {code} is listed twice")
        if code not in CARRY_CODES:
            raise MeasureError(f"{where}: code {code} is not 16u-1 or 16u for u = 1..{UNARY}")
        codes.append(code)
        values.append(finite(amps, where))

    # Report missing codes first, as a gap in the list also breaks the order
    missing = sorted(set(CARRY_CODES) - set(codes))
    if missing:
        shown = ", ".join(str(code) for code in missing[:8]) + (" .." if len(missing) > 8 else "")
        raise MeasureError(f"{path}: {len(missing)} carry codes missing ({shown})")
    if codes != CARRY_CODES:
        index = next(index for index, code in enumerate(codes) if code != CARRY_CODES[index])
        raise MeasureError(f"{path}: codes in the wrong order, code {codes[index]} where "
                           f"{CARRY_CODES[index]} belongs; they must increase")
    return np.array(values)


def check_currents(unary, bits):
    unary = np.asarray(unary, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if unary.shape != (UNARY,) or bits.shape != (BITS,):
        raise MeasureError(f"need {UNARY} unary and {BITS} bit currents, "
                           f"got shapes {unary.shape} and {bits.shape}")
    return unary, bits


def levels(unary, bits):
    """Output level of each of the 1024 codes, in the unit of the currents."""
    unary, bits = check_currents(unary, bits)
    codes = np.arange(CODES)
    thermometer = np.concatenate(([0.0], np.cumsum(unary)))
    binary = ((codes[:, None] >> np.arange(BITS)) & 1) @ bits
    return thermometer[codes >> BITS] + binary


def inl_dnl(levels):
    """Endpoint INL of every code and DNL of every step, in LSB of the endpoint line."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise MeasureError(f"need 2 or more levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("levels hold a non-finite value")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not lsb > 0:
        raise MeasureError(f"full scale {levels[-1] - levels[0]:g} is not positive")

    line = levels[0] + lsb * np.arange(levels.size)
    return (levels - line) / lsb, np.diff(levels) / lsb - 1


def figures(levels):
    """The printed figures: largest |INL| and |DNL| with their codes, and full scale in mA."""
    inl, dnl = inl_dnl(levels)
    inl_code = int(np.argmax(np.abs(inl)))
    dnl_step = int(np.argmax(np.abs(dnl)))
    return {
        "inl_lsb": float(abs(inl[inl_code])),
        "inl_code": inl_code,
        "dnl_lsb": float(abs(dnl[dnl_step])),
        "dnl_code": dnl_step + 1,
        "ifs_ma": float(levels[-1]) * 1e3,
    }


def carry_gap(measured, unary, bits):
    """Largest |measured - loop| step at the 63 carries, in LSB of the loop, and its u."""
    unary, bits = check_currents(unary, bits)
    measured = np.asarray(measured, dtype=float)
    if measured.shape != (len(CARRY_CODES),):
        raise MeasureError(f"need {len(CARRY_CODES)} measured currents, "
                           f"got shape {measured.shape}")
    if not np.all(np.isfinite(measured)):
        raise MeasureError("measured currents hold a non-finite value")

    loop = levels(unary, bits)
    lsb = (loop[-1] - loop[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"full scale {loop[-1] - loop[0]:g} is not positive")

    gaps = np.abs((measured[1::2] - measured[0::2]) - (unary - bits.sum())) / lsb
    index = int(np.argmax(gaps))
    return float(gaps[index]), index + 1


def write_curve(path, levels):
    inl, dnl = inl_dnl(levels)
    dnl = np.concatenate(([0.0], dnl))
    lines = [f"# written by {WRITER}", "code,level_a,inl_lsb,dnl_lsb"]
    lines += [f"{code},{levels[code]:.10g},{inl[code]:.6g},{dnl[code]:.6g}"
              for code in range(len(levels))]
    try:
        Path(path).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"{path}: cannot write: {error.strerror or error}") from None


def main(argv=None):
    parser = ArgumentParser(prog="python3 -m rumgrid.measure.linearity")
    parser.add_argument("currents", help="CSV of the cell and bit currents (name,amps)")
    parser.add_argument("--carry", help="CSV of the output current at the carry codes (code,amps)")
    parser.add_argument("--curve", help="CSV to write with the level, INL and DNL of every code")
    try:
        args = parser.parse_args(argv)
        unary, bits = read_currents(args.currents)
        print(f"linearity: {UNARY} unary and {BITS} bit currents from {args.currents}",
              flush=True)
        output = levels(unary, bits)
        results = figures(output)
        if args.carry:
            measured = read_measured(args.carry)
            print(f"linearity: {len(measured)} carry codes from {args.carry}", flush=True)
            results["carry_gap_lsb"], results["carry_gap_u"] = carry_gap(measured, unary, bits)
        if args.curve:
            write_curve(args.curve, output)
            print(f"linearity: wrote {CODES} codes to {args.curve}", flush=True)
    except MeasureError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1

    print(f"inl_lsb = {results['inl_lsb']:.6g}")
    print(f"inl_code = {results['inl_code']}")
    print(f"dnl_lsb = {results['dnl_lsb']:.6g}")
    print(f"dnl_code = {results['dnl_code']}")
    print(f"ifs_ma = {results['ifs_ma']:.6f}")
    if args.carry:
        print(f"carry_gap_lsb = {results['carry_gap_lsb']:.6g}")
        print(f"carry_gap_u = {results['carry_gap_u']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
