"""The cases of the misses listed in signoff/pending; each fails until its row is dropped."""

import json
import re

import pytest

from amesize.sizing import estimate
from amesize.verify import gate_charge
from amesize.verify.operating_point import operating_point

# a target of our own: the dissertation's load-adaptive Gmb raises Gma's bias with the load
GMA_BIAS_GROWTH = 2.0
REST_TARGET_UA = 0.05


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss: miss:load_adaptive_gma, the bias of Gma is fixed")
def test_gma_bias_follows_the_load(repo):
    idle = operating_point(0.0, cells=repo / "cells")
    loaded = operating_point(10e-3, cells=repo / "cells")
    assert loaded["i_mgs"] >= GMA_BIAS_GROWTH * idle["i_mgs"]


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss: miss:sre_rest_current, 2.57 uA at tt against 50 nA")
def test_enhancement_rest_current_under_target(repo):
    point = operating_point(0.0, cells=repo / "cells")
    assert gate_charge.rest_current_ua(point) <= REST_TARGET_UA


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss: miss:enhancement_peak_current, 13.0 uA of pull and 47.2 uA of push "
                   "at ss_cold, VIN 1.8 V, 0 pF against 50 uA")
def test_enhancement_peak_currents_reach_target(repo, tmp_path):
    # the point of reports/gate_charge.md where the push side comes nearest the target
    corners = estimate.read_corners(repo / "signoff" / "ldo.limits.toml")
    found = gate_charge.measure(corners["ss_cold"], 1.8, 0.0, tmp_path, cells=repo / "cells")
    assert gate_charge.below_target(found) == []


@pytest.mark.parametrize("corner", [
    pytest.param("ff_cold", marks=pytest.mark.xfail(strict=True, reason="listed miss: miss:fit:ff_cold, 7 pfet sets rejected")),
    pytest.param("fs_cold", marks=pytest.mark.xfail(strict=True, reason="listed miss: miss:fit:fs_cold, 6 pfet sets rejected")),
    "tt",
])
def test_fit_accepts_every_set_at(repo, corner):
    sets = json.loads((repo / "models" / "lvt_fit.json").read_text())["sets"]
    found = [entry for entry in sets if entry["corner"] == corner]
    assert found
    assert [entry for entry in found if not entry["accepted"]] == []


# every listed miss of the pending list has its case, and every strict xfail names its row
MISS = re.compile(r"listed miss: (miss:[\w:]+)")


def pending_misses(repo):
    return {line.split()[0] for line in (repo / "signoff" / "pending").read_text().splitlines() if line.startswith("miss:")}


def strict_reasons(repo):
    """The text from each strict xfail to the end of its reason's first line, in every test file."""
    found = []
    for path in sorted((repo / "tests").glob("test_*.py")):
        text = path.read_text()
        found += [(path.name, text[match.end():match.end() + 200].split("\n")[0])
                  for match in re.finditer(r"xfail\(\s*strict=True", text)]
    return found


def test_every_miss_row_has_a_case(repo):
    named = {MISS.search(reason).group(1) for _, reason in strict_reasons(repo) if MISS.search(reason)}
    assert pending_misses(repo)
    assert sorted(pending_misses(repo) - named) == []


def test_every_strict_xfail_has_its_row(repo):
    reasons = strict_reasons(repo)
    assert reasons
    unnamed = [name for name, reason in reasons if not MISS.search(reason)]
    assert unnamed == []
    assert sorted({MISS.search(reason).group(1) for _, reason in reasons} - pending_misses(repo)) == []
