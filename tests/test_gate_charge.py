import math

import numpy as np
import pytest

from amesize.devices import ngspice
from amesize.measure import tran
from amesize.sizing import estimate
from amesize.verify import gate_charge as gc
from amesize.verify import operating_point as op_module
from amesize.verify.operating_point import operating_point


def pulse(time, centre, width, height):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def synthetic(first=60e-6, second=20e-6):
    time = np.linspace(0, tran.RUN_END_S, 55001)
    pull = 5e-6 + pulse(time, 5.3e-6, 50e-9, first) + pulse(time, 5.8e-6, 50e-9, second)
    push = 5e-6 + pulse(time, 30.5e-6, 80e-9, 40e-6)
    vout = 1.2 - pulse(time, 5.25e-6, 100e-9, 0.3) + pulse(time, 30.6e-6, 100e-9, 0.4)
    zero = np.zeros_like(time)
    return {"time": time, "vout": vout, "vpg": np.full_like(time, 1.0), "i_push": push, "i_pull": pull,
            "i_sre": zero.copy(), "i_sre_push": zero.copy(), "i_sink": zero.copy(), "i_cm": zero.copy()}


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


def test_the_enhancement_counts_on_its_side_of_the_gate():
    # 30 uA more of pull from M25 in the rising step and 25 uA more of push from M26 in the falling one
    columns = synthetic()
    time = columns["time"]
    columns["i_sre"] = pulse(time, 5.3e-6, 50e-9, 30e-6)
    columns["i_sre_push"] = pulse(time, 30.5e-6, 80e-9, 25e-6)
    columns["i_sink"] = pulse(time, 30.6e-6, 40e-9, 300e-6)
    found = gc.figures(columns)
    assert found["peak_pull_ua"] == pytest.approx(90, rel=1e-3)
    assert found["peak_push_ua"] == pytest.approx(65, rel=1e-3)
    assert found["peak_sre_pull_ua"] == pytest.approx(30, rel=1e-3)
    assert found["peak_sre_push_ua"] == pytest.approx(25, rel=1e-3)
    assert found["peak_sink_ua"] == pytest.approx(300, rel=1e-3)
    # the sink acts on VOUT, not on the gate, so the charge is that of the four gate devices
    rise = -(60e-6 + 20e-6 + 30e-6) * 50e-9 * math.sqrt(2 * math.pi)
    fall = (40e-6 + 25e-6) * 80e-9 * math.sqrt(2 * math.pi)
    assert found["charge_rise_pc"] == pytest.approx(rise * 1e12, rel=1e-3)
    assert found["charge_fall_pc"] == pytest.approx(fall * 1e12, rel=1e-3)


@pytest.mark.parametrize("first, second", [(60e-6, 20e-6), (20e-6, 60e-6)])
def test_the_larger_pull_wins_in_either_order(first, second):
    assert gc.figures(synthetic(first, second))["peak_pull_ua"] == pytest.approx(60, rel=1e-3)


@pytest.mark.parametrize("spoil, message", [
    ("nan", "i_pull is missing points or not finite"),
    ("short", "vout is missing points or not finite"),
    ("backwards", "does not rise"),
    ("time nan", "time column is not finite"),
    ("no column", "no column i_sink"),
])
def test_garbled_waveforms_fail(spoil, message):
    columns = synthetic()
    if spoil == "nan":
        columns["i_pull"][100] = math.nan
    elif spoil == "short":
        columns["vout"] = columns["vout"][:-1]
    elif spoil == "backwards":
        columns["time"][200] = columns["time"][199]
    elif spoil == "time nan":
        columns["time"][20000] = math.nan
    else:
        del columns["i_sink"]
    with pytest.raises(gc.GateError, match=message):
        gc.figures(columns)


