import copy
import json
import re
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from amesize.devices import characterise
from amesize.model import fit
from amesize.model.fit import FitError
from conftest import CASES, model_table

NFET = "nfet_01v8_lvt"
TT = {"name": "tt", "process": "tt", "vdd": 1.6, "temp": 27.0}
SS_HOT = {"name": "ss_hot", "process": "ss", "vdd": 1.4, "temp": 100.0}

# an nfet away from the fit's starting point, so the fit has to move
TRUE = tomllib.loads((CASES / "devices" / "ekv_nfet_fit.toml").read_text())
COX_F_UM2, COV_F_UM = 8e-15, 2e-16
L_UM = 1.0
WIDTHS_UM = (1.0, 2.5)

# coarser than characterise's grid, with about 140 points in the used region
VGS = np.round(np.arange(37) * 0.05, 6)
VDS = (0.1, 0.3, 0.6, 1.2)
VSB = (0.0, 0.4, 0.8)
RAISED_AT = {"vgs": 0.6, "vds": 0.3, "vsb": 0.4}


def true_params(w_um):
    return dict(TRUE, is_a=fit.SHEET_CURRENT_A[NFET] * w_um / L_UM, cox_f_um2=COX_F_UM2, cov_f_um=COV_F_UM)


def synthetic_table(corner):
    """A characterise table whose devices follow the model exactly."""
    shapes = [(L_UM, w_um) for w_um in WIDTHS_UM]
    return model_table(NFET, corner, shapes, lambda l_um, w_um: true_params(w_um), VGS, VDS, VSB)


def point(table, vgs, vds, vsb):
    (index,) = np.flatnonzero(np.isclose(table["bias"]["vgs"], vgs) & np.isclose(table["bias"]["vds"], vds) & np.isclose(table["bias"]["vsb"], vsb))
    return index


@pytest.fixture(scope="module")
def table():
    return synthetic_table(TT)


@pytest.fixture(scope="module")
def fitted(table):
    return [fit.fit_geometry(table, index) for index in range(len(WIDTHS_UM))]


@pytest.fixture(scope="module")
def raised():
    """The first geometry at ss_hot, with the simulated drain current raised at one point."""
    table = synthetic_table(SS_HOT)
    index = point(table, **RAISED_AT)
    quantities = {key: values[0] for key, values in table["quantities"].items()}
    assert fit.used_region(NFET, table["bias"], quantities, table["rejected"][0], L_UM, WIDTHS_UM[0])[index]
    # The worst-point stage spreads a lone deviation over its neighbours, so a 12% raise
    # here ends at 7.0% and is kept. A 30% raise ends at 15.6%.
    table["quantities"]["id"][0, index] *= 1.3
    return fit.fit_geometry(table, 0)


@pytest.fixture(scope="module")
def document(fitted, raised):
    return fit.document(SimpleNamespace(kit="sky130A"), [*fitted, raised])


def write_fit(folder, data):
    path = folder / "lvt_fit.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


# worst error and the limit
@pytest.mark.parametrize("errors, index, value", [
    ([0.3, 0.05, -0.02, 0.1], 0, 0.3),
    ([0.02, -0.05, 0.1, 0.3], 3, 0.3),
    ([0.01, -0.3, 0.2], 1, 0.3),
])
def test_worst(errors, index, value):
    assert fit.worst(errors) == (index, value)


@pytest.mark.parametrize("errors, message", [([], "no errors to judge"), ([0.01, np.nan, 0.02], "an error is not finite")])
def test_worst_without_finite_errors_fails(errors, message):
    with pytest.raises(FitError, match=message):
        fit.worst(errors)


@pytest.mark.parametrize("quantity", fit.JUDGED)
@pytest.mark.parametrize("error, kept", [(0.0999999, True), (0.1000001, False)])
def test_judge_at_the_limit(quantity, error, kept):
    errors = {"id": [0.02, -0.05], "gm": [0.03, 0.01], "gds": [0.4], "cgg": [0.2]}
    errors[quantity] = errors[quantity] + [-error]
    found, accepted = fit.judge(errors)
    assert accepted is kept
    assert found[quantity] == error


