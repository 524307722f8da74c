"""Test helpers

Puts the repository on the import path and runs the ngspice decks of tests/cases,
each in its own pytest temporary directory, one thread, batch mode.  A missing
ngspice, a non-zero exit, an error line in its log or a missing output file fails
the test; nothing is skipped.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# tests/slips.py is a tool run by hand (it runs this whole suite once a slip): never collected
collect_ignore = ["slips.py"]

# Seconds allowed for one deck
DECK_TIMEOUT = 60
# Lines of ngspice's log that mean a failed run
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


def _includes(deck: Path):
    """Files named by .include lines of a deck, recursively."""
    found = []
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            found.append(name)
            found.extend(_includes(CASES / name))
    return found


def run_deck(deck_name: str, directory: Path, outputs) -> Path:
    """Run tests/cases/deck_name in directory; return directory once all outputs exist."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH: this test needs it and cannot run")
    # Copy the deck and its includes
    deck = CASES / deck_name
    for name in [deck_name] + _includes(deck):
        shutil.copy(CASES / name, directory / name)
    # Run ngspice
    print(f"running ngspice -b {deck_name} in {directory}", flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            [ngspice, "-b", deck_name], cwd=directory, capture_output=True, text=True,
            timeout=DECK_TIMEOUT, env=environment,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice timed out after {DECK_TIMEOUT} s on {deck_name}")
    log = result.stdout + result.stderr
    (directory / "ngspice.log").write_text(log)
    # Check the run
    if result.returncode != 0:
        pytest.fail(f"ngspice exit {result.returncode} on {deck_name}:\n{log[-2000:]}")
    errors = [line for line in log.splitlines() if ERROR_LINE.match(line)]
    if errors:
        pytest.fail(f"ngspice reported errors on {deck_name}:\n" + "\n".join(errors[:10]))
    for name in outputs:
        if not (directory / name).is_file():
            pytest.fail(f"ngspice wrote no {name} from {deck_name}:\n{log[-2000:]}")
    return directory


@pytest.fixture(scope="session")
def spice(tmp_path_factory):
    """Runner of the case decks: spice(deck, outputs) -> directory, once per deck."""
    done = {}

    def run(deck_name: str, outputs):
        if deck_name not in done:
            directory = tmp_path_factory.mktemp(Path(deck_name).stem)
            done[deck_name] = run_deck(deck_name, directory, outputs)
        return done[deck_name]

    return run
