"""Full-scale settling of the array against the decoupling of VB0 and VBCAS"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from rumgrid import spice
from rumgrid.measure import MeasureError
from rumgrid.measure.charge import coupling, excursion, net_capacitance, peak_charge, slewed_dip
from rumgrid.measure.settle import find_plot, measure_edges

BENCH = Path("benches/array_settle.sp")
EDGES = (1e-9, 4e-9)
FRACTION = 1 / 2046
# cmim: about 1.5 fF/um2, and at most 5625 um2 in one capacitor (MIM.g)
MIM_FF_PER_UM2 = 1.5
CELLS = 63
LUMPED_START = "* one unary cell with its own drivers, its bias and output currents sensed"
BANK_START = "* the binary bank, every bit stepping with the cells"
# Device capacitances on COM, from the op. The cascode's base-collector ones
# (VBIC: intrinsic, extrinsic and the parasitic pnp's emitter junction, which
# joins the same nodes) also couple COM to VBCAS; cbcp is its collector to
# substrate. The switches add their base-emitter capacitance.
CASCODE = "xqc"
SWITCHES = ("xsw_xqp", "xsw_xqn")
BASE_COLLECTOR = ("cbc", "cbcx", "cbep")
PROBES = {CASCODE: BASE_COLLECTOR + ("cbcp",), SWITCHES[0]: ("cbe", "cbex"),
          SWITCHES[1]: ("cbe", "cbex")}
BOLTZMANN_OVER_Q = 8.617333e-5
# vh - vl of the bench's drive levels
DRIVE_SWING = 0.4


class StudyError(Exception):
    pass


@dataclass
class Case:
    corner: str
    rload: float
    decoupling: str
    form: str

    @property
    def name(self):
        return f"{self.form}_{self.corner}_{self.rload:g}_{self.decoupling}"


@dataclass
class Outcome:
    case: Case
    ifs_ma: float
    rise_ns: float
    fall_ns: float
    run_s: float


# Deck

def probe_name(device, name):
    return f"@q.xu.{device}.qnpn13g2[{name}]"


def decoupling_lines(decoupling):
    """Lines that stand for the bench's decoupling instance."""
    if decoupling == "cell":
        return ["XC VB0 VBCAS 0 decoupling"]
    if decoupling == "none":
        return []
    try:
        picofarads = float(decoupling)
    except ValueError:
        raise StudyError(f"decoupling {decoupling!r} is not none, cell or a value in pF") from None
    if not picofarads > 0:
        raise StudyError(f"decoupling {decoupling!r} pF is not positive")
    side = math.sqrt(picofarads * 1000 / MIM_FF_PER_UM2)
    return [f"XCB0 VB0 0 cap_cmim w={side:.3f}e-6 l={side:.3f}e-6",
            f"XCCAS VBCAS 0 cap_cmim w={side:.3f}e-6 l={side:.3f}e-6"]


def cell_lines():
    """63 extracted unary cells in place of the lumped form, each input on its own driver."""
    lines = []
    for k in range(1, CELLS + 1):
        lines += [f"RD{k} DS D{k} {{rdrive}}", f"RDB{k} DBS DB{k} {{rdrive}}",
                  f"X{k} IOUTP IOUTN D{k} DB{k} VB0 VBCAS 0 unary_cell"]
    starts = [f"v(x{k}.tail)=1.4 v(x{k}.com)={{vdd-1.1}}" for k in range(1, CELLS + 1)]
    lines += [".nodeset " + " ".join(starts[i:i + 4]) for i in range(0, len(starts), 4)]
    return lines


def bench_body(text, decoupling, form):
    """The bench deck with its decoupling, and for form 'cells' 63 drawn cells, swapped in."""
    lines = text.splitlines()
    if lines.count("XC VB0 VBCAS 0 decoupling") != 1:
        raise StudyError(f"{BENCH} has no single decoupling instance line")
    index = lines.index("XC VB0 VBCAS 0 decoupling")
    lines[index:index + 1] = decoupling_lines(decoupling)
    if form == "cells":
        try:
            first = lines.index(LUMPED_START)
            last = lines.index(BANK_START)
        except ValueError:
            raise StudyError(f"{BENCH} has no lumped cell block to replace") from None
        lines[first:last] = cell_lines()
        lines = [line for line in lines if not line.startswith(".nodeset v(xu.")]

        # 63 drawn cells need KLU, which converges at tt, and have no xu to save
        lines = [line.replace(" sparse", "") if line.startswith(".options") else line
                 for line in lines]
        dropped = ("xu.", "icas")
        lines = [" ".join(word for word in line.split() if not any(d in word for d in dropped))
                 if line.startswith("write tran.raw") else line for line in lines
                 if not line.startswith("let icas")]
    elif form != "lumped":
        raise StudyError(f"form {form!r} is not lumped or cells")
    return "\n".join(lines[1:]) + "\n"


