import math
import tomllib

import numpy as np
import pytest

from amesize.devices import ngspice
from amesize.measure import tran
from amesize.sizing import estimate
from amesize.verify import step_estimate as se
from conftest import CASES

VALUES = {"enhancement_ua": 20.0, "turn_on_mv": 40.0, "no_load_ua": 25.0, "cm_pf": 8.0}


def test_cm_side():
    assert se.cm_side(8.0) == pytest.approx(63.246, rel=1e-4)
    with pytest.raises(se.EstimateError):
        se.cm_side(0.0)


def test_deck_carries_the_values():
    corner = {"name": "tt", "process": "tt", "vdd": 1.6, "temp": 27.0}
    text = se.deck(["* models"], corner, 1.6, VALUES)
    assert "Imin VOUT 0 dc 2.5e-05" in text
    assert "XCM VOUT PG sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25" in text
    assert "tanh((V(LAG) - 0.04) / 0.005)" in text and "2e-05 * 0.5" in text


@pytest.mark.parametrize("broken", [{"cm_pf": math.nan}, {"no_load_ua": -1.0}, {"turn_on_mv": None}])
def test_garbled_values_fail(broken):
    values = dict(VALUES)
    for key, value in broken.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    corner = {"name": "tt", "process": "tt", "vdd": 1.6, "temp": 27.0}
    with pytest.raises((se.EstimateError, TypeError)):
        se.deck(["* models"], corner, 1.6, values)


@pytest.mark.parametrize("under, over, load, ok", [
    (200.0, 150.0, 25.0, True), (200.01, 150.0, 25.0, False), (150.0, 200.01, 25.0, False),
    (150.0, 150.0, 33.4, True), (150.0, 150.0, 33.5, False),
])
def test_within_just_past(under, over, load, ok):
    found = {"undershoot_mv": under, "overshoot_mv": over, "settled": True}
    assert se.within(found, dict(VALUES, no_load_ua=load)) is ok


def test_a_run_that_does_not_settle_is_not_within():
    assert not se.within({"settled": False, "outcome": "does not settle"}, VALUES)
    with pytest.raises(se.EstimateError, match="undershoot_mv is missing or not finite"):
        se.within({"undershoot_mv": math.nan, "overshoot_mv": 1.0, "settled": True}, VALUES)
    with pytest.raises(se.EstimateError, match="overshoot_mv is missing or not finite"):
        se.within({"undershoot_mv": 1.0, "settled": True}, VALUES)


OUTPUTS = tomllib.loads((CASES / "step_estimate" / "outputs.toml").read_text())


@pytest.mark.parametrize("case", OUTPUTS)
def test_outcome_of_a_run(case):
    ohm, ripple_mv, expected = (OUTPUTS[case][key] for key in ("ohm", "ripple_mv", "outcome"))
    time = np.arange(round(tran.RUN_END_S / tran.MAX_STEP_S) + 1) * tran.MAX_STEP_S
    iload = tran.schedule(time)
    vout = 1.2 - ohm * iload + ripple_mv * 0.5e-3 * np.sin(2 * np.pi * time / 200e-9)
    found = se.outcome({"time": time, "vout": vout, "iload": iload})
    if expected == "settled":
        assert found == {"undershoot_mv": pytest.approx(ohm * 10), "overshoot_mv": pytest.approx(ohm * 10), "settled": True}
    else:
        # a run without deviations carries none, so no number can stand in for them
        assert found == {"settled": False, "outcome": expected}


def test_report_says_why_a_run_has_no_deviations():
    results = [(("ff_hot", 1.4, VALUES), {"settled": False, "outcome": "runs away"}),
               (("ss_cold", 1.8, VALUES), {"settled": False, "outcome": "does not settle"})]
    lines = se.report(results, "a run", "no commit").splitlines()
    assert lines[-2].endswith("| runs away | runs away | no |")
    assert lines[-1].endswith("| does not settle | does not settle | no |")


def test_grid_is_every_combination():
    assert len(se.grid()) == math.prod(len(values) for values in se.GRID.values())


def pass_table(repo, corner, vdd, runs):
    """id and gate-terminal charge of the pass array over VG at a few VOUT, one ngspice run."""
    deck = (CASES / "step_estimate" / "pass_table.spice").read_text().format(
        models="\n".join(estimate.model_lines("sky130A", corner)), temp=f"{corner['temp']:g}",
        cells=repo / "cells", vdd=vdd)
    folder, _ = ngspice.execute(deck, runs)
    data = np.loadtxt(folder / "table.dat", skiprows=1)
    vg_points = round(1.4 / 0.002) + 1
    return data[:, 0].reshape(-1, vg_points), data[:, 1].reshape(-1, vg_points), data[:, 2].reshape(-1, vg_points)


@pytest.mark.slow
def test_undershoot_with_no_driver_against_charge_conservation(repo, tmp_path):
    # With the linear part limited to 0.1 uA and no enhancement, the driver moves at most 0.1 pC in
    # the 1 us ramp, against about 7 pC on the gate node, so the gate node's charge, the pass array's
    # plus Cm's, is held to about 1.5%. Where that charge and a pass current of 10 mA plus the minimum load meet gives the
    # output at the end of the ramp, which is the lowest point.
    corner = estimate.corner_conditions(repo / "signoff" / "ldo.limits.toml", "tt")
    values = dict(VALUES, enhancement_ua=0.0)
    # the output does not settle between the steps with so weak a driver, so the waveform is read here
    columns = se.waveform(corner, 1.6, values, tmp_path / "est", repo / "cells", linear_limit_ua=0.1)
    time, vout = columns["time"], columns["vout"]
    before = vout[time < tran.RISE_START_S][-1]
    ramp = (time >= tran.RISE_START_S) & (time <= tran.RISE_END_S + 0.5e-6)
    simulated_mv = (before - vout[ramp].min()) * 1e3
    vg, current, charge = pass_table(repo, corner, 1.6, tmp_path / "table")
    vouts = np.arange(0.2, 1.2 + 1e-9, 0.025)[: vg.shape[0]]
    cm = 8e-12

    def gate_node_charge(row, target):
        # VG where the array carries the target current (current falls as VG rises)
        at = np.interp(target, current[row][::-1], vg[row][::-1])
        return np.interp(at, vg[row], charge[row]) + cm * (at - vouts[row])

    start = gate_node_charge(len(vouts) - 1, values["no_load_ua"] * 1e-6)
    loaded = [gate_node_charge(row, tran.LOAD_A + values["no_load_ua"] * 1e-6) for row in range(len(vouts))]
    order = np.argsort(loaded)
    low = float(np.interp(start, np.asarray(loaded)[order], vouts[order]))
    conserved_mv = (before - low) * 1e3
    assert simulated_mv == pytest.approx(conserved_mv, rel=0.15)
