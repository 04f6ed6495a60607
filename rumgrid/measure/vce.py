"""Largest npn13G2 collector-emitter voltage"""

import sys
from dataclasses import dataclass

import numpy as np

from rumgrid.measure import ArgumentParser, MeasureError
from rumgrid.measure.netlist import instances
from rumgrid.measure.rawfile import read_raw

MODEL = "npn13g2"
PINS = ("c", "b", "e", "bn")


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    file: str
    plot: str
    point: int


@dataclass(frozen=True)
class Stress:
    vce: Worst
    vbc: Worst
    devices: int


def node_voltage(vectors, node, points):
    if node == "0":
        return np.zeros(points)
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    return None


def pin_voltages(plot, device, source):
    voltages = {}
    for pin in ("c", "b", "e"):
        node = device.nodes[PINS.index(pin)]
        voltage = node_voltage(plot.vectors, node, plot.points)
        if voltage is None:
            raise MeasureError(f"{source}: plot {plot.name!r} has no vector v({node}) "
                               f"for pin {pin} of {device.path}")
        voltages[pin] = voltage
    return voltages


def find_devices(deck, under):
    devices = instances(deck, under, MODEL)
    if not devices:
        raise MeasureError(f"{deck}: no npn13G2 under {under}")
    for device in devices:
        if len(device.nodes) != len(PINS):
            raise MeasureError(f"{deck}: {device.path} connects {len(device.nodes)} nodes, "
                               f"npn13G2 has {len(PINS)} (c b e bn)")
    return devices


def measure_stress(deck, under, raw_paths, report=None):
    if not raw_paths:
        raise MeasureError("no raw file given")
    devices = find_devices(deck, under)
    if report:
        report(f"found {len(devices)} npn13G2 under {under}")

    worst = {"vce": None, "vbc": None}
    for raw_path in raw_paths:
        source = str(raw_path)
        plots = read_raw(raw_path)
        if report:
            report(f"reading {source}: {len(plots)} plot(s)")

        # Scan every device in every plot
        for plot in plots:
            for device in devices:
                pins = pin_voltages(plot, device, source)
                figures = {"vce": pins["c"] - pins["e"], "vbc": pins["b"] - pins["c"]}
                for figure, values in figures.items():
                    point = int(np.argmax(values))
                    value = float(values[point])
                    if worst[figure] is None or value > worst[figure].value:
                        worst[figure] = Worst(value, device.path, source, plot.name, point)

    return Stress(vce=worst["vce"], vbc=worst["vbc"], devices=len(devices))


def main(argv=None):
    parser = ArgumentParser(prog="python3 -m rumgrid.measure.vce")
    parser.add_argument("deck", help="SPICE deck that was simulated")
    parser.add_argument("--under", required=True, help="top-level instance to search")
    parser.add_argument("raw", nargs="+", help="ASCII raw files with node voltages")
    try:
        args = parser.parse_args(argv)
        stress = measure_stress(args.deck, args.under, args.raw,
                                report=lambda text: print(f"vce: {text}", flush=True))
    except MeasureError as error:
        print(f"vce: error: {error}", file=sys.stderr)
        return 1

    print(f"vce_max_v = {stress.vce.value:.6g}")
    print(f"vbc_max_v = {stress.vbc.value:.6g}")
    print(f"vce_worst: device={stress.vce.device} file={stress.vce.file}")
    print(f"vbc_worst: device={stress.vbc.device} file={stress.vbc.file}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