def test_judge_without_gm_fails():
    with pytest.raises(FitError, match="no gm errors to judge"):
        fit.judge({"id": [0.01]})


def test_relative_error():
    assert fit.relative_error([1.1e-6, 0.9e-6], [1e-6, 1e-6]) == pytest.approx([0.1, -0.1])
    with pytest.raises(FitError, match=re.escape("(3,) model values against (2,) simulated ones")):
        fit.relative_error([1, 2, 3], [1, 2])
    for simulated in ([1e-6, 0.0], [1e-6, -1e-9]):
        with pytest.raises(FitError, match="a simulated value is not positive"):
            fit.relative_error([1e-6, 1e-6], simulated)


def test_used_region():
    # inside, forward biased, inversion coefficient under 0.01 and over 30, VDS under 0.1 and at 1.5
    bias = {"vgs": np.full(6, 0.6), "vds": np.array([0.6, 0.6, 0.6, 0.6, 0.05, 1.5]), "vsb": np.zeros(6)}
    current = np.array([0.53e-6, 0.53e-6, 0.4e-8, 20e-6, 0.53e-6, 0.53e-6])
    quantities = {"id": current, "gm": 10 * current}
    rejected = np.array([False, True, False, False, False, False])
    assert fit.used_region(NFET, bias, quantities, rejected, 1.0, 1.0).tolist() == [True, False, False, False, False, True]


# fit on model data
def test_fit_recovers_the_model(table, fitted):
    for w_um, entry in zip(WIDTHS_UM, fitted):
        assert (entry["l_um"], entry["w_um"], entry["corner"], entry["temp_c"]) == (L_UM, w_um, "tt", 27.0)
        assert entry["accepted"]
        assert entry["points"] >= 100
        assert entry["vsb_range_v"] == [0.0, 0.8] and entry["vds_range_v"] == [0.0, fit.VDS_RANGE_V[1]]
        for quantity in ("id", "gm"):
            assert entry["errors"][quantity]["worst"] < 0.01, quantity
        assert entry["errors"]["gds"]["worst"] < 0.15
        assert entry["errors"]["cgg"]["worst"] < 0.03
        params = entry["params"]
        assert params["vt0_v"] == pytest.approx(TRUE["vt0_v"], abs=2e-3)
        assert params["is_a"] == pytest.approx(true_params(w_um)["is_a"], rel=0.02)
        assert params["cox_f_um2"] == pytest.approx(COX_F_UM2, rel=0.01)
        assert params["cov_f_um"] == pytest.approx(COV_F_UM, rel=0.01)


def test_fit_rejects_a_raised_point(raised):
    assert not raised["accepted"]
    assert raised["errors"]["id"]["worst"] > fit.ERROR_LIMIT
    assert raised["errors"]["id"]["at"] == pytest.approx(RAISED_AT)


def test_too_few_points_fails(table):
    quantities = {key: values[0] for key, values in table["quantities"].items()}
    used = np.flatnonzero(fit.used_region(NFET, table["bias"], quantities, table["rejected"][0], L_UM, WIDTHS_UM[0]))
    rejected = np.ones_like(table["rejected"])
    rejected[0, used[:99]] = False
    with pytest.raises(FitError, match="nfet_01v8_lvt L 1 um, W 1 um at tt: only 99 points in the used region"):
        fit.fit_geometry(dict(table, rejected=rejected), 0)


# fit file
def without_theta(data):
    del data["sets"][1]["params"]["theta"]


def with_value(value):
    def edit(data):
        data["sets"][1]["params"]["gamma"] = value
    return edit


