"""npn13G2 with base and emitter on one net"""

import argparse
import sys
import tempfile
from pathlib import Path

from rumgrid.measure import netlist

PROGRAM = "base_emitter"
MODEL = "npn13g2"
# c b e bn, as the kit's subcircuit
TERMINALS = 4
SHOWN = 5


def devices(path, top):
    """Every npn13G2 under subcircuit `top` of a netlist, flattened.

    The netlist is read through a wrapper deck that includes it, so that its
    first line counts as a line and not as a title. A netlist that cannot be
    read, a missing top and a top without npn13G2 raise NetlistError.
    """
    source = Path(path)
    if not source.is_file():
        raise netlist.NetlistError(f"no netlist at {path}")
    with tempfile.TemporaryDirectory() as folder:
        wrapper = Path(folder) / "wrapper.sp"
        wrapper.write_text(f"* {PROGRAM}\n.include {source.resolve()}\n")
        deck = netlist.read_deck(wrapper)

    # flatten from one call of the top on its own port names
    name = top.lower()
    subckt = deck.subckts.get(name)
    if subckt is None:
        raise netlist.NetlistError(f"{path} has no subcircuit {top}")
    call = netlist.Call(name=name, nodes=subckt.ports, model=name, line=subckt.line)
    wrapped = netlist.Deck(subckts=deck.subckts, calls=[call], globals=deck.globals)
    found = netlist.find_instances(wrapped, name, MODEL)
    if not found:
        raise netlist.NetlistError(f"no npn13G2 under {top} in {path}")
    for device in found:
        if len(device.nodes) != TERMINALS:
            raise netlist.NetlistError(f"{device.path} has {len(device.nodes)} nodes, an "
                                       f"npn13G2 has {TERMINALS}")
    return found


def on_one_net(device):
    return device.nodes[1] == device.nodes[2]


def shorted(path, top):
    """The npn13G2 under `top` whose base and emitter are on one net."""
    return [device for device in devices(path, top) if on_one_net(device)]


def verdict(found, offenders, top):
    if not offenders:
        return (f"{PROGRAM}: PASS, {len(found)} npn13G2 under {top}, none with base and "
                f"emitter on one net")
    named = ", ".join(f"{device.path} (on {device.nodes[1]})" for device in offenders[:SHOWN])
    more = f" and {len(offenders) - SHOWN} more" if len(offenders) > SHOWN else ""
    return (f"{PROGRAM}: FAIL, {len(offenders)} of {len(found)} npn13G2 under {top} have base "
            f"and emitter on one net: {named}{more}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m rumgrid.checks.{PROGRAM}",
        description="Fail on any npn13G2 whose base and emitter share a net")
    parser.add_argument("netlist", help="SPICE netlist, hierarchical or flat")
    parser.add_argument("--top", required=True, help="subcircuit to flatten")
    options = parser.parse_args(argv)

    print(f"{PROGRAM}: {options.netlist}, top {options.top}", flush=True)
    try:
        found = devices(options.netlist, options.top)
    except netlist.NetlistError as error:
        print(f"{PROGRAM}: FAIL, cannot check: {error}", flush=True)
        return 2
    offenders = [device for device in found if on_one_net(device)]
    print(verdict(found, offenders, options.top), flush=True)
    return 1 if offenders else 0


if __name__ == "__main__":
    sys.exit(main())
