import os
import shutil
from pathlib import Path

import pytest

from amesize.devices import ngspice
from amesize.devices.ngspice import NgspiceError
from amesize.sizing import estimate
from amesize.sizing.record import RecordError, load

DIVIDER = """\
* divider
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
.control
op
let v_mid = v(mid)
print v_mid
.endc
.end
"""


@pytest.fixture
def committed(repo):
    return load(repo / "designs" / "ldo_10ma.toml")


# record against a hand calculation
def test_width_carries_load(committed):
    passdev, figures = committed.passdev, committed.estimate
    load_ua = figures["load_ma"] * 1000
    per_um = figures["current_per_um_ua"]
    assert passdev.total_w_um * per_um >= load_ua
    assert (passdev.rows - 1) * passdev.fingers_per_row * passdev.finger_w_um * per_um < load_ua
    assert passdev.rows * (passdev.fingers_per_row - 2) * passdev.finger_w_um * per_um < load_ua


def test_finger_current_is_width_times_density(committed):
    figures = committed.estimate
    assert figures["finger_current_ua"] == pytest.approx(figures["current_per_um_ua"] * committed.passdev.finger_w_um, rel=1e-3)


def test_record_conditions(committed, repo):
    figures = committed.estimate
    corner = estimate.corner_conditions(repo / "signoff" / "ldo.limits.toml")
    assert figures["corner"] == estimate.CORNER == "sf_hot"
    assert figures["vin_v"] == corner["vdd"]
    assert (figures["vsd_v"], figures["vgate_v"], figures["load_ma"]) == (estimate.VSD_V, estimate.VGATE_V, estimate.LOAD_MA)
    assert figures["run"].startswith("amesize size --estimate designs/ldo_10ma.toml with ngspice-")


@pytest.mark.slow
def test_rerun_matches_record(committed, repo, tmp_path):
    draft = tmp_path / "ldo_10ma.toml"
    shutil.copy(committed.path, draft)
    fresh = estimate.estimate(draft, repo / "signoff" / "ldo.limits.toml", tmp_path / "runs")
    for key in ("finger_current_ua", "leakage_vsg0_ua", "leakage_vsg60mv_ua"):
        assert fresh.estimate[key] == pytest.approx(committed.estimate[key], rel=0.01), key
    assert fresh.passdev == committed.passdev


# no-load leakage rule
def test_leakage_against_plan_figure(committed):
    # the plan measured 2.0 nA/um for L 1 um in 5 um fingers at ff, 100 C, VSG 0 and VSD 0.6 V
    figures = committed.estimate
    assert figures["leakage_corner"] == estimate.LEAK_CORNER == "ff_hot_rhigh"
    per_um_na = figures["leakage_vsg0_ua"] / committed.passdev.total_w_um * 1000
    assert per_um_na == pytest.approx(2.0, rel=0.1)


def test_leakage_sense(committed):
    figures = committed.estimate
    assert figures["leakage_vsg0_ua"] < figures["leakage_vsg60mv_ua"] < figures["noload_pass_ua"]


@pytest.mark.parametrize("leakage, passes", [(15.99, True), (16.0, False), (16.01, False)])
def test_leakage_limit(leakage, passes):
    if passes:
        estimate.check_leakage(leakage)
    else:
        with pytest.raises(RecordError, match="no-load pass current"):
            estimate.check_leakage(leakage)


def test_leakage_nan_refused():
    with pytest.raises(RecordError):
        estimate.check_leakage(float("nan"))


# corner from the limits file
def test_corner_from_limits(cases):
    corner = estimate.corner_conditions(cases / "limits" / "sf_hot.toml")
    assert corner == {"name": "sf_hot", "process": "sf", "vdd": 1.5, "temp": 85}


def test_deck_uses_corner(cases):
    corner = estimate.corner_conditions(cases / "limits" / "sf_hot.toml")
    deck = estimate.finger_deck("models.lib", corner, load(cases / "records" / "good.toml").passdev)
    lines = deck.splitlines()
    assert ".lib models.lib sf" in lines
    assert ".temp 85" in lines
    assert "VIN vin 0 1.5" in lines
    assert "VD drain 0 1.34" in lines
    assert "VG gate 0 0.15" in lines
    assert "XM1 drain gate vin vin sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1" in lines


def test_corner_missing(cases, tmp_path):
    draft = tmp_path / "ldo_10ma.toml"
    shutil.copy(cases / "records" / "good.toml", draft)
    before = draft.read_text()
    with pytest.raises(RecordError, match="no corner named 'sf_hot'"):
        estimate.estimate(draft, cases / "limits" / "no_sf_hot.toml", tmp_path / "runs")
    assert draft.read_text() == before
    assert not (tmp_path / "runs").exists()


def test_limits_file_missing(tmp_path):
    with pytest.raises(RecordError, match="no such limits file"):
        estimate.corner_conditions(tmp_path / "ldo.limits.toml")


@pytest.mark.parametrize("finger_ua, rows, per_row", [(30.30702, 8, 42), (100, 8, 14), (125, 8, 10), (10000, 8, 2)])
def test_fingers_per_row(finger_ua, rows, per_row):
    assert estimate.fingers_per_row(finger_ua, rows) == per_row


def test_kit_nokit_refused(committed, repo, tmp_path):
    corner = estimate.corner_conditions(repo / "signoff" / "ldo.limits.toml")
    with pytest.raises(RecordError, match="kit 'nokit' is not installed"):
        estimate.finger_current_ua("nokit", committed.passdev, corner, tmp_path)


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
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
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