def write_deck(case, corner, kit_root, netlists, bench_text, probe=False):
    corner = dict(corner, params=dict(corner.get("params", {}), rload=case.rload))
    header = spice.corner_header(corner, kit_root)
    includes = "".join(f".include {Path(path).resolve()}\n" for path in netlists)
    body = bench_body(bench_text, case.decoupling, case.form)
    if probe:
        if "\nop\n" not in body:
            raise StudyError(f"{BENCH} has no op line to probe after")
        prints = " ".join(probe_name(device, name)
                          for device, names in PROBES.items() for name in names)
        body = body.replace("\nop\n", f"\nop\nprint {prints}\n", 1)
    return (f"* {case.name}: full-scale step of the array on the bias block\n" + header
            + includes + ".options klu\n" + body)


# Runs

def cross_check(folder, text, corner, extracted_cell, full_scale):
    """COM dip and the charge one cell pushes into VBCAS on the rising edge, by hand and simulated."""
    wanted = [(device, name) for device, names in PROBES.items() for name in names]
    try:
        values = spice.printed(text, [probe_name(*pair) for pair in wanted], folder)
    except MeasureError as error:
        raise StudyError(str(error)) from None
    printed = {pair: values[probe_name(*pair)] for pair in wanted}
    netlist = Path(extracted_cell).read_text()
    wire = coupling(netlist, "com", "VBCAS")
    bridge = sum(printed[CASCODE, name] for name in BASE_COLLECTOR)
    devices = sum(printed.values())
    common = net_capacitance(netlist, "com") + devices

    # The dip is the slewed one while COM's current source cannot keep up with
    # the falling base, otherwise the quasi-static one: both bases half the
    # swing down and each switch at half the current.
    params = corner.get("params", {})
    cell_current = full_scale * 16 / 1023
    slew = cell_current / common
    edge = float(params["tedge"])
    thermal = BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)
    if slew < DRIVE_SWING / edge:
        dip_hand = slewed_dip(DRIVE_SWING, edge, slew)
        how = f"slewed at {cell_current * 1e6:.2f} uA / {common * 1e15:.2f} fF"
    else:
        dip_hand = DRIVE_SWING / 2 - thermal * math.log(2)
        how = "quasi-static, swing/2 - VT ln 2"
    charge_hand = (wire + bridge) * dip_hand

    plot = find_plot(folder / "tran.raw", "idiff")
    vectors = plot.vectors
    for name in ("v(xu.com)", "icas"):
        if name not in vectors:
            raise StudyError(f"{folder}/tran.raw has no {name}")
    t = vectors["time"]
    dip, dip_time = excursion(t, vectors["v(xu.com)"], EDGES[0], EDGES[1])
    charge, charge_time = peak_charge(t, vectors["icas"], EDGES[0], EDGES[1])
    return [
        f"cross-check at {corner['name']}, rising edge at {EDGES[0] * 1e9:g} ns, "
        f"rload {params.get('rload')} ohm:",
        f"  COM: {net_capacitance(netlist, 'com') * 1e15:.3f} fF extracted, "
        f"{devices * 1e15:.3f} fF of devices (op), {common * 1e15:.3f} fF in all",
        f"  COM to VBCAS: {wire * 1e15:.4f} fF extracted, {bridge * 1e15:.4f} fF of the "
        f"cascode's base-collector (op)",
        f"  COM dip: hand {dip_hand * 1e3:.1f} mV ({how}), simulated {-dip * 1e3:.1f} mV "
        f"at {dip_time * 1e9:.3f} ns (ratio {-dip / dip_hand:.3f})",
        f"  charge into VBCAS: hand {charge_hand * 1e15:.4f} fC, simulated "
        f"{charge * 1e15:.4f} fC at {charge_time * 1e9:.3f} ns (ratio {charge / charge_hand:.3f}; "
        f"positive is into the cell)",
    ]