@pytest.mark.parametrize("start_s, passes", [(tran.RISE_START_S - 1.5e-9, True), (tran.RISE_START_S - 0.5e-9, False)])
def test_a_run_without_a_point_before_the_rise_fails(start_s, passes):
    # the gate's and the output's voltages at the start are read at the last point before the rise, 1 ns
    # before it on this grid
    columns = synthetic()
    keep = columns["time"] >= start_s
    columns = {name: values[keep] for name, values in columns.items()}
    if passes:
        assert gc.figures(columns)["start"]["vout"] == pytest.approx(columns["vout"][0])
    else:
        with pytest.raises(gc.GateError, match="no point before the rising ramp"):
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


def rest_point(**change):
    point = {f"i_{name}": 0.01 * (index + 1) for index, name in enumerate(gc.REST_BRANCHES)}
    point.update(change)
    return point


def test_rest_current_sums_its_branches():
    expected = sum(0.01 * (index + 1) for index in range(len(gc.REST_BRANCHES)))
    assert gc.rest_current_ua(rest_point(i_m25=5.0)) == pytest.approx(expected)


@pytest.mark.parametrize("change", [{"i_mx": None}, {"i_mxnd": math.nan}, {"i_moc": -0.2}])
def test_rest_current_needs_each_branch(change):
    point = rest_point()
    for key, value in change.items():
        if value is None:
            del point[key]
        else:
            point[key] = value
    with pytest.raises(gc.GateError, match=next(iter(change))):
        gc.rest_current_ua(point)


@pytest.mark.parametrize("rows, worst", [
    ([("a", 0.04), ("b", 0.31)], "b"),
    ([("b", 0.31), ("a", 0.04)], "b"),
    ([("a", 0.2), ("b", 0.2)], "a"),
])
def test_greatest_rest_in_either_order(rows, worst):
    assert gc.greatest_rest(rows)[0] == worst


@pytest.mark.parametrize("rows", [[], [("a", 0.1), ("b", math.nan)], [("a", math.nan), ("b", 0.1)]])
def test_greatest_rest_refuses_no_or_garbled_rows(rows):
    with pytest.raises(gc.GateError):
        gc.greatest_rest(rows)


def test_rest_deck_needs_the_enhancement(cases):
    corner = {"name": "tt", "temp": 27}
    with pytest.raises(gc.GateError, match="XMXD"):
        gc.rest_deck([], corner, 1.6, cells=cases / "gate_charge" / "no_enhancement")


def test_devices_take_their_kind_from_the_model(repo, cases):
    kinds = dict(op_module.devices(repo / "cells"))
    assert (kinds["M7"], kinds["M8"], kinds["MXD"], kinds["MXND"]) == ("pfet", "nfet", "pfet", "nfet")
    with pytest.raises(op_module.OperatingPointError, match="XM8 is not a device of"):
        op_module.devices(cases / "gate_charge" / "other_model")


def mim_capacitance_f(repo, cases, runs):
    line = next(line for line in (repo / "cells" / "ldo.spice").read_text().splitlines() if line.startswith("XCM "))
    sizes = dict(word.split("=") for word in line.split()[4:])
    deck = (cases / "gate_charge" / "cm_alone.spice").read_text().format(lib=estimate.kit_lib("sky130A"), **sizes)
    return ngspice.run(deck, ["c_f"], runs)["c_f"]


@pytest.mark.slow
def test_gate_charge_against_the_pass_array_and_cm(repo, cases, tmp_path):
    # tt, VIN 1.6 V, 0 pF: the charge the driver and the enhancement put on the gate over the rising
    # step, against the pass array's gate charge from an operating point at each end plus Cm times
    # the change of VG - VOUT
    corner = estimate.corner_conditions(repo / "signoff" / "ldo.limits.toml", "tt")
    found = gc.measure(corner, 1.6, 0.0, tmp_path / "tran", cells=repo / "cells")
    start, loaded = found["start"], found["loaded"]
    passed = (gc.pass_charge_pc(corner, 1.6, loaded["vpg"], loaded["vout"], tmp_path / "op", repo / "cells")
              - gc.pass_charge_pc(corner, 1.6, start["vpg"], start["vout"], tmp_path / "op", repo / "cells"))
    cm = mim_capacitance_f(repo, cases, tmp_path / "cm")
    from_operating_points = passed + cm * ((loaded["vpg"] - loaded["vout"]) - (start["vpg"] - start["vout"])) * 1e12
    assert from_operating_points < 0
    assert found["charge_rise_pc"] == pytest.approx(from_operating_points, rel=0.2)