BROKEN = {
    "garbled": ('{"sets": [', "not a readable fit"),
    "no parameter": (without_theta, "a fitted set has no params.theta"),
    "nan": (with_value(float("nan")), "the set of nfet_01v8_lvt at tt holds a value that is not a finite number"),
    "string": (with_value("0.4"), "the set of nfet_01v8_lvt at tt holds a value that is not a finite number"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_fit_file_fails(tmp_path, document, case):
    edit, message = BROKEN[case]
    if isinstance(edit, str):
        path = tmp_path / "lvt_fit.json"
        path.write_text(edit)
    else:
        data = copy.deepcopy(document)
        edit(data)
        path = write_fit(tmp_path, data)
    with pytest.raises(FitError, match=re.escape(message)):
        fit.load(path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(FitError, match="lvt_fit.json: no such fit"):
        fit.load(tmp_path / "lvt_fit.json")


# lookup
@pytest.fixture
def fits(tmp_path, document):
    return fit.load(write_fit(tmp_path, document))


def test_width_without_fit_refused(fits):
    with pytest.raises(FitError, match=re.escape("no fit of nfet_01v8_lvt L 1 um, W 2 um at tt (fitted widths: 1, 2.5)")):
        fits.device(NFET, "tt", 1, 2)
    with pytest.raises(FitError, match=re.escape("no fit of nfet_01v8_lvt L 0.5 um, W 1 um at tt (fitted widths: none)")):
        fits.device(NFET, "tt", 0.5, 1)
    with pytest.raises(FitError, match="no fit of nfet_01v8_lvt L 1 um, W 1 um at ff_hot"):
        fits.device(NFET, "ff_hot", 1, 1)


def test_rejected_set_refused(fits, raised):
    worst = ", ".join(f"{key} {100 * raised['errors'][key]['worst']:.2f}%" for key in fit.JUDGED)
    with pytest.raises(FitError, match=re.escape(f"L 1 um, W 1 um at ss_hot was rejected (worst {worst})")):
        fits.device(NFET, "ss_hot", 1, 1)
    device = fits.device(NFET, "ss_hot", 1, 1, rejected_too=True)
    assert (device.corner, device.accepted) == ("ss_hot", False)


@pytest.mark.parametrize("vsb", [0.0, 0.4, 0.8])
def test_current_inside_the_fitted_body_bias(table, fits, vsb):
    device = fits.device(NFET, "tt", 1, 2.5)
    simulated = table["quantities"]["id"][1, point(table, 0.6, 0.3, vsb)]
    assert device.current(0.6, 0.3, vsb, fingers=4) == pytest.approx(4 * simulated, rel=0.01)


@pytest.mark.parametrize("vsb", [-0.1, 0.9])
def test_current_outside_the_fitted_body_bias_refused(fits, vsb):
    device = fits.device(NFET, "tt", 1, 2.5)
    message = f"nfet_01v8_lvt L 1 um, W 2.5 um at tt: no fit at body bias VSB {vsb:g} to {vsb:g} V (fitted 0 to 0.8 V)"
    with pytest.raises(FitError, match=re.escape(message)):
        device.current(0.6, 0.3, vsb)
    with pytest.raises(FitError, match="no fit at body bias"):
        device.capacitances(0.6, 0.3, vsb)


# prediction against a simulation
@pytest.mark.parametrize(
    "predicted, simulated, agreed",
    [(1.0999, 1.0, True), (1.1001, 1.0, False), (0.9001, 1.0, True), (0.8999, 1.0, False), (2.0, 1.0, False), (1.0, 2.0, False)],
)
def test_agrees(predicted, simulated, agreed):
    assert fit.agrees(predicted, simulated) is agreed


@pytest.mark.parametrize("predicted, simulated", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0)])
def test_agrees_without_numbers_fails(predicted, simulated):
    with pytest.raises(FitError, match="cannot compare"):
        fit.agrees(predicted, simulated)


def test_current_above_the_fitted_vds_refused(fits):
    device = fits.device(NFET, "tt", 1, 2.5)
    with pytest.raises(FitError, match="no fit at VDS"):
        device.current(0.6, fit.VDS_RANGE_V[1] + 0.01)
