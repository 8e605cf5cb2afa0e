import copy
import json
import os
import subprocess
import sys

import pytest

from amesize.devices import characterise
from amesize.model import fit
from amesize.sizing import estimate
from conftest import REPO

pytestmark = pytest.mark.slow

# the sets whose refit moved most between kernels before the fit was staged
MOVED = {
    ("nfet_01v8_lvt", "ff_cold"): [(0.35, 2.0), (1.0, 4.0)],
    ("pfet_01v8_lvt", "ff_hot_rhigh"): [(0.5, 4.0)],
}
SECOND_KERNEL = "Sandybridge"

REFIT = """
import json, sys
from amesize.devices import characterise
from amesize.model import fit
table = characterise.load(sys.argv[1], sys.argv[2], sys.argv[3])
entries = [fit.fit_geometry(table, index) for index in range(len(table["lengths_um"]))]
print(json.dumps({"kernel": fit.made_with()["openblas_kernel"], "sets": entries}))
"""


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    corners = estimate.read_corners(REPO / "signoff" / "ldo.limits.toml")
    folder = tmp_path_factory.mktemp("devices")
    runs = tmp_path_factory.mktemp("runs")
    for (model, corner), shapes in MOVED.items():
        characterise.save(characterise.characterise("sky130A", corners[corner], model, shapes, runs), folder)
    return folder


@pytest.fixture(scope="module")
def committed():
    return fit.load(REPO / "models" / "lvt_fit.json")


def refit(tables, model, corner, kernel=None):
    """The sets of one table fitted in a process of their own, under the machine's kernel or the one named."""
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    if kernel:
        environment["OPENBLAS_CORETYPE"] = kernel
    done = subprocess.run(
        [sys.executable, "-c", REFIT, str(tables), model, corner],
        capture_output=True, text=True, env=environment, cwd=REPO, timeout=600,
    )
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


@pytest.fixture(scope="module")
def refits(tables):
    return {
        (model, corner, kernel): refit(tables, model, corner, kernel)
        for model, corner in MOVED for kernel in (None, SECOND_KERNEL)
    }


# replay of the committed file on fresh tables
@pytest.mark.parametrize("model, corner", MOVED)
def test_replay_of_the_committed_fit(committed, tables, model, corner):
    assert fit.replay_table(committed, characterise.load(tables, model, corner)) == []


@pytest.mark.parametrize("name, factor, shift", [("vt0_v", 1.0, 1e-3), ("is_a", 1.001, 0.0), ("cox_f_um2", 1.001, 0.0)])
def test_replay_catches_a_moved_committed_parameter(committed, tables, name, factor, shift):
    data = copy.deepcopy(committed.data)
    key = ("nfet_01v8_lvt", "ff_cold", 1.0, 4.0)
    (entry,) = [entry for entry in data["sets"] if (entry["model"], entry["corner"], entry["l_um"], entry["w_um"]) == key]
    entry["params"][name] = entry["params"][name] * factor + shift
    found = fit.replay_table(fit.Fits(data), characterise.load(tables, "nfet_01v8_lvt", "ff_cold"))
    assert found and all(line.startswith("nfet_01v8_lvt L 1 um, W 4 um at ff_cold: ") for line in found)


# refits under two kernels
def test_second_kernel_is_another(refits):
    for model, corner in MOVED:
        own, second = refits[(model, corner, None)]["kernel"], refits[(model, corner, SECOND_KERNEL)]["kernel"]
        assert second == SECOND_KERNEL
        assert own != second


@pytest.mark.parametrize("model, corner", MOVED)
@pytest.mark.parametrize("kernel", [None, SECOND_KERNEL])
def test_refit_holds_the_committed_figures(committed, refits, model, corner, kernel):
    rebuilt = fit.Fits({"sets": refits[(model, corner, kernel)]["sets"]})
    chosen = fit.Fits({"sets": [committed.sets[key] for key in rebuilt.sets]})
    lines, changed = fit.compare_sets(chosen, rebuilt, fit.REFIT_TOLERANCE)
    assert (lines, changed) == ([], [])


@pytest.mark.parametrize("model, corner", MOVED)
def test_refits_under_two_kernels_agree(refits, model, corner):
    own = fit.Fits({"sets": refits[(model, corner, None)]["sets"]})
    second = fit.Fits({"sets": refits[(model, corner, SECOND_KERNEL)]["sets"]})
    assert fit.compare_sets(own, second, fit.REFIT_TOLERANCE) == ([], [])
