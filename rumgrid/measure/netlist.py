"""SPICE deck flattening"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from rumgrid.measure import MeasureError

GROUND_NAMES = ("0", "gnd")


class NetlistError(MeasureError):
    """A deck that cannot be read or flattened."""


@dataclass(frozen=True)
class Line:
    text: str
    source: str
    number: int

    @property
    def where(self):
        return f"{self.source}:{self.number}"


@dataclass(frozen=True)
class Call:
    name: str
    nodes: tuple
    model: str
    line: Line


@dataclass
class Subckt:
    name: str
    ports: tuple
    calls: list
    line: Line


@dataclass
class Deck:
    subckts: dict = field(default_factory=dict)
    calls: list = field(default_factory=list)
    globals: set = field(default_factory=set)


@dataclass(frozen=True)
class Instance:
    path: str
    model: str
    nodes: tuple


def read_deck(path):
    deck = Deck()
    current = None
    for line in read_lines(Path(path), top=True, stack=()):
        text = line.text.lower()
        fields = join_assignments(text).split()
        keyword = fields[0]

        # Open a subcircuit
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{line.where}: nested .subckt inside {current.name}")
            current = parse_subckt(fields, line)
            continue

        # Close it
        if keyword == ".ends":
            if current is None:
                raise NetlistError(f"{line.where}: .ends without .subckt")
            if len(fields) > 1 and fields[1] != current.name:
                raise NetlistError(f"{line.where}: .ends {fields[1]} closes {current.name}")
            keep_first(deck, current, line)
            current = None
            continue

        if keyword == ".global":
            deck.globals.update(fields[1:])
            continue

        # Keep subcircuit calls only
        if keyword.startswith("x"):
            call = parse_call(fields, line)
            (deck.calls if current is None else current.calls).append(call)

    if current is not None:
        raise NetlistError(f"{current.line.where}: .subckt {current.name} has no .ends")
    return deck


def keep_first(deck, subckt, line):
    """Store a subcircuit; a repeat must equal the first, which ngspice keeps."""
    first = deck.subckts.get(subckt.name)
    if first is None:
        deck.subckts[subckt.name] = subckt
        return
    if shape(first) != shape(subckt):
        raise NetlistError(f"{line.where}: subckt {subckt.name} defined again and differently, "
                           f"first at {first.line.where}")


def shape(subckt):
    return subckt.ports, tuple((call.name, call.nodes, call.model) for call in subckt.calls)


def read_lines(path, top, stack):
    if path.resolve() in stack:
        raise NetlistError(f"{path}: included from itself")
    try:
        physical = path.read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read: {error.strerror or error}") from None

    # Join continuation lines
    logical = []
    for number, raw in enumerate(physical, start=1):
        if top and number == 1:
            continue
        text = raw.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not logical:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            previous = logical[-1]
            logical[-1] = Line(f"{previous.text} {text[1:].strip()}", previous.source,
                               previous.number)
            continue
        logical.append(Line(text, str(path), number))

    # Expand includes, drop control blocks
    in_control = False
    for line in logical:
        keyword = line.text.split()[0].lower()
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".end":
            return
        if keyword in (".include", ".inc"):
            yield from read_lines(include_path(line, path), top=False,
                                  stack=stack + (path.resolve(),))
            continue
        yield line

    if in_control:
        raise NetlistError(f"{path}: .control without .endc")


def include_path(line, including):
    fields = line.text.split(None, 1)
    if len(fields) < 2:
        raise NetlistError(f"{line.where}: .include without a file name")
    name = fields[1].strip().strip("'\"")
    target = Path(name)
    if not target.is_absolute():
        target = including.parent / target
    if not target.is_file():
        raise NetlistError(f"{line.where}: included file {name} not found ({target})")
    return target


def join_assignments(text):
    return re.sub(r"\s*=\s*", "=", text)


def split_parameters(fields):
    for index, token in enumerate(fields):
        if "=" in token or token == "params:":
            return fields[:index]
    return fields


def parse_subckt(fields, line):
    head = split_parameters(fields)
    if len(head) < 2:
        raise NetlistError(f"{line.where}: .subckt without a name")
    ports = tuple(head[2:])
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{line.where}: .subckt {head[1]} names a port twice")
    return Subckt(name=head[1], ports=ports, calls=[], line=line)


def parse_call(fields, line):
    head = split_parameters(fields)
    if len(head) < 2:
        raise NetlistError(f"{line.where}: instance {fields[0]} names no subckt")
    return Call(name=head[0], nodes=tuple(head[1:-1]), model=head[-1], line=line)


def find_instances(deck, under, model):
    under = under.lower()
    model = model.lower()
    tops = [call for call in deck.calls if call.name == under]
    if not tops:
        raise NetlistError(f"no top-level instance {under}")
    if len(tops) > 1:
        raise NetlistError(f"top-level instance {under} appears {len(tops)} times: "
                           f"{', '.join(call.line.where for call in tops)}")

    found = []
    top = tops[0]
    nodes = tuple("0" if node in GROUND_NAMES else node for node in top.nodes)
    walk(deck, top, top.name, nodes, model, found, ())
    return found


def walk(deck, call, path, nodes, model, found, models):
    subckt = deck.subckts.get(call.model)
    if subckt is not None and len(nodes) != len(subckt.ports):
        raise NetlistError(f"{call.line.where}: {path} connects {len(nodes)} nodes, "
                           f"subckt {subckt.name} has {len(subckt.ports)} ports")
    if call.model == model:
        found.append(Instance(path=path, model=call.model, nodes=nodes))
        return
    if subckt is None:
        return
    if subckt.name in models:
        raise NetlistError(f"{call.line.where}: subckt {subckt.name} instantiates itself")

    # Resolve child nodes through the port map
    ports = dict(zip(subckt.ports, nodes))
    for child in subckt.calls:
        child_nodes = tuple(flat_node(node, ports, path, deck.globals) for node in child.nodes)
        walk(deck, child, f"{path}.{child.name}", child_nodes, model, found,
             models + (subckt.name,))


def flat_node(node, ports, path, globals_):
    if node in GROUND_NAMES:
        return "0"
    if node in ports:
        return ports[node]
    if node in globals_:
        return node
    return f"{path}.{node}"


def instances(deck_path, under, model):
    return find_instances(read_deck(deck_path), under, model)
