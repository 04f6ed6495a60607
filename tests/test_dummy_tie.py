"""Operating point of the dummy npn13G2 ties"""

import re

import pytest

DECKS = ["row_27.sp", "row_m40.sp", "leg_27.sp", "leg_m40.sp"]
FAILURES = re.compile(r"\bnan\b|gmin stepping|source stepping", re.IGNORECASE)


@pytest.mark.parametrize("deck", DECKS)
def test_tie_converges_directly(kit_run, deck):
    log = (kit_run("dummy_tie", [], deck) / "ngspice.log").read_text()

    # report the iteration count, then refuse every sign of a hard start
    counts = re.findall(r"Total iterations = (\d+)", log)
    print(f"{deck}: {', '.join(counts) or 'no'} iterations")
    assert counts, f"{deck}: ngspice printed no iteration count"
    found = sorted({match.group(0).lower() for match in FAILURES.finditer(log)})
    assert not found, f"{deck}: the log shows {', '.join(found)}"
