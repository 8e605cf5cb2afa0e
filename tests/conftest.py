import itertools
import os
import subprocess
import sys
from pathlib import Path

import pytest

from amesize.devices import ngspice

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice with the kit's models (several seconds)")


@pytest.fixture
def repo():
    return REPO


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def simulate(repo, cases, tmp_path):
    """Run a bench deck on a stand-in cell the way sign-off stages it, and return the run folder."""
    count = itertools.count()

    def run(bench, cell, deck=None, **params):
        deck = deck or (repo / "benches" / f"{bench}.sp").read_text()
        title, *body = deck.splitlines()
        lines = [title, *(f".param {name}={value}" for name, value in params.items())]
        lines += [f".include {cases / 'benches' / cell}", *body]
        runs = tmp_path / f"{bench}-{next(count)}"
        ngspice.run("\n".join(lines) + "\n", [], runs=runs)
        (folder,) = runs.glob("run-*")
        return folder

    return run


def post(folder, bench):
    """The post command as sign-off runs it: from the project root, with SIGNOFF_DIR set."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", f"amesize.measure.{bench}"],
        capture_output=True, text=True, env=environment, cwd=REPO, timeout=60,
    )