def run_case(case, corner, kit_root, netlists, bench_text, out, timeout, probe=None):
    folder = Path(out) / case.name
    deck = write_deck(case, corner, kit_root, netlists, bench_text, probe=probe is not None)
    print(f"settle_study: running {case.name}", flush=True)
    try:
        result = spice.run(folder, deck, timeout, spice.spiceinit(kit_root))
    except MeasureError as error:
        raise StudyError(f"{case.name}: {error}") from None
    text, run_s = result.text, result.wall_s
    try:
        ifs_ma = spice.printed(text, ["ifs_ma"], folder / "ngspice.log")["ifs_ma"]
        rise, fall = measure_edges(folder / "tran.raw", "idiff", folder / "op_low.raw",
                                   folder / "op_high.raw", list(EDGES), FRACTION)
        if probe is not None:
            corner = dict(corner, params=dict(corner.get("params", {}), rload=case.rload))
            print("\n".join(cross_check(folder, text, corner, probe, ifs_ma * 1e-3)), flush=True)
    except MeasureError as error:
        raise StudyError(f"{case.name}: {error}") from None
    return Outcome(case, ifs_ma, rise * 1e9, fall * 1e9, run_s)


def table(outcomes):
    rows = [f"{'Form':7}  {'Corner':8}  {'Load':>5}  {'Decoupling':>10}  {'Full scale':>10}  "
            f"{'Rise':>7}  {'Fall':>7}  {'Run':>7}",
            f"{'':7}  {'':8}  {'(ohm)':>5}  {'(pF)':>10}  {'(mA)':>10}  {'(ns)':>7}  {'(ns)':>7}  "
            f"{'(s)':>7}"]
    for outcome in outcomes:
        case = outcome.case
        rows.append(f"{case.form:7}  {case.corner:8}  {case.rload:5g}  {case.decoupling:>10}  "
                    f"{outcome.ifs_ma:10.4f}  {outcome.rise_ns:7.3f}  {outcome.fall_ns:7.3f}  "
                    f"{outcome.run_s:7.1f}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settle the array's full-scale step at each "
                                                 "corner, load and decoupling.")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold,ff_hot")
    parser.add_argument("--loads", default="12.5,25")
    parser.add_argument("--decoupling", default="none,cell",
                        help="comma-separated: none, cell, or pF on each of VB0 and VBCAS")
    parser.add_argument("--form", default="lumped", choices=("lumped", "cells"))
    parser.add_argument("--limits", default="signoff/dac10_msb.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/settle_study")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--probe", action="store_true",
                        help="print the COM dip and the VBCAS charge, by hand and simulated")
    parser.add_argument("--timeout", type=float, default=3600.0, help="seconds per run")
    args = parser.parse_args(argv)

    try:
        corners = spice.read_corners(args.limits)
        kit_root = spice.kit_root()
        cells = ["bias", "unary_cell", "binary_bank"]
        if "cell" in args.decoupling.split(","):
            cells.append("decoupling")
        netlists = [Path(args.extracted) / f"{cell}.spice" for cell in cells]
        missing = [str(path) for path in netlists if not path.is_file()]
        if missing:
            raise StudyError(f"missing extracted netlists: {', '.join(missing)}")
        bench_text = BENCH.read_text()
        probe = None
        if args.probe:
            if args.form != "lumped":
                raise StudyError("--probe needs the lumped form, whose cell is xu")
            probe = Path(args.extracted) / "unary_cell.spice"

        cases = []
        for name in args.corners.split(","):
            if name not in corners:
                raise StudyError(f"no corner {name} in {args.limits}")
            for load in args.loads.split(","):
                for decoupling in args.decoupling.split(","):
                    cases.append(Case(name, float(load), decoupling, args.form))

        # one ngspice thread a run, args.jobs runs at a time
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_case, case, corners[case.corner], kit_root, netlists,
                                   bench_text, args.out, args.timeout, probe) for case in cases]
            outcomes = []
            for future in futures:
                outcomes.append(future.result())
                print(table(outcomes[-1:]).splitlines()[-1], flush=True)
        print(table(outcomes))
    except (StudyError, MeasureError, ValueError) as error:
        print(f"settle_study: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
