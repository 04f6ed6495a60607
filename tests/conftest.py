"""Shared test helpers"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
KIT = "ihp-sg13g2"
RC_OUTPUTS = ("op_low.raw", "op_high.raw", "tran.raw", "multi.raw")
HBT_OUTPUTS = ("op.raw", "tran.raw")


def raw_text(names, rows, plotname="Transient Analysis", flags="real"):
    lines = [
        "Title: * test",
        "Date: today",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{j}\t{name}\tvoltage" for j, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{float(row[0])!r}")
        lines += [f"\t{float(value)!r}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, outputs, environment=None):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail(f"ngspice is not on PATH; it must simulate {deck} for these tests",
                    pytrace=False)
    print(f"ngspice: simulating {deck} in {folder}", flush=True)

    # Run the deck where it lies, writing into the folder
    try:
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder,
                                env=dict(os.environ, **(environment or {})),
                                capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice -b {deck} in {folder} took over 300 s", pytrace=False)
    text = result.stdout + result.stderr
    log = folder / "ngspice.log"
    log.write_text(text)

    # Fail on exit code, error lines and missing raw files
    lines = text.splitlines()
    errors = [line.strip() for line in lines if line.strip().lower().startswith("error")]
    missing = [name for name in outputs if not (folder / name).is_file()]
    if result.returncode or errors or missing:
        details = errors or [line.strip() for line in lines if line.strip()][-5:]
        pytest.fail(f"ngspice -b {deck} in {folder} failed: exit {result.returncode}, "
                    f"missing {missing or 'nothing'}; log {log}:\n" + "\n".join(details),
                    pytrace=False)
    return folder


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def make_raw():
    return raw_text


@pytest.fixture
def write_raw(tmp_path):
    def write(name, names, rows, **header):
        path = tmp_path / name
        path.write_text(raw_text(names, rows, **header))
        return path
    return write


@pytest.fixture
def ngspice():
    return run_ngspice


@pytest.fixture(scope="session")
def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail(f"PDK_ROOT is not set; the kit decks need the {KIT} models", pytrace=False)
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        pytest.fail(f"no {path}; the kit decks need the {KIT} models", pytrace=False)
    return path


# Simulated once per session, each in a fresh folder as multi.raw is appended to

@pytest.fixture(scope="session")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    return run_ngspice(CASES / "rc" / "deck.sp", folder, RC_OUTPUTS)


@pytest.fixture(scope="session")
def kit_run(tmp_path_factory, spiceinit):
    def run(case, outputs, deck="deck.sp"):
        folder = tmp_path_factory.mktemp(case)

        # Copy the kit's .spiceinit and name the kit, as the shell's PDK may be another
        shutil.copy(spiceinit, folder / ".spiceinit")
        return run_ngspice(CASES / case / deck, folder, outputs, {"PDK": KIT})
    return run


@pytest.fixture(scope="session")
def hbt_run(kit_run):
    return kit_run("hbt", HBT_OUTPUTS)
