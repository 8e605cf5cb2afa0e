import argparse
import shutil
import subprocess
import sys

import pytest

from amesize.layout.tech.rules import SHEET_OHM
from amesize.verify import wiring
from amesize.verify.wiring import Reading, WiringError

R1, R2, R3, R4, R5 = 0.3, 0.2, 0.6, 0.1, 0.5


def netlist(cases, name):
    return cases / "wiring" / name


def run_stage(argv):
    parser = argparse.ArgumentParser()
    wiring.add_arguments(parser)
    return wiring.run(parser.parse_args(argv))


@pytest.mark.parametrize("name", ["two_fingers.spice", "two_fingers_swapped.spice", "dummy.spice"])
def test_two_fingers_in_closed_form(cases, name):
    reading = wiring.read(netlist(cases, name), "two_fingers")
    # each finger draws I/2: R1 carries I, R2..R5 carry I/2 each, and the figure is the mean drop over I
    assert reading.devices == 2
    assert reading.vin_ohm == pytest.approx(R1 + (R2 + R3) / 4, rel=1e-9)
    assert reading.vout_ohm == pytest.approx((R4 + R5) / 4, rel=1e-9)


def test_run_within_budget(cases):
    assert run_stage([str(netlist(cases, "two_fingers.spice")), "--cell", "two_fingers"]) == 0


def test_budget():
    assert Reading(devices=2, vin_ohm=1.5, vout_ohm=0.5).passes()
    assert not Reading(devices=2, vin_ohm=1.5, vout_ohm=0.501).passes()


@pytest.mark.parametrize("name, cell, message", [
    ("does_not_exist.spice", "two_fingers", r"no such netlist"),
    ("two_fingers.spice", "nosuch", r"no subcircuit 'nosuch'"),
    ("garbled_value.spice", "two_fingers", r":5: '1x2' is not a number"),
    ("unexpected_element.spice", "two_fingers", r"unexpected element 'L1'"),
    ("capacitance_only.spice", "two_fingers", r"no wiring resistors"),
    ("no_vout.spice", "two_fingers", r"no port VOUT"),
    ("floating_source.spice", "two_fingers", r"end s2 is joined to neither VIN nor VOUT"),
    ("zero_ohm.spice", "two_fingers", r"zero-ohm resistor between n1 and s2"),
    ("negative.spice", "two_fingers", r"resistance -0.6"),
    ("no_wiring_on_vout.spice", "two_fingers", r"no wiring resistor on the net of VOUT"),
    ("finger_cell.spice", "two_fingers", r":9: 'pass_finger' is not a MOS device"),
])
def test_refused(cases, name, cell, message):
    path = netlist(cases, name)
    with pytest.raises(WiringError, match=message):
        wiring.read(path, cell)
    assert run_stage([str(path), "--cell", cell]) == 1


@pytest.mark.slow
def test_strap_against_extraction(repo):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the strap cells cannot be extracted")
    extracted = repo / "build" / "extracted"
    for cell in ("strap_short", "strap_long"):
        (extracted / f"{cell}.spice").unlink(missing_ok=True)

    # build and extract both cells
    commands = [
        [sys.executable, "tests/cases/strap/strap_cell.py", "build/tests/strap"],
        ["signoff", "extract", "tests/cases/strap/strap.toml", "strap_short", "strap_long"],
    ]
    for command in commands:
        done = subprocess.run(command, cwd=repo, capture_output=True, text=True)
        assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}"

    short = wiring.read(extracted / "strap_short.spice", "strap_short")
    long = wiring.read(extracted / "strap_long.spice", "strap_long")

    # 50 um more of a 1 um wide met3 strap is 50 squares
    assert long.vin_ohm - short.vin_ohm == pytest.approx(SHEET_OHM["met3"] * 50, rel=0.02)
    assert long.vout_ohm == pytest.approx(short.vout_ohm, rel=1e-6)
