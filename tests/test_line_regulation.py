import math

import pytest

from amesize.devices import ngspice
from amesize.sizing import estimate
from amesize.verify import line_regulation as lr
from conftest import CASES

NAMES = ["vout_low_v", "change_mv", "spread_mv", "points", "least_iq_ua"]
GOOD = ngspice.parse((CASES / "line_regulation" / "sweep_printout.txt").read_text(), NAMES)


def test_mv_per_v_and_sign():
    assert lr.figures(GOOD)["mv_per_v"] == pytest.approx(1.0)
    falling = lr.figures(GOOD | {"change_mv": -0.4})
    assert falling["mv_per_v"] == pytest.approx(-1.0)


@pytest.mark.parametrize("broken, message", [
    ({"change_mv": math.nan}, "not finite"),
    ({"points": 40}, "40 points"),
    ({"least_iq_ua": -3.0}, "false operating point"),
    ({"spread_mv": 0.1}, "less than the change"),
])
def test_garbled_sweeps_fail(broken, message):
    with pytest.raises(lr.LineError, match=message):
        lr.figures(GOOD | broken)


@pytest.mark.parametrize("least_iq_ua, passes", [(0.0, False), (0.001, True)])
def test_just_past_a_false_operating_point(least_iq_ua, passes):
    printed = GOOD | {"least_iq_ua": least_iq_ua}
    if passes:
        lr.figures(printed)
    else:
        with pytest.raises(lr.LineError, match="false operating point"):
            lr.figures(printed)


def test_missing_figure_fails():
    printed = dict(GOOD)
    del printed["spread_mv"]
    with pytest.raises(lr.LineError, match="spread_mv"):
        lr.figures(printed)


@pytest.mark.parametrize("value, over", [(9.999, False), (10.0, False), (10.001, True), (-10.001, True)])
def test_budget_just_past(value, over):
    results = {("tt", 0.0): {"mv_per_v": value}}
    assert lr.over_budget(results) == ([("tt", 0.0)] if over else [])


@pytest.mark.parametrize("first", [True, False])
def test_worst_in_either_order(first):
    small, large = (("tt", 0.0), {"mv_per_v": 0.5}), (("ss_cold", 0.01), {"mv_per_v": -2.0})
    results = dict([small, large] if first else [large, small])
    assert lr.worst(results)[0] == ("ss_cold", 0.01)


def test_no_figures_fail():
    with pytest.raises(lr.LineError):
        lr.worst({})


def test_sweep_walks_down_from_the_top():
    corner = {"name": "tt", "process": "tt", "vdd": 1.6, "temp": 27.0}
    lines = lr.sweep_deck(["* models"], corner, 0.01).splitlines()
    assert "dc vin 1.8 1.4 -0.01" in lines
    assert "Vin VIN 0 dc 1.8" in lines
    assert "Iload VOUT 0 dc 0.01" in lines


def test_missing_netlist_fails(repo, tmp_path):
    corner = estimate.corner_conditions(repo / "signoff" / "ldo.limits.toml", "tt")
    with pytest.raises(ngspice.NgspiceError):
        lr.measure(corner, 0.0, tmp_path / "runs", cells=tmp_path)


def op_vout(repo, vin, load_a, runs):
    deck = (CASES / "line_regulation" / "operating_point.spice").read_text().format(
        lib=estimate.kit_lib("sky130A"), options=lr.OPTIONS, cells=repo / "cells", vin=vin, load=load_a)
    return ngspice.run(deck, ["vout_mv"], runs)["vout_mv"]


@pytest.mark.slow
def test_sweep_against_two_operating_points(repo, tmp_path):
    # tt, 10 mA: two separate operating points at the ends of the VIN range against the sweep's figure;
    # the change is about +0.14 mV, so 20% catches a wrong sign or a factor of 2
    corner = estimate.corner_conditions(repo / "signoff" / "ldo.limits.toml", "tt")
    found = lr.measure(corner, 0.01, tmp_path / "sweep", cells=repo / "cells")
    low, high = (op_vout(repo, vin, 0.01, tmp_path / "op") for vin in (1.4, 1.8))
    from_operating_points = (high - low) / 0.4
    assert found["mv_per_v"] == pytest.approx(from_operating_points, rel=0.2)
    assert abs(found["mv_per_v"]) > 0.05
