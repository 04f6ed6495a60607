"""Largest npn13G2 and sg13_lv_nmos terminal voltages"""

import sys
from dataclasses import dataclass
from itertools import combinations

import numpy as np

from rumgrid.measure import ArgumentParser, MeasureError
from rumgrid.measure.netlist import find_instances, read_deck
from rumgrid.measure.rawfile import read_raw

NPN = "npn13G2"
NPN_PINS = ("c", "b", "e", "bn")
LV_NMOS = "sg13_lv_nmos"
LV_PINS = ("d", "g", "s", "b")
LV_PAIRS = tuple(combinations(LV_PINS, 2))


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    file: str
    plot: str
    point: int
    pair: str = ""


@dataclass(frozen=True)
class Stress:
    vce: Worst
    vbc: Worst
    devices: int
    lv: Worst = None
    lv_devices: int = 0


def node_voltage(vectors, node, points):
    if node == "0":
        return np.zeros(points)
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    return None


def pin_voltages(plot, device, pins, wanted, source):
    voltages = {}
    for pin in wanted:
        node = device.nodes[pins.index(pin)]
        voltage = node_voltage(plot.vectors, node, plot.points)
        if voltage is None:
            raise MeasureError(f"{source}: plot {plot.name!r} has no vector v({node}) "
                               f"for pin {pin} of {device.path}")
        voltages[pin] = voltage
    return voltages


def find_kind(deck_path, deck, under, model, pins):
    devices = find_instances(deck, under, model)
    for device in devices:
        if len(device.nodes) != len(pins):
            raise MeasureError(f"{deck_path}: {device.path} connects {len(device.nodes)} nodes, "
                               f"{model} has {len(pins)} ({' '.join(pins)})")
    return devices


def find_devices(deck_path, unders, lv, report=None):
    repeated = sorted({name for name in unders if unders.count(name) > 1})
    if repeated:
        raise MeasureError(f"instance {', '.join(repeated)} given more than once")
    deck = read_deck(deck_path)
    npns, lvs = [], []

    # Search each instance in turn
    for under in unders:
        found_npn = find_kind(deck_path, deck, under, NPN, NPN_PINS)
        found_lv = find_kind(deck_path, deck, under, LV_NMOS, LV_PINS) if lv else []
        if not found_npn and not found_lv:
            wanted = f"{NPN} or {LV_NMOS}" if lv else NPN
            raise MeasureError(f"{deck_path}: no {wanted} under {under}")
        if report:
            counted = f" and {len(found_lv)} {LV_NMOS}" if lv else ""
            report(f"found {len(found_npn)} {NPN}{counted} under {under}")
        npns += found_npn
        lvs += found_lv

    # Require each measured kind somewhere
    if not npns:
        raise MeasureError(f"{deck_path}: no {NPN} under {', '.join(unders)}")
    if lv and not lvs:
        raise MeasureError(f"{deck_path}: no {LV_NMOS} under {', '.join(unders)}")
    return npns, lvs


def keep_worst(worst, values, **where):
    point = int(np.argmax(values))
    value = float(values[point])
    if worst is None or value > worst.value:
        return Worst(value, point=point, **where)
    return worst


def measure_stress(deck, under, raw_paths, report=None, lv=False):
    unders = [name.lower() for name in ([under] if isinstance(under, str) else under)]
    if not unders:
        raise MeasureError("no instance given")
    if not raw_paths:
        raise MeasureError("no raw file given")
    npns, lvs = find_devices(deck, unders, lv, report)

    worst = {"vce": None, "vbc": None, "lv": None}
    for raw_path in raw_paths:
        source = str(raw_path)
        plots = read_raw(raw_path)
        if report:
            report(f"reading {source}: {len(plots)} plot(s)")

        for plot in plots:
            where = {"file": source, "plot": plot.name}

            # Take collector-emitter and base-collector of each npn13G2
            for device in npns:
                pins = pin_voltages(plot, device, NPN_PINS, ("c", "b", "e"), source)
                worst["vce"] = keep_worst(worst["vce"], pins["c"] - pins["e"],
                                          device=device.path, **where)
                worst["vbc"] = keep_worst(worst["vbc"], pins["b"] - pins["c"],
                                          device=device.path, **where)

            # Take all six terminal pairs of each sg13_lv_nmos, either sign
            for device in lvs:
                pins = pin_voltages(plot, device, LV_PINS, LV_PINS, source)
                for first, second in LV_PAIRS:
                    worst["lv"] = keep_worst(worst["lv"], np.abs(pins[first] - pins[second]),
                                             device=device.path, pair=f"{first}-{second}",
                                             **where)

    return Stress(vce=worst["vce"], vbc=worst["vbc"], devices=len(npns),
                  lv=worst["lv"], lv_devices=len(lvs))


def main(argv=None):
    parser = ArgumentParser(prog="python3 -m rumgrid.measure.vce")
    parser.add_argument("deck", help="SPICE deck that was simulated")
    parser.add_argument("--under", required=True, action="append",
                        help="top-level instance to search, repeated for several")
    parser.add_argument("--lv", action="store_true",
                        help=f"also measure every {LV_NMOS} across all four terminals")
    parser.add_argument("raw", nargs="+", help="ASCII raw files with node voltages")
    try:
        args = parser.parse_args(argv)
        stress = measure_stress(args.deck, args.under, args.raw, lv=args.lv,
                                report=lambda text: print(f"vce: {text}", flush=True))
    except MeasureError as error:
        print(f"vce: error: {error}", file=sys.stderr)
        return 1

    print(f"vce_max_v = {stress.vce.value:.6g}")
    print(f"vbc_max_v = {stress.vbc.value:.6g}")
    if args.lv:
        print(f"lv_vmax_v = {stress.lv.value:.6g}")
    print(f"vce_worst: device={stress.vce.device} file={stress.vce.file}")
    print(f"vbc_worst: device={stress.vbc.device} file={stress.vbc.file}")
    if args.lv:
        print(f"lv_worst: device={stress.lv.device} pair={stress.lv.pair} file={stress.lv.file}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
