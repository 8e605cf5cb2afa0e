import os
import shutil
import tomllib

import pytest

from amesize.devices import ngspice
from amesize.devices.ngspice import NgspiceError
from amesize.sizing import estimate
from amesize.sizing.record import RecordError, load
from conftest import CASES

DIVIDER = (CASES / "estimate" / "divider.spice").read_text()
# the drawn array, all its fingers in one device, held where it carries 10 mA
ARRAY_DECK = (CASES / "estimate" / "array_at_10ma.spice").read_text()


@pytest.fixture
def limits(repo):
    return repo / "signoff" / "ldo.limits.toml"


@pytest.fixture
def drawn(repo):
    return load(repo / "designs" / "ldo_10ma.toml").passdev


@pytest.fixture
def standins(cases):
    return cases / "estimate"


def linear_finger(gates, fingers=672):
    """One finger whose current falls linearly with its gate, so that `fingers` of them carry 10 mA at gates[corner]."""
    def current(kit, passdev, corner, runs, vsd, vgate):
        return 10000 / fingers * (corner["vdd"] - vgate) / (corner["vdd"] - gates[corner["name"]])
    return current


# headroom
@pytest.mark.parametrize("gate, per_row", [(0.351, 56), (0.349, 58)])
def test_headroom_limit(monkeypatch, drawn, limits, gate, per_row):
    corners = estimate.headroom_corners(limits)
    gates = {corner["name"]: 0.55 for corner in corners} | {"ss_cold": gate}
    monkeypatch.setattr(estimate, "finger_current_ua", linear_finger(gates))
    currents = estimate.headroom_currents("sky130A", drawn, corners, None)
    assert estimate.fingers_per_row(currents, 12) == per_row


def test_headroom_corners_from_limits(limits):
    names = [corner["name"] for corner in estimate.headroom_corners(limits)]
    assert names == ["ss_hot", "ss_cold", "sf_hot", "fs_cold"]


@pytest.mark.parametrize("first", [True, False])
def test_worst_corner_either_end(first):
    gates = {"ss_hot": 0.52, "sf_hot": 0.48, "fs_cold": 0.59}
    currents = {"ss_hot": 23.0, "sf_hot": 20.9, "fs_cold": 32.0}
    if first:
        gates, currents = {"ss_cold": 0.405} | gates, {"ss_cold": 16.45} | currents
    else:
        gates, currents = gates | {"ss_cold": 0.405}, currents | {"ss_cold": 16.45}
    assert estimate.lowest_gate(gates) == ("ss_cold", 0.405)
    # 10 mA over 16.45 uA is 607.9 fingers, 51 a row of 12
    assert estimate.fingers_per_row(currents, 12) == 52


@pytest.mark.slow
def test_gate_against_array(repo, drawn, limits, tmp_path):
    corner = estimate.corner_conditions(limits, "ss_cold")
    fingers = drawn.rows * drawn.fingers_per_row
    found = estimate.gate_v("sky130A", drawn, corner, fingers, tmp_path)
    deck = ARRAY_DECK.format(lib=estimate.kit_lib("sky130A"), process=corner["process"], temp=corner["temp"],
                             vin=corner["vdd"], vd=corner["vdd"] - estimate.HEADROOM_VSD_V, name=corner["name"],
                             w=drawn.finger_w_um, l=drawn.l_um, fingers=fingers)
    array = ngspice.run(deck, ["array_gate_v", "array_current_a"], tmp_path)
    assert array["array_current_a"] == pytest.approx(0.01, rel=1e-3)
    assert found == pytest.approx(array["array_gate_v"], abs=0.005)


# no-load leakage
@pytest.mark.parametrize("leakage, passes", [(26.99, True), (27.0, False), (27.01, False), (float("nan"), False)])
def test_leakage_limit(leakage, passes):
    if passes:
        estimate.check_leakage(leakage, 0.093)
    else:
        with pytest.raises(RecordError, match="no-load pass current"):
            estimate.check_leakage(leakage, 0.093)


def test_leakage_at_push_vsg(monkeypatch, drawn, limits):
    seen = []

    def finger(kit, passdev, corner, runs, vsd, vgate):
        seen.append((vsd, vgate))
        return 0.02

    monkeypatch.setattr(estimate, "finger_current_ua", finger)
    corner = estimate.corner_conditions(limits, "ff_hot_rhigh")
    assert estimate.leakage_ua("sky130A", drawn, corner, 672, 0.05, None) == pytest.approx(13.44)
    assert seen == [(0.6, pytest.approx(1.75))]


def test_push_vsg_sign(repo, standins, limits, tmp_path):
    corner = estimate.corner_conditions(limits, "ff_hot_rhigh")
    vsg = estimate.push_vsg_v("sky130A", corner, tmp_path, standins / "ldo_held_gate.spice", repo / "cells" / "ldo_pass.spice")
    assert vsg == pytest.approx(0.093, abs=1e-6)


