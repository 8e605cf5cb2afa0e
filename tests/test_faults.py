import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

FAULTS = Path(__file__).resolve().parent / "faults"


def tracked_copy(repo, target):
    files = subprocess.run(["git", "ls-files"], cwd=repo, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        source = repo / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)


def wiring_in(copy):
    """Lay out, extract and read the wiring of ldo_pass in a copy of the project."""
    steps = [
        [sys.executable, "-m", "amesize.cli", "layout", "designs/ldo_10ma.toml", "--out", "build/gds"],
        ["signoff", "extract", "signoff/ldo.toml", "ldo_pass"],
    ]
    for command in steps:
        done = subprocess.run(command, cwd=copy, capture_output=True, text=True, env=_env(copy))
        assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout}\n{done.stderr}"
    return subprocess.run(
        [sys.executable, "-m", "amesize.cli", "wiring", "build/extracted/ldo_pass.spice"],
        cwd=copy, capture_output=True, text=True, env=_env(copy),
    )


def _env(copy):
    return {**os.environ, "PYTHONPATH": str(copy)}


@pytest.mark.slow
def test_one_contact_per_column_is_caught(repo, tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    clean = tmp_path / "clean"
    tracked_copy(repo, clean)
    reading = wiring_in(clean)
    assert reading.returncode == 0, reading.stderr

    faulty = tmp_path / "faulty"
    tracked_copy(repo, faulty)
    patch = FAULTS / "one_contact_per_column.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=faulty, check=True, capture_output=True)
    reading = wiring_in(faulty)
    assert reading.returncode == 1
    assert "over the 2 ohm budget" in reading.stderr


def body_rejections(copy, runs):
    """Share of a pfet finger's points over 1 nA that the body-current check rejects, in a copy."""
    script = (
        "import json, sys\n"
        "from amesize.devices import characterise\n"
        "corner = {'name': 'tt', 'process': 'tt', 'vdd': 1.6, 'temp': 27.0}\n"
        "table = characterise.characterise('sky130A', corner, 'pfet_01v8_lvt', [(1, 5)], sys.argv[1], vds=(0.6,), vsb=(0.8,))\n"
        "conducting = table['quantities']['id'][0] > 1e-9\n"
        "print(json.dumps([int(conducting.sum()), int(table['rejected'][0][conducting].sum())]))\n"
    )
    return script_in(copy, script, runs)


def script_in(copy, script, *arguments):
    """Run a Python script in a copy of the project and return what it prints as JSON."""
    done = subprocess.run([sys.executable, "-c", script, *map(str, arguments)], cwd=copy, capture_output=True, text=True, env=_env(copy))
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


@pytest.mark.slow
def test_body_below_source_is_caught(repo, tmp_path):
    clean = tmp_path / "clean"
    tracked_copy(repo, clean)
    conducting, rejected = body_rejections(clean, tmp_path / "runs-clean")
    assert conducting > 20 and rejected == 0

    faulty = tmp_path / "faulty"
    tracked_copy(repo, faulty)
    patch = FAULTS / "body_below_source.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=faulty, check=True, capture_output=True)
    conducting, rejected = body_rejections(faulty, tmp_path / "runs-faulty")
    assert conducting > 20 and rejected == conducting


def replay_departures(copy, runs):
    """Departures of the committed fit of one pfet finger at ff_hot_rhigh, replayed in a copy."""
    script = (
        "import json, sys\n"
        "from amesize.devices import characterise\n"
        "from amesize.model import fit\n"
        "from amesize.sizing import estimate\n"
        "corner = estimate.read_corners('signoff/ldo.limits.toml')['ff_hot_rhigh']\n"
        "table = characterise.characterise('sky130A', corner, 'pfet_01v8_lvt', [(0.5, 4)], sys.argv[1])\n"
        "print(json.dumps(fit.replay_table(fit.load('models/lvt_fit.json'), table)))\n"
    )
    return script_in(copy, script, runs)


@pytest.mark.slow
def test_theta_square_squared_is_caught(repo, tmp_path):
    clean = tmp_path / "clean"
    tracked_copy(repo, clean)
    assert replay_departures(clean, tmp_path / "runs-clean") == []

    faulty = tmp_path / "faulty"
    tracked_copy(repo, faulty)
    patch = FAULTS / "theta_square_squared.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=faulty, check=True, capture_output=True)
    found = replay_departures(faulty, tmp_path / "runs-faulty")
    assert found and all(line.startswith("pfet_01v8_lvt L 0.5 um, W 4 um at ff_hot_rhigh: ") for line in found)


def test_half_active_feedback_cap_changes_only_ca_by_half(repo, tmp_path):
    # the patch of the faults check, applied to a copy; the rebuilt netlist is read line by line
    copy = tmp_path / "copy"
    tracked_copy(repo, copy)
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / "half_active_feedback_cap.patch")], cwd=copy, check=True,
                   capture_output=True)
    done = subprocess.run([sys.executable, "-m", "amesize.cli", "netlist", "designs/ldo_10ma.toml"], cwd=copy,
                          capture_output=True, text=True, env=_env(copy))
    assert done.returncode == 0, done.stderr
    for cell in ("ldo_pass.spice", "ldo.spice"):
        clean = (repo / "cells" / cell).read_text().splitlines()
        planted = (copy / "cells" / cell).read_text().splitlines()
        assert len(clean) == len(planted)
        changed = [(a, b) for a, b in zip(clean, planted) if a != b]
        if cell == "ldo_pass.spice":
            assert changed == []
            continue
        assert len(changed) == 1
        (before, after), = changed
        assert before.startswith("XCA VSENSE X ") and after.startswith("XCA VSENSE X ")

        def area(line):
            sizes = dict(word.split("=") for word in line.split()[4:])
            return float(sizes["w"]) * float(sizes["l"])

        assert area(after) == pytest.approx(area(before) / 2)