# the enhancement's own nodes; a line of cells/ldo.spice that touches one of them is the enhancement's
ENHANCEMENT_NODES = {"SX", "SN", "BX", "PL", "SXN", "SP", "BXN", "PH"}


@pytest.mark.slow
def test_rest_current_against_the_supply_without_the_enhancement(repo, tmp_path, monkeypatch):
    # tt, VIN 1.6 V, no load: the sum of the enhancement's branches against the change of the
    # quiescent current when every device on one of the enhancement's nodes is cut out of a copy.
    # A first version, on the one-stage record, also counted M25's 0.15 uA, which the loop takes off
    # M8 instead, and this test failed it.
    point = operating_point(0.0, cells=repo / "cells")
    cut = tmp_path / "cells"
    cut.mkdir()
    (cut / "ldo_pass.spice").write_text((repo / "cells" / "ldo_pass.spice").read_text())
    kept = [line for line in (repo / "cells" / "ldo.spice").read_text().splitlines()
            if not (line.startswith("X") and ENHANCEMENT_NODES & set(line.split()[1:5]))]
    (cut / "ldo.spice").write_text("\n".join(kept) + "\n")
    assert not any(line.startswith(("XMX ", "XM25 ", "XM26 ", "XMOC ")) for line in kept)
    monkeypatch.setattr(op_module, "NODES", tuple(node for node in op_module.NODES if node not in ENHANCEMENT_NODES))
    without = operating_point(0.0, cells=cut)
    assert gc.rest_current_ua(point) == pytest.approx(point["iq_ua"] - without["iq_ua"], rel=0.2)


def ratio(line):
    sizes = dict(word.split("=") for word in line.split()[6:])
    return float(sizes["w"]) * float(sizes["mult"]) / float(sizes["l"])


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss: miss:rest_current_mirror_ratios, the first-order mirror ratios "
                   "give 1.58 uA against 2.57 uA simulated at tt; MOC's drain at VOUT against its diode's 0.29 V "
                   "carries about twice its W/L share")
def test_rest_current_against_first_order_mirror_ratios(repo):
    # tt, VIN 1.6 V, no load, first order in the netlist's W/L: IBIAS (1 uA in MB1) mirrored into the
    # pull side's bias MXB and, through MB2 and the PMOS diode MB3, into the push side's bias MXNB;
    # each sensor and MOC at its bias diode's gate voltage carries its W/L share of the diode's
    # current, and the switch M26 is off. Narrow devices and DIBL take the simulated sum away from this
    # first-order figure, so it is held within 40%, which still catches a factor of 2.
    lines = {line.split()[0][1:]: line for line in (repo / "cells" / "ldo.spice").read_text().splitlines()
             if line.startswith("XM")}
    r = {name: ratio(line) for name, line in lines.items()}
    ibias = 1.0
    pull_bias = ibias * r["MXB"] / r["MB1"]
    push_bias = ibias * r["MB2"] / r["MB1"] * r["MXNB"] / r["MB3"]
    first_order = (pull_bias * (1 + r["MX"] / r["MXD"])
                   + push_bias * (1 + (r["MXN"] + r["MOC"]) / r["MXND"]))
    point = operating_point(0.0, cells=repo / "cells")
    assert gc.rest_current_ua(point) == pytest.approx(first_order, rel=0.4)