def test_push_vsg_needs_pg(repo, standins, limits, tmp_path):
    corner = estimate.corner_conditions(limits, "ff_hot_rhigh")
    with pytest.raises(NgspiceError, match="xdut.pg"):
        estimate.push_vsg_v("sky130A", corner, tmp_path, standins / "ldo_no_pg.spice", repo / "cells" / "ldo_pass.spice")


@pytest.mark.parametrize("missing", ["regulator", "pass"])
def test_push_vsg_netlist_missing(repo, standins, limits, tmp_path, missing):
    corner = estimate.corner_conditions(limits, "ff_hot_rhigh")
    regulator, pass_netlist = standins / "ldo_held_gate.spice", repo / "cells" / "ldo_pass.spice"
    if missing == "regulator":
        regulator = tmp_path / "ldo.spice"
    else:
        pass_netlist = tmp_path / "ldo_pass.spice"
    with pytest.raises(RecordError, match=f"no such {missing}"):
        estimate.push_vsg_v("sky130A", corner, tmp_path / "runs", regulator, pass_netlist)
    assert not (tmp_path / "runs").exists()


def test_push_deck_drives_gate_up(limits):
    corner = estimate.corner_conditions(limits, "ff_hot_rhigh")
    lines = estimate.push_deck(["* models"], corner, "ldo.spice", "ldo_pass.spice").splitlines()
    for line in ("VIN vin 0 1.8", "IBIAS vin ibias 1u", "VREF vref 0 0", "XDUT vin 0 vout vout vref ibias ldo",
                 ".option gminsteps=0", ".temp 100"):
        assert line in lines


def test_passive_corner_swapped(limits):
    lines = estimate.model_lines("sky130A", estimate.corner_conditions(limits, "ff_hot_rhigh"))
    text = "\n".join(lines)
    assert "parameters_fet_ff.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert "_nom" not in text and "typical" not in text
    assert estimate.model_lines("sky130A", estimate.corner_conditions(limits, "sf_hot")) == [
        f".lib {estimate.kit_lib('sky130A')} sf"]


# corners and the kit
def test_corner_from_limits(cases):
    corner = estimate.corner_conditions(cases / "limits" / "sf_hot.toml", "sf_hot")
    assert corner == {"name": "sf_hot", "process": "sf", "vdd": 1.5, "temp": 85}


def test_deck_uses_corner(cases):
    corner = estimate.corner_conditions(cases / "limits" / "sf_hot.toml", "sf_hot")
    passdev = load(cases / "records" / "good.toml").passdev
    lines = estimate.finger_deck("models.lib", corner, passdev, 0.16, 0.15).splitlines()
    assert ".lib models.lib sf" in lines
    assert ".temp 85" in lines
    assert "VIN vin 0 1.5" in lines
    assert "VD drain 0 1.34" in lines
    assert "VG gate 0 0.15" in lines
    assert "XM1 drain gate vin vin sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1" in lines
    # 10 mA over 672 fingers
    lines = estimate.gate_deck("models.lib", corner, passdev, 10000 / 672, 0.2).splitlines()
    assert "VD drain 0 1.3" in lines
    assert "meas dc gate_v when i(VD)=1.488095238e-05" in lines


@pytest.mark.parametrize("limits_file, message", [
    ("no_leak_corner.toml", "no corner named 'ff_hot_rhigh'"),
    ("no_low_vin.toml", "no corner at VIN 1.4 V"),
])
def test_corner_missing(repo, standins, tmp_path, limits_file, message):
    draft = tmp_path / "ldo_10ma.toml"
    shutil.copy(repo / "designs" / "ldo_10ma.toml", draft)
    before = draft.read_text()
    with pytest.raises(RecordError, match=message):
        estimate.estimate(draft, standins / limits_file, tmp_path / "runs", standins / "ldo_held_gate.spice")
    assert draft.read_text() == before
    assert not (tmp_path / "runs").exists()


def test_limits_file_missing(tmp_path):
    with pytest.raises(RecordError, match="no such limits file"):
        estimate.read_corners(tmp_path / "ldo.limits.toml")


def test_kit_nokit_refused(repo, standins, drawn, limits, tmp_path):
    corner = estimate.corner_conditions(limits, "ff_hot_rhigh")
    with pytest.raises(RecordError, match="kit 'nokit' is not installed"):
        estimate.finger_current_ua("nokit", drawn, corner, tmp_path, 0.6, 1.8)
    with pytest.raises(RecordError, match="kit 'nokit' is not installed"):
        estimate.push_vsg_v("nokit", corner, tmp_path, standins / "ldo_held_gate.spice", repo / "cells" / "ldo_pass.spice")


@pytest.mark.parametrize("printed, message", [
    ("push_vsg_v = 0.0x93", "has no number"),
    ("push_vsg = 0.093", "printed no push_vsg_v"),
])
def test_garbled_ngspice_output(repo, standins, limits, tmp_path, monkeypatch, printed, message):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho '{printed}'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    corner = estimate.corner_conditions(limits, "ff_hot_rhigh")
    with pytest.raises(NgspiceError, match=message):
        estimate.push_vsg_v("sky130A", corner, tmp_path / "runs", standins / "ldo_held_gate.spice", repo / "cells" / "ldo_pass.spice")


