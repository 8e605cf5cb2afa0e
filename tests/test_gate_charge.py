import math
import re

import numpy as np
import pytest

from amesize.devices import ngspice
from amesize.measure import tran
from amesize.sizing import estimate
from amesize.verify import gate_charge as gc
from amesize.verify.operating_point import operating_point


def pulse(time, centre, width, height):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def synthetic(first=60e-6, second=20e-6):
    time = np.linspace(0, tran.RUN_END_S, 55001)
    pull = 5e-6 + pulse(time, 5.3e-6, 50e-9, first) + pulse(time, 5.8e-6, 50e-9, second)
    push = 5e-6 + pulse(time, 30.5e-6, 80e-9, 40e-6)
    vout = 1.2 - pulse(time, 5.25e-6, 100e-9, 0.3) + pulse(time, 30.6e-6, 100e-9, 0.4)
    return {"time": time, "vout": vout, "vpg": np.full_like(time, 1.0), "i_push": push, "i_pull": pull,
            "i_sre": np.zeros_like(time), "i_cm": np.zeros_like(time)}


def test_peaks_times_and_charge():
    found = gc.figures(synthetic())
    assert found["peak_pull_ua"] == pytest.approx(60, rel=1e-3)
    assert found["peak_pull_at_ns"] == pytest.approx(300, abs=1.5)
    assert found["peak_push_ua"] == pytest.approx(40, rel=1e-3)
    assert found["peak_push_at_ns"] == pytest.approx(500, abs=1.5)
    assert found["lowest_at_ns"] == pytest.approx(250, abs=1.5)
    assert found["highest_at_ns"] == pytest.approx(600, abs=1.5)
    # each Gaussian carries height * width * sqrt(2 pi)
    rise = -(60e-6 + 20e-6) * 50e-9 * math.sqrt(2 * math.pi)
    fall = 40e-6 * 80e-9 * math.sqrt(2 * math.pi)
    assert found["charge_rise_pc"] == pytest.approx(rise * 1e12, rel=1e-3)
    assert found["charge_fall_pc"] == pytest.approx(fall * 1e12, rel=1e-3)


@pytest.mark.parametrize("first, second", [(60e-6, 20e-6), (20e-6, 60e-6)])
def test_the_larger_pull_wins_in_either_order(first, second):
    assert gc.figures(synthetic(first, second))["peak_pull_ua"] == pytest.approx(60, rel=1e-3)


@pytest.mark.parametrize("spoil", ["nan", "short", "backwards"])
def test_garbled_waveforms_fail(spoil):
    columns = synthetic()
    if spoil == "nan":
        columns["i_pull"][100] = math.nan
    elif spoil == "short":
        columns["vout"] = columns["vout"][:-1]
    else:
        columns["time"][200] = columns["time"][199]
    with pytest.raises(gc.GateError):
        gc.figures(columns)


def test_a_window_without_points_fails():
    columns = {name: values[:4000] for name, values in synthetic().items()}
    with pytest.raises(gc.GateError, match="fewer than two points"):
        gc.figures(columns)


@pytest.mark.parametrize("value, misses", [(49.99, True), (50.0, False), (50.01, False)])
def test_peak_target_just_past(value, misses):
    found = {"peak_pull_ua": value, "peak_push_ua": 80.0}
    assert gc.below_target(found) == (["peak_pull_ua"] if misses else [])


@pytest.mark.parametrize("value, over", [(0.0499, False), (0.05, False), (0.0501, True)])
def test_rest_target_just_past(value, over):
    assert gc.rest_over_target(value) is over


def test_rest_current_needs_its_branch():
    with pytest.raises(gc.GateError, match="i_mx"):
        gc.rest_current_ua({"i_m25": 0.15})


def mim_capacitance_f(repo, runs):
    line = next(line for line in (repo / "cells" / "ldo.spice").read_text().splitlines() if line.startswith("XCM "))
    sizes = dict(word.split("=") for word in line.split()[4:])
    deck = "\n".join([
        "* Cm alone", f".lib {estimate.kit_lib('sky130A')} tt", f"X1 a 0 sky130_fd_pr__cap_mim_m3_1 w={sizes['w']} l={sizes['l']}",
        "V1 a 0 dc 0 ac 1", ".control", "ac lin 1 1meg 1meg", "let c_f = imag(-i(v1)) / (2 * pi * 1e6)", "print c_f",
        ".endc", ".end",
    ]) + "\n"
    return ngspice.run(deck, ["c_f"], runs)["c_f"]


@pytest.mark.slow
def test_gate_charge_against_the_pass_array_and_cm(repo, tmp_path):
    # tt, VIN 1.6 V, 0 pF: the charge the driver and the enhancement put on the gate over the rising
    # step, against the pass array's gate charge at both ends plus Cm times the change of VG - VOUT
    corner = estimate.corner_conditions(repo / "signoff" / "ldo.limits.toml", "tt")
    found = gc.measure(corner, 1.6, 0.0, tmp_path / "tran", cells=repo / "cells")
    start, loaded = found["start"], found["loaded"]
    passed = (gc.pass_charge_pc(corner, 1.6, loaded["vpg"], loaded["vout"], tmp_path / "op", repo / "cells")
              - gc.pass_charge_pc(corner, 1.6, start["vpg"], start["vout"], tmp_path / "op", repo / "cells"))
    cm = mim_capacitance_f(repo, tmp_path / "cm")
    hand = passed + cm * ((loaded["vpg"] - loaded["vout"]) - (start["vpg"] - start["vout"])) * 1e12
    assert hand < 0
    assert found["charge_rise_pc"] == pytest.approx(hand, rel=0.2)


@pytest.mark.slow
def test_rest_current_against_the_supply_without_the_enhancement(repo, tmp_path):
    # tt, VIN 1.6 V, no load: the sensor branch against the change of the quiescent current when the
    # enhancement is cut out of a copy (M25 removed, MX's gate on its source). A first version also
    # counted M25's 0.15 uA, which the loop takes off M8 instead, and this test failed it.
    point = operating_point(0.0, cells=repo / "cells")
    cut = tmp_path / "cells"
    cut.mkdir()
    (cut / "ldo_pass.spice").write_text((repo / "cells" / "ldo_pass.spice").read_text())
    text = (repo / "cells" / "ldo.spice").read_text()
    text = re.sub(r"^XM25 .*$", "", text, flags=re.M)
    text = re.sub(r"^XMX (\S+) (\S+) (\S+) (\S+)", r"XMX \1 \3 \3 \4", text, flags=re.M)
    (cut / "ldo.spice").write_text(text)
    without = operating_point(0.0, cells=cut)
    assert gc.rest_current_ua(point) == pytest.approx(point["iq_ua"] - without["iq_ua"], rel=0.2)
