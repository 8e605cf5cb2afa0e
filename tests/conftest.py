# first, so that its one BLAS thread a process is set before numpy loads
import amesize  # noqa: F401, I001

import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amesize.devices import characterise, ngspice
from amesize.model import ekv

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
        # sign-off keeps what ngspice printed as run.log, which the dc and dropout post commands read
        (folder / "run.log").write_text((folder / "ngspice.out").read_text() + (folder / "ngspice.err").read_text())
        return folder

    return run


@pytest.fixture
def signoff_log(repo):
    """Puts the run.log of a sign-off run of `bench` at tt into `folder`."""
    def put(folder, bench):
        source = repo / "tests" / "fixtures" / "sweep_start" / f"signoff_{bench}_tt.txt"
        (folder / "run.log").write_text(source.read_text())

    return put


def post(folder, bench, *arguments):
    """The post command as sign-off runs it: from the project root, with SIGNOFF_DIR set."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", f"amesize.measure.{bench}", *arguments],
        capture_output=True, text=True, env=environment, cwd=REPO, timeout=60,
    )


def model_table(model, corner, shapes, params, vgs, vds, vsb):
    """A characterise table whose devices follow the EKV model exactly; params(l_um, w_um) gives each set."""
    bias = {
        "vgs": np.tile(vgs, len(vds) * len(vsb)),
        "vds": np.tile(np.repeat(vds, len(vgs)), len(vsb)),
        "vsb": np.repeat(vsb, len(vds) * len(vgs)),
    }
    ut = ekv.thermal_voltage(corner["temp"])
    found = []
    for l_um, w_um in shapes:
        values = ekv.small_signal(params(l_um, w_um), bias["vgs"], bias["vds"], bias["vsb"], ut)
        values.update(ekv.capacitances(params(l_um, w_um), bias["vgs"], bias["vds"], bias["vsb"], ut, w_um, l_um))
        values["ib"] = 1e-4 * values["id"]
        found.append(values)
    quantities = {key: np.array([values[key] for values in found]) for key in characterise.QUANTITIES}
    return {
        "model": model,
        "corner": corner,
        "lengths_um": np.array([shape[0] for shape in shapes], float),
        "widths_um": np.array([shape[1] for shape in shapes], float),
        "rejected": characterise.forward_biased(quantities),
        "bias": bias,
        "quantities": quantities,
        "run": "build/ngspice/devices/run-1",
    }