# the record
def stub_runs(monkeypatch, push_vsg):
    gates = {"ss_hot": 0.52, "ss_cold": 0.401, "sf_hot": 0.48, "fs_cold": 0.59}
    conducting = linear_finger(gates, fingers=8)

    def finger(kit, passdev, corner, runs, vsd, vgate):
        if corner["name"] == "ff_hot_rhigh":
            return 0.5 + 10 * (corner["vdd"] - vgate)
        return conducting(kit, passdev, corner, runs, vsd, vgate)

    monkeypatch.setattr(estimate, "finger_current_ua", finger)
    monkeypatch.setattr(estimate, "gate_v", lambda kit, passdev, corner, fingers, runs: gates[corner["name"]])
    monkeypatch.setattr(estimate, "push_vsg_v", lambda kit, corner, runs, regulator, pass_netlist: push_vsg)
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-45")


def test_record_keeps_other_tables(repo, standins, limits, tmp_path, monkeypatch):
    stub_runs(monkeypatch, 0.05)
    draft = tmp_path / "ldo_10ma.toml"
    shutil.copy(standins / "regulator_record.toml", draft)
    before = draft.read_text()
    rec = estimate.estimate(draft, limits, tmp_path / "runs", standins / "ldo_held_gate.spice")

    # 8 fingers carry 10 mA at a gate of 0.401 V at ss_cold, so 2 rows of 4
    assert (rec.passdev.rows, rec.passdev.fingers_per_row) == (2, 4)
    assert rec.estimate["worst_corner"] == "ss_cold"
    assert rec.estimate["lowest_gate_v"] == 0.401
    assert rec.estimate["push_vsg_v"] == 0.05
    assert rec.estimate["leakage_push_ua"] == pytest.approx(8)
    after = draft.read_text()
    assert after.split("\n[pass]\n")[0] == before.split("\n[pass]\n")[0]
    assert after.split("# regulator, written by hand\n")[1] == before.split("# regulator, written by hand\n")[1]
    old, new = tomllib.loads(before), tomllib.loads(after)
    assert {key: old[key] for key in old if key != "pass"} == {key: new[key] for key in new if key != "pass"}
    assert "corner" not in new["pass"]["estimate"]


def test_record_leakage_refused(repo, standins, limits, tmp_path, monkeypatch):
    # at VSG 0.3 V each of the 8 stand-in fingers carries 3.5 uA
    stub_runs(monkeypatch, 0.3)
    draft = tmp_path / "ldo_10ma.toml"
    shutil.copy(standins / "regulator_record.toml", draft)
    before = draft.read_text()
    with pytest.raises(RecordError, match="28 uA at ff_hot_rhigh, VSG 300 mV"):
        estimate.estimate(draft, limits, tmp_path / "runs", standins / "ldo_held_gate.spice")
    assert draft.read_text() == before


def test_record_inline_pass_refused(standins):
    text = (standins / "inline_pass.toml").read_text()
    passdev = load(standins / "inline_pass.toml").passdev
    with pytest.raises(RecordError, match="not written as a table of its own"):
        estimate.record_text(text, passdev, 6, {"run": "test"})


# runner
def test_runner_reads_figure(tmp_path):
    assert ngspice.run(DIVIDER, ["v_mid"], tmp_path) == {"v_mid": pytest.approx(0.5)}
    assert len(list(tmp_path.iterdir())) == 1


def test_runner_error_line(tmp_path):
    deck = DIVIDER.replace("R2 mid 0 1k", "M1 mid top 0 0 nomodel w=1u l=1u")
    with pytest.raises(NgspiceError, match="could not find a valid modelname"):
        ngspice.run(deck, ["v_mid"], tmp_path)


def test_runner_missing_figure(tmp_path):
    with pytest.raises(NgspiceError, match="printed no v_top"):
        ngspice.run(DIVIDER, ["v_mid", "v_top"], tmp_path)


def test_runner_unknown_vector(tmp_path):
    with pytest.raises(NgspiceError, match="not available"):
        ngspice.run(DIVIDER.replace("print v_mid", "print v_mid v_top"), ["v_mid"], tmp_path)


def test_runner_kit_nokit(tmp_path):
    lib = tmp_path / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = DIVIDER.replace("V1 top 0 1", f".lib {lib} tt\nV1 top 0 1")
    with pytest.raises(NgspiceError, match="(?i)could not find library file"):
        ngspice.run(deck, ["v_mid"], tmp_path)


def test_runner_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="ngspice is not on PATH"):
        ngspice.run(DIVIDER, ["v_mid"], tmp_path)


@pytest.mark.parametrize("text, message", [
    ("v_mid = nan", "not finite"),
    ("v_mid = inf", "not finite"),
    ("v_mid = 0.5V", "has no number"),
    ("v_mid = 0.5\nv_mid = 0.5", "printed twice"),
    ("v_top = 0.5", "printed no v_mid"),
])
def test_parse_refuses(text, message):
    with pytest.raises(NgspiceError, match=message):
        ngspice.parse(text, ["v_mid"])
