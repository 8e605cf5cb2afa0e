import numpy as np
import pytest
from scipy.optimize import brentq

from amesize.devices import characterise, ngspice
from amesize.model import ekv, fit
from amesize.sizing import estimate, record
from amesize.sizing.record import RecordError
from conftest import CASES, REPO

LIMITS = REPO / "signoff" / "ldo.limits.toml"
RECORD = REPO / "designs" / "ldo_10ma.toml"

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def fits():
    return fit.load(REPO / "models" / "lvt_fit.json")


@pytest.fixture(scope="module")
def corners():
    return estimate.read_corners(LIMITS)


def finger_op(runs, corner, model, l_um, w_um, vgs, vds, vsb=0.0):
    """ngspice operating point of one finger, in the device's own sense."""
    sign = characterise.polarity(model)
    deck = (CASES / "devices" / "finger_op.spice").read_text().format(
        model=model, corner=corner["name"], lib=estimate.kit_lib("sky130A"), process=corner["process"], temp=corner["temp"],
        vg=sign * vgs, vd=sign * vds, vb=-sign * vsb, drain_sign=-sign, w_um=w_um, l_um=l_um,
    )
    return ngspice.run(deck, ["drain_a", "gm_s", "cgg_f"], runs)


# one point each, against the weak-inversion closed form and ngspice
def test_weak_inversion_gm_over_id_is_one_over_n_ut(fits):
    device = fits.device("nfet_01v8_lvt", "tt", 1, 5, rejected_too=True)
    found = device.small_signal(device.params["vt0_v"] - 0.35, 0.6)
    ut = ekv.thermal_voltage(27)
    assert found["gm"] / found["id"] == pytest.approx(1 / (device.params["n"] * ut), rel=0.02)


def test_strong_inversion_current_against_ngspice(fits, corners, tmp_path):
    device = fits.device("nfet_01v8_lvt", "tt", 1, 5, rejected_too=True)
    simulated = finger_op(tmp_path, corners["tt"], "nfet_01v8_lvt", 1, 5, vgs=1.0, vds=0.6)
    assert fit.agrees(device.current(1.0, 0.6), simulated["drain_a"])


# second simulation: the pass device at its drawn finger
@pytest.mark.parametrize("quantity", ["id", "gm", "cgg"])
def test_pass_finger_against_ngspice(repo, fits, corners, quantity, tmp_path):
    passdev = record.load(RECORD).passdev
    device = fits.device(passdev.device, "tt", passdev.l_um, passdev.finger_w_um, rejected_too=True)
    simulated = finger_op(tmp_path, corners["tt"], passdev.device, passdev.l_um, passdev.finger_w_um, vgs=0.8, vds=0.2)
    predicted = {**device.small_signal(0.8, 0.2), **device.capacitances(0.8, 0.2)}
    measured = {"id": simulated["drain_a"], "gm": simulated["gm_s"], "cgg": simulated["cgg_f"]}
    assert fit.agrees(predicted[quantity], measured[quantity])


# leakage at the drawn finger width (design review R2)
@pytest.mark.parametrize("vsg", [0.0, 0.06])
def test_pass_leakage_at_drawn_width(repo, fits, corners, vsg, tmp_path):
    passdev = record.load(RECORD).passdev
    device = fits.device(passdev.device, "ff_hot_rhigh", passdev.l_um, passdev.finger_w_um, rejected_too=True)
    simulated = finger_op(tmp_path, corners["ff_hot_rhigh"], passdev.device, passdev.l_um, passdev.finger_w_um, vgs=vsg, vds=0.6)
    assert fit.agrees(device.current(vsg, 0.6), simulated["drain_a"])


def test_seven_micron_fit_misses_one_micron_leakage(corners, tmp_path):
    corner = corners["ff_hot_rhigh"]
    table = characterise.characterise("sky130A", corner, "pfet_01v8_lvt", [(1, 7)], tmp_path)
    wide = fit.DeviceFit(fit.fit_geometry(table, 0))
    simulated = finger_op(tmp_path, corner, "pfet_01v8_lvt", 1, 1, vgs=0.0, vds=0.6)
    predicted = wide.current(0.0, 0.6) / 7
    assert not fit.agrees(predicted, simulated["drain_a"])
    with pytest.raises(fit.FitError, match="no fit of pfet_01v8_lvt L 1 um, W 1 um"):
        fit.Fits(fit.document(record.load(RECORD), [wide.entry])).device("pfet_01v8_lvt", "ff_hot_rhigh", 1, 1)


# body bias: the input pair with its n-well at VIN
def input_pair_source(runs, corner, vin, finger_a, vref=0.6, drain_v=0.5):
    deck = (CASES / "devices" / "input_pair_finger.spice").read_text().format(
        lib=estimate.kit_lib("sky130A"), process=corner["process"], temp=corner["temp"],
        vin=vin, vref=vref, drain_v=drain_v, finger_a=finger_a,
    )
    return ngspice.run(deck, ["source_v"], runs)["source_v"]


@pytest.mark.parametrize("vin", [1.4, 1.8])
def test_input_pair_vsg_with_body_at_vin(fits, corners, vin, tmp_path):
    corner, finger_a, vref, drain_v = corners["ss_cold"], 0.26e-6, 0.6, 0.5
    device = fits.device("pfet_01v8_lvt", "ss_cold", 2, 10, rejected_too=True)
    simulated_vsg = input_pair_source(tmp_path, corner, vin, finger_a) - vref

    def excess(vsg):
        source = vref + vsg
        return float(device.current(vsg, source - drain_v, vin - source)) - finger_a

    lowest = max(0.1, vin - vref - device.vsb_range_v[1])
    assert brentq(excess, lowest, vin - vref - 0.01, xtol=1e-6) == pytest.approx(simulated_vsg, abs=0.010)


def test_body_at_vss_is_rejected(corners, tmp_path):
    table = characterise.characterise("sky130A", corners["ss_cold"], "pfet_01v8_lvt", [(2, 10)], tmp_path, vds=(0.6,), vsb=(-1.1,))
    conducting = table["quantities"]["id"][0] > 1e-9
    assert conducting.any()
    assert table["rejected"][0][conducting].all()


# failing runs
def test_process_missing_from_the_kit_fails(tmp_path):
    corner = {"name": "tt", "process": "nokit", "temp": 27.0, "vdd": 1.6}
    with pytest.raises(RecordError, match="no section 'nokit'"):
        characterise.characterise("sky130A", corner, "nfet_01v8_lvt", [(1, 5)], tmp_path, vds=(0.6,), vsb=(0.0,))


def test_ngspice_error_fails_the_characterisation(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "model_lines", lambda kit, corner: [f".include {tmp_path / 'missing.spice'}"])
    corner = {"name": "tt", "process": "tt", "temp": 27.0, "vdd": 1.6}
    with pytest.raises(ngspice.NgspiceError):
        characterise.characterise("sky130A", corner, "nfet_01v8_lvt", [(1, 5)], tmp_path, vds=(0.6,), vsb=(0.0,))


def test_every_drawn_width_has_a_fit_at_every_corner(repo, fits, corners):
    shapes = characterise.geometries(record.load(RECORD))
    for model, geometries in shapes.items():
        for name in corners:
            for l_um, w_um in geometries:
                assert fits.device(model, name, l_um, w_um, rejected_too=True).corner == name
    assert np.isclose(max(entry["vsb_range_v"][1] for entry in fits.data["sets"]), characterise.VSB_V[-1])
