"""ngspice runs on the kit's models"""

import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rumgrid.measure import MeasureError

KIT = "ihp-sg13g2"
MODELS = Path("libs.tech") / "ngspice" / "models"
PRINTED = re.compile(r"^(\S+) = (\S+)\s*$", re.MULTILINE)
ANALYSIS_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
ITERATIONS_LINE = re.compile(r"^Total iterations = (\d+)\s*$", re.MULTILINE)
STEPPING_LINE = re.compile(r"(dynamic gmin|true gmin|gmin|source) stepping", re.IGNORECASE)
# ngspice's last resort after the steppings, an operating point from a short transient
TRANSIENT_OP_LINE = re.compile(r"transient op started", re.IGNORECASE)


class SpiceError(MeasureError):
    pass


# Kit and corners

def kit_root():
    """The kit's folder; its .spiceinit must be there."""
    root = Path(os.environ.get("PDK_ROOT", "")) / KIT
    if not os.environ.get("PDK_ROOT") or not spiceinit(root).is_file():
        raise SpiceError(f"no {KIT} kit under PDK_ROOT ({spiceinit(root)} is missing)")
    return root


def spiceinit(root):
    return Path(root) / "libs.tech" / "ngspice" / ".spiceinit"


def read_corners(limits_path):
    path = Path(limits_path)
    if not path.is_file():
        raise SpiceError(f"no limits file {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from error
    corners = {corner.get("name"): corner for corner in limits.get("corner", [])}
    if not corners:
        raise SpiceError(f"{path} names no corner")
    return corners


def corner_header(corner, root, seed=None):
    """Model sections, temperature and parameters of one corner, as signoff writes them.

    A seed selects the kit's mismatch sections and draws that sample.
    """
    try:
        process = corner["process"]
        lines = [f"* run at {corner['name']}, {corner['vdd']} V, {corner['temp']} C"]
        models = Path(root) / MODELS
        end = "" if seed is None else "_mismatch"
        sections = [("cornerMOSlv.lib", f"mos_{process}{end}"),
                    ("cornerMOShv.lib", f"mos_{process}{end}"),
                    ("cornerRES.lib", f"res_{corner.get('res', 'typ')}{end}"),
                    ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}{end}"),
                    ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}{end}"),
                    ("cornerDIO.lib", f"dio_{process}")]
        lines += [f".lib {models / name} {section}" for name, section in sections]
        if seed is not None:
            lines.append(f".option seed={seed}")
        lines.append(f".temp {corner['temp']}")
        lines.append(f".param vdd={corner['vdd']}")
        lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    except KeyError as error:
        raise SpiceError(f"corner {corner.get('name')} has no {error.args[0]}") from error
    return "\n".join(lines) + "\n"


# One run

@dataclass
class Run:
    folder: Path
    text: str
    wall_s: float

    @property
    def iterations(self):
        """Newton iterations of the whole run, from 'rusage totiter'."""
        counts = ITERATIONS_LINE.findall(self.text)
        if len(counts) != 1:
            raise SpiceError(f"{self.folder}: 'Total iterations' printed {len(counts)} times, "
                             f"not once; the deck must end with rusage totiter")
        return int(counts[0])

    @property
    def stepping(self):
        """The kinds of stepping that ngspice started, in order, without repeats."""
        kinds = []
        for line in self.text.splitlines():
            match = STEPPING_LINE.search(line) if "starting" in line.lower() else None
            kind = match.group(1).lower() if match else None
            if TRANSIENT_OP_LINE.search(line):
                kind = "transient op"
            if kind and kind not in kinds:
                kinds.append(kind)
        return kinds

    @property
    def analysis_s(self):
        times = [float(value) for value in ANALYSIS_LINE.findall(self.text)]
        if not times:
            raise SpiceError(f"{self.folder}: no analysis time; the deck must print rusage time")
        return times[-1]


def run(folder, deck, timeout, init=None):
    """Write deck.sp into its own folder, run ngspice there and keep its log.

    With `init`, the kit's .spiceinit is copied beside the deck and PDK names
    the kit, because the shell's PDK may name another.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if init:
        shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=dict(os.environ, PDK=KIT))
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice took over {timeout:g} s") from None
    text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(text)
    if result.returncode:
        raise SpiceError(f"{folder}: ngspice exited {result.returncode}")
    errors = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        raise SpiceError(f"{folder}: {errors[0]}")
    return Run(folder, text, time.monotonic() - started)


# Printed values

def printed(text, names, source="log"):
    """Each name's value from 'name = value' lines; every name exactly once, finite."""
    found = {}
    for name, value in PRINTED.findall(text):
        found.setdefault(name.lower(), []).append(value)
    values = {}
    for name in names:
        texts = found.get(name.lower(), [])
        if len(texts) != 1:
            raise SpiceError(f"{source}: {name} printed {len(texts)} times, not once")
        try:
            value = float(texts[0])
        except ValueError:
            raise SpiceError(f"{source}: {name} = {texts[0]} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{source}: {name} = {texts[0]} is not finite")
        values[name] = value
    return values
