"""LVS with the kit's KLayout deck"""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

PENDING_KEY = "rumgrid:kit_lvs_deck"
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
STATUS_NAMES = {"0": "mismatch", "1": "match", "X": "no match", "W": "match with warning",
                "S": "skipped"}
PAIR_KINDS = {"N": "net", "P": "pin", "D": "device", "X": "subcircuit"}


class ConversionError(Exception):
    pass


class ReportError(Exception):
    pass


# Schematic conversion

def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def include_target(line):
    words = line.split(None, 1)
    if len(words) == 2 and words[0].lower() == ".include":
        return words[1].strip().strip("'\"")
    return None


def collect_files(top):
    """Return the schematic file and everything it includes, depth first."""
    files = []
    pending = [Path(top)]
    while pending:
        path = pending.pop()
        if path in files:
            continue
        if not path.is_file():
            raise ConversionError(f"missing schematic file {path}")
        files.append(path)
        for line in join_continuations(path.read_text()):
            target = include_target(line)
            if target is not None:
                pending.append(path.parent / target)
    names = [path.name for path in files]
    if len(set(names)) != len(names):
        raise ConversionError(f"two included files share a name: {names}")
    return files


def subcircuit_names(lines):
    return {line.split()[1].lower() for line in lines
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def split_call(line):
    """Split an X line into name, nodes, model and parameters."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3 or positional != words[:len(positional)]:
        raise ConversionError(f"cannot read instance line: {line}")
    params = {}
    for word in words[len(positional):]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise ConversionError(f"cannot read parameter {word!r} in: {line}")
        params[key.lower()] = value
    return positional[0], positional[1:-1], positional[-1], params


def take_params(params, required, defaults, line):
    unknown = set(params) - set(required) - set(defaults)
    if unknown:
        raise ConversionError(f"unexpected parameters {sorted(unknown)} in: {line}")
    missing = [key for key in required if key not in params]
    if missing:
        raise ConversionError(f"missing parameters {missing} in: {line}")
    return {**defaults, **params}


def npn13g2_line(name, nodes, params, line):
    # Form of the kit's xschem symbol sg13g2_pr/npn13G2.sym (lvs_format)
    if len(nodes) != 4:
        raise ConversionError(f"npn13G2 needs 4 nodes (C B E substrate): {line}")
    values = take_params(params, [], {"nx": "1"}, line)
    return f"Q{name} {' '.join(nodes)} npn13G2 le=900e-9 we=70.0n m={values['nx']}"


def rppd_line(name, nodes, params, line):
    # Form of the kit's xschem symbol sg13g2_pr/rppd.sym (lvs_format), with ps
    # added where the schematic gives it, since the deck compares ps too. The
    # deck's reader replaces the resistance value by 0, so 0 is written here.
    if len(nodes) != 3:
        raise ConversionError(f"rppd needs 3 nodes (A B body): {line}")
    values = take_params(params, ["w", "l"], {"ps": None, "b": "0", "m": "1"}, line)
    spacing = f" ps={values['ps']}" if values["ps"] is not None else ""
    return (f"R{name} {nodes[0]} {nodes[1]} 0 $SUB={nodes[2]} $[rppd] "
            f"w={values['w']} l={values['l']}{spacing} b={values['b']} m={values['m']}")


def sg13_lv_nmos_line(name, nodes, params, line):
    # Form of the kit's xschem symbol sg13g2_pr/sg13_lv_nmos.sym (lvs_format)
    if len(nodes) != 4:
        raise ConversionError(f"sg13_lv_nmos needs 4 nodes (D G S B): {line}")
    values = take_params(params, ["w", "l"], {"ng": "1", "m": "1"}, line)
    return (f"M{name} {' '.join(nodes)} sg13_lv_nmos w={values['w']} l={values['l']} "
            f"ng={values['ng']} m={values['m']}")


def cap_cmim_line(name, nodes, params, line):
    # Form of the kit's xschem symbol sg13g2_pr/cap_cmim.sym (lvs_format), top plate first
    if len(nodes) != 2:
        raise ConversionError(f"cap_cmim needs 2 nodes (top plate, bottom plate): {line}")
    values = take_params(params, ["w", "l"], {"m": "1"}, line)
    return f"C{name} {' '.join(nodes)} cap_cmim w={values['w']} l={values['l']} m={values['m']}"


KIT_DEVICES = {"npn13g2": npn13g2_line, "rppd": rppd_line, "sg13_lv_nmos": sg13_lv_nmos_line,
               "cap_cmim": cap_cmim_line}


def convert_line(line, subcircuits):
    if line[:1].lower() != "x":
        target = include_target(line)
        return f".include {Path(target).name}" if target is not None else line
    name, nodes, model, params = split_call(line)
    if model.lower() in subcircuits:
        return line
    convert = KIT_DEVICES.get(model.lower())
    if convert is None:
        raise ConversionError(f"{model} is neither a subcircuit here nor a known kit device: {line}")
    # xschem names the instance by its symbol prefix and the bare name
    return convert(name[1:], nodes, params, line)


def convert_schematic(top, target_dir):
    """Write the deck's netlist form of `top` and its includes; return the top copy."""
    files = collect_files(top)
    lines = {path: join_continuations(path.read_text()) for path in files}
    subcircuits = set().union(*(subcircuit_names(text) for text in lines.values()))
    target_dir = Path(target_dir)
    target_dir.mkdir(parents=True, exist_ok=True)
    # The deck refuses a subcircuit read twice, so a file included a second
    # time (unary_cell and binary_bank both include current_cell) is read once.
    seen = {files[0].resolve()}
    for path in files:
        converted = []
        for line in lines[path]:
            target = include_target(line)
            if target is not None:
                resolved = (path.parent / target).resolve()
                if resolved in seen:
                    converted.append("* " + line)
                    continue
                seen.add(resolved)
            converted.append(convert_line(line, subcircuits))
        header = f"* written by scripts/lvs_klayout.py from {path}; do not edit"
        (target_dir / path.name).write_text("\n".join([header] + converted) + "\n")
    return target_dir / Path(top).name


# Deck log

def read_log_verdict(text):
    """Return True for a match and False for a mismatch, from the deck's log."""
    matched = MATCH_LINE in text
    mismatched = MISMATCH_LINE in text
    if matched == mismatched:
        found = "both verdicts" if matched else "no verdict"
        raise ReportError(f"{found} in the deck's log")
    return matched


# Deck report (.lvsdb, KLayout short format)

@dataclass
class Node:
    key: str
    items: list = field(default_factory=list)

    def nodes(self, key):
        return [item for item in self.items if isinstance(item, Node) and item.key == key]

    def words(self):
        return [item for item in self.items if isinstance(item, str)]


TOKEN = re.compile(r"\(|\)|'(?:[^'\\]|\\.)*'|\"(?:[^\"\\]|\\.)*\"|[^\s()'\"]+")


def parse_lvsdb(text):
    lines = text.splitlines()
    if not lines or lines[0].strip() != "#%lvsdb-klayout":
        raise ReportError("report does not start with #%lvsdb-klayout")
    body = "\n".join(line for line in lines if not line.lstrip().startswith("#"))
    root = Node("")
    stack = [root]
    previous_end = -1
    for match in TOKEN.finditer(body):
        token = match.group()
        if token == "(":
            items = stack[-1].items
            # A key is written directly against its bracket: "D(", not "l6 ("
            keyed = items and isinstance(items[-1], str) and previous_end == match.start()
            node = Node(items.pop() if keyed else "")
            items.append(node)
            stack.append(node)
        elif token == ")":
            if len(stack) == 1:
                raise ReportError("unbalanced ')' in report")
            stack.pop()
        else:
            stack[-1].items.append(token.strip("'\""))
        previous_end = match.end()
    if len(stack) != 1:
        raise ReportError("report ends inside an open bracket")
    return root


def only(nodes, what):
    if len(nodes) != 1:
        raise ReportError(f"report has {len(nodes)} {what} sections, expected 1")
    return nodes[0]


def circuit_index(section):
    """Map circuit name to {kind: {id: description}} for one netlist section."""
    circuits = {}
    for circuit in section.nodes("X"):
        words = circuit.words()
        if not words:
            continue
        entries = {kind: {} for kind in PAIR_KINDS}
        for kind in PAIR_KINDS:
            for index, item in enumerate(circuit.nodes(kind)):
                # Pins are numbered by their order; the others carry their own id
                key = str(index) if kind == "P" else item.words()[0]
                entries[kind][key] = describe(kind, item, key)
        circuits[words[0]] = entries
    return circuits


def describe(kind, item, key):
    words = item.words()
    names = [name.words()[0] for name in item.nodes("I") if name.words()]
    params = " ".join("=".join(param.words()) for param in item.nodes("E"))
    name = names[0] if names else f"${key}"
    if kind == "D":
        return f"{name} {words[1]} {params}".strip()
    if kind == "X":
        return f"{name} {words[1]}"
    return name


def side_name(value):
    return "(none)" if isinstance(value, Node) else value


def pair_side(value, entries, kind):
    name = side_name(value)
    return entries.get(kind, {}).get(name, name)


def log_messages(pair):
    """The matcher's error messages logged for a circuit pair, each once with its count."""
    counts = {}
    for log in pair.nodes("L"):
        for message in log.nodes("M"):
            severity = message.items[0] if message.items else None
            texts = [" ".join(str(item) for item in body.items) for body in message.nodes("B")]
            if severity == "E" and texts:
                counts[texts[0]] = counts.get(texts[0], 0) + 1
    return [f"  log: {text}" + (f" ({count} times)" if count > 1 else "")
            for text, count in counts.items()]


def read_report(text, cell):
    """Return (matched, problems) from the cross-reference section of a .lvsdb."""
    root = parse_lvsdb(text)
    layout = circuit_index(only(root.nodes("J"), "layout (J)"))
    reference = circuit_index(only(root.nodes("H"), "reference (H)"))
    xref = only(root.nodes("Z"), "cross-reference (Z)")
    pairs = xref.nodes("X")
    if not pairs:
        raise ReportError("cross-reference section lists no circuits")
    matched = True
    problems = []
    layout_names = set()
    for pair in pairs:
        # A circuit found on one side only has "()" in place of its name; a
        # pair may carry a log (L) of the matcher's messages before its details
        values = [item for item in pair.items
                  if not (isinstance(item, Node) and item.key in ("Z", "L"))]
        if len(values) != 3 or values[2] not in STATUS_NAMES:
            raise ReportError(f"unreadable circuit pair {values}")
        layout_name, reference_name = (side_name(value) for value in values[:2])
        layout_names.add(layout_name)
        if values[2] == "1":
            continue
        matched = False
        problems.append(f"circuit {layout_name} / {reference_name}: {STATUS_NAMES[values[2]]}")
        problems += log_messages(pair)
        for detail in pair.nodes("Z"):
            for kind, label in PAIR_KINDS.items():
                for item in detail.nodes(kind):
                    values = item.items
                    if len(values) != 3 or values[2] == "1":
                        continue
                    left = pair_side(values[0], layout.get(layout_name, {}), kind)
                    right = pair_side(values[1], reference.get(reference_name, {}), kind)
                    problems.append(f"  {label} {left} / {right}: "
                                    f"{STATUS_NAMES.get(values[2], values[2])}")
    if cell not in layout_names:
        raise ReportError(f"cross-reference section has no layout circuit {cell}")
    return matched, problems


def read_result(log, report, cell):
    """Return (matched, problems) once the deck's log and report agree."""
    for path in (log, report):
        if not Path(path).is_file():
            raise ReportError(f"missing deck output {path}")
    log_match = read_log_verdict(Path(log).read_text())
    report_match, problems = read_report(Path(report).read_text(), cell)
    if log_match != report_match:
        said = "match" if log_match else "mismatch"
        raise ReportError(f"log says {said} but the report disagrees: {problems}")
    return log_match, problems


# Deck runs

@dataclass
class CellResult:
    cell: str
    matched: bool
    verdict: str
    seconds: float
    log: Path
    problems: list = field(default_factory=list)


def run_deck(command, env, transcript, timeout):
    """Run the deck in its own process group; return its exit code or None on time-out."""
    with open(transcript, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                   start_new_session=True)
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            return None


def check_cell(cell, args):
    started = time.monotonic()
    run_dir = Path(args.out) / cell
    log = run_dir / f"{cell}.log"
    report = run_dir / f"{cell}.lvsdb"
    transcript = run_dir / "run_lvs.txt"

    def result(matched, verdict, problems=()):
        return CellResult(cell, matched, verdict, time.monotonic() - started, log, list(problems))

    # fresh run folder
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    # inputs
    gds = Path(args.gds) / f"{cell}.gds"
    if not gds.is_file():
        return result(False, "error", [f"missing {gds}; run make layout first"])
    source = Path(args.schematics) / f"{cell}.spice"
    print(f"{cell}: converting {source}", flush=True)
    try:
        schematic = convert_schematic(source, run_dir / "schematic")
    except ConversionError as error:
        return result(False, "error", [f"schematic conversion: {error}"])

    # deck run
    command = [args.deck_python, args.deck, f"--layout={gds}", f"--netlist={schematic}",
               f"--run_dir={run_dir}", f"--topcell={cell}", "--run_mode=deep"]
    print(f"{cell}: running {' '.join(command)}", flush=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    code = run_deck(command, env, transcript, args.timeout)
    if code is None:
        return result(False, "timeout", [f"no result after {args.timeout} s; see {transcript}"])
    if code != 0:
        return result(False, "error", [f"run_lvs.py exited with {code}; see {transcript}"])

    # verdicts from log and report
    try:
        matched, problems = read_result(log, report, cell)
    except ReportError as error:
        return result(False, "error", [str(error)])
    return result(matched, "match" if matched else "mismatch", problems)


def preflight(args):
    problems = []
    if not args.deck_python or not shutil.which(args.deck_python):
        problems.append(f"no Python for the deck: {args.deck_python!r} (set LVS_PYTHON)")
    if not Path(args.deck).is_file():
        problems.append(f"missing kit LVS deck {args.deck}")
    if not shutil.which("klayout"):
        problems.append("klayout is not on PATH; the deck calls it")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's KLayout LVS deck on each cell.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--deck", required=True, help="the kit's run_lvs.py")
    parser.add_argument("--deck-python", required=True, help="Python with the klayout module")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--out", default="build/lvs-klayout")
    parser.add_argument("--timeout", type=float, default=600.0, help="seconds per cell")
    parser.add_argument("--pending", default="signoff/pending",
                        help=f"rows {PENDING_KEY}:CELL list cells whose mismatch is known")
    args = parser.parse_args(argv)

    started = time.monotonic()
    problems = preflight(args)
    if problems:
        for problem in problems:
            print(f"lvs-klayout: {problem}")
        return 1

    results = []
    for cell in args.cells:
        outcome = check_cell(cell, args)
        results.append(outcome)
        print(f"{cell}: {outcome.verdict} ({outcome.seconds:.1f} s), log {outcome.log}", flush=True)
        for problem in outcome.problems:
            print(f"  {problem}")

    # summary against the pending list
    try:
        listed = listed_misses(args.pending)
    except ReportError as error:
        print(f"lvs-klayout: {error}")
        return 1
    print("lvs-klayout summary:")
    failures = 0
    for outcome in results:
        status, failed = judge(outcome, listed)
        failures += failed
        print(f"  {outcome.cell:14s} {status:26s} {outcome.seconds:6.1f} s  {outcome.log}")
    matches = sum(outcome.matched for outcome in results)
    print(f"lvs-klayout: {matches} of {len(results)} cells match, {failures} failed; "
          f"wall time {time.monotonic() - started:.1f} s")
    return 0 if failures == 0 else 1


def listed_misses(pending):
    """Cells whose mismatch under the kit's deck is a pending row of its own."""
    try:
        lines = Path(pending).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise ReportError(f"cannot read the pending list {pending}: {error.strerror}") from None
    listed = {}
    for line in lines:
        key, _, reason = line.strip().partition(" ")
        if key.startswith(PENDING_KEY + ":"):
            listed[key[len(PENDING_KEY) + 1:]] = reason.strip()
    return listed


def judge(outcome, listed):
    """Return the status word and whether it fails; only a plain mismatch may be listed."""
    if outcome.cell in listed:
        if outcome.verdict == "mismatch":
            return "mismatch, listed as pending", False
        if outcome.matched:
            return "match, pending row to remove", True
    return outcome.verdict, not outcome.matched


if __name__ == "__main__":
    sys.exit(main())
