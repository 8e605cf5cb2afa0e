import copy
import re
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from amesize.devices import characterise
from amesize.devices.characterise import CharacteriseError
from amesize.model import fit
from amesize.model.fit import FitError
from conftest import CASES, model_table

NFET = "nfet_01v8_lvt"
TT = {"name": "tt", "process": "tt", "vdd": 1.6, "temp": 27.0}
PARAMS = tomllib.loads((CASES / "devices" / "ekv_nfet_replay.toml").read_text())
SHAPES = [(1.0, 1.0), (1.0, 2.5)]
VGS = np.round(np.arange(37) * 0.05, 6)
VDS = (0.1, 0.3, 0.6, 1.2)
VSB = (0.0, 0.4, 0.8)
WHERE = "nfet_01v8_lvt L 1 um, W 1 um at tt"


def params_of(l_um, w_um):
    return dict(PARAMS, is_a=fit.SHEET_CURRENT_A[NFET] * w_um / l_um)


@pytest.fixture(scope="module")
def table():
    return model_table(NFET, TT, SHAPES, params_of, VGS, VDS, VSB)


@pytest.fixture(scope="module")
def committed(table):
    """The committed file for the stand-in table, as the fit writes it, with the true parameters."""
    sets = []
    for index, (l_um, w_um) in enumerate(SHAPES):
        found = fit.figures(params_of(l_um, w_um), fit.region(table, index))
        sets.append({
            "model": NFET, "corner": "tt", "l_um": l_um, "w_um": w_um, "temp_c": 27.0, "vsb_range_v": [0.0, 0.8],
            "vds_range_v": [0.0, 1.5], "params": params_of(l_um, w_um), **found,
        })
    return fit.Fits({"sets": sets})


def moved(fits, index, name, factor=1.0, shift=0.0):
    data = copy.deepcopy(fits.data)
    params = data["sets"][index]["params"]
    params[name] = params[name] * factor + shift
    return fit.Fits(data)


# replay
def test_replay_holds_the_committed_sets(committed, table):
    assert fit.replay_table(committed, table) == []


@pytest.mark.parametrize("name, factor, shift", [("vt0_v", 1.0, 1e-3), ("vt0_v", 1.0, -1e-3), ("is_a", 1.001, 0.0), ("cox_f_um2", 1.001, 0.0), ("cox_f_um2", 0.999, 0.0)])
def test_replay_catches_a_moved_parameter(committed, table, name, factor, shift):
    found = fit.replay_table(moved(committed, 0, name, factor, shift), table)
    assert found and all(line.startswith(WHERE + ":") for line in found)


def test_replay_catches_a_missing_point(committed, table):
    rejected = table["rejected"].copy()
    used = np.flatnonzero(fit.used_region(NFET, table["bias"], {key: values[1] for key, values in table["quantities"].items()}, rejected[1], 1.0, 2.5))
    rejected[1, used[5]] = True
    assert fit.replay_table(committed, dict(table, rejected=rejected)) == [
        f"nfet_01v8_lvt L 1 um, W 2.5 um at tt: {len(used) - 1} points in the used region against {len(used)} committed",
    ]


def test_replay_catches_a_changed_number(committed, table):
    quantities = {key: values.copy() for key, values in table["quantities"].items()}
    used = np.flatnonzero(fit.used_region(NFET, table["bias"], {key: values[0] for key, values in quantities.items()}, table["rejected"][0], 1.0, 1.0))
    quantities["gm"][0, used[40]] *= 1.02
    found = fit.replay_table(committed, dict(table, quantities=quantities))
    assert found and all(line.startswith(WHERE + ": ") and " gm error " in line for line in found)


def test_replay_of_a_set_not_committed_fails(committed, table):
    data = copy.deepcopy(committed.data)
    del data["sets"][1]
    assert fit.replay_table(fit.Fits(data), table) == ["nfet_01v8_lvt L 1 um, W 2.5 um at tt: no committed set"]


def test_replay_of_a_garbled_table_fails(table, tmp_path):
    characterise.save(table, tmp_path)
    arrays = dict(np.load(tmp_path / "nfet_01v8_lvt_tt.npz"))
    arrays["gm"][0, 3] = np.nan
    np.savez(tmp_path / "nfet_01v8_lvt_tt.npz", **arrays)
    with pytest.raises(CharacteriseError, match="column gm holds a value that is not finite"):
        characterise.load(tmp_path, NFET, "tt")


def test_replay_of_a_missing_table_fails(tmp_path, cases):
    rec = SimpleNamespace(passdev=SimpleNamespace(device="pfet_01v8_lvt", finger_w_um=5.0, l_um=1.0), regulator=None)
    with pytest.raises(CharacteriseError, match="no table for pfet_01v8_lvt at tt"):
        fit.replay(fit.Fits({"sets": []}), rec, cases / "limits" / "sf_hot.toml", tmp_path)


# departures of one set
def with_error(entry, quantity, statistic, value):
    entry = copy.deepcopy(entry)
    entry["errors"][quantity][statistic] = value
    return entry


REPLAY = dict.fromkeys(fit.FIGURES, fit.REPLAY_TOLERANCE)


@pytest.mark.parametrize("tolerances", [fit.REFIT_TOLERANCE, REPLAY], ids=["refit", "replay"])
@pytest.mark.parametrize("quantity", fit.FIGURES)
@pytest.mark.parametrize("statistic", fit.STATISTICS)
@pytest.mark.parametrize("sign", [1, -1])
def test_departure_just_past_the_tolerance(committed, tolerances, quantity, statistic, sign):
    entry = committed.sets[(NFET, "tt", 1.0, 1.0)]
    tolerance = tolerances[quantity]
    old = entry["errors"][quantity][statistic]
    inside = with_error(entry, quantity, statistic, old + sign * 0.99 * tolerance)
    outside = with_error(entry, quantity, statistic, old + sign * 1.01 * tolerance)
    assert fit.departures(WHERE, entry, inside, tolerances) == []
    assert fit.departures(WHERE, inside, entry, tolerances) == []
    for committed_entry, found in ((entry, outside), (outside, entry)):
        (line,) = fit.departures(WHERE, committed_entry, found, tolerances)
        assert line.startswith(f"{WHERE}: {statistic} {quantity} error {fit.percent(found['errors'][quantity][statistic], 3)}% against ")


def test_departure_of_an_error_that_is_not_a_number(committed):
    entry = committed.sets[(NFET, "tt", 1.0, 1.0)]
    assert len(fit.departures(WHERE, entry, with_error(entry, "id", "worst", float("nan")), fit.REFIT_TOLERANCE)) == 1


# a refit against the committed fit
def with_verdict(fits, index, worst_gm, accepted):
    data = copy.deepcopy(fits.data)
    data["sets"][index]["errors"]["gm"]["worst"] = worst_gm
    data["sets"][index]["accepted"] = accepted
    return fit.Fits(data)


def test_identical_refit(committed):
    assert fit.compare_sets(committed, committed, fit.REFIT_TOLERANCE) == ([], [])


@pytest.mark.parametrize("old, new", [(0.0999, 0.1001), (0.1001, 0.0999)])
def test_verdict_changed_near_the_limit_is_listed(committed, old, new):
    before = with_verdict(committed, 0, old, old <= fit.ERROR_LIMIT)
    after = with_verdict(committed, 0, new, new <= fit.ERROR_LIMIT)
    assert fit.compare_sets(before, after, fit.REFIT_TOLERANCE) == ([], [(NFET, "tt", 1.0, 1.0)])


def test_verdict_changed_away_from_the_limit_fails(committed):
    margin = fit.REFIT_TOLERANCE["gm"]
    before = with_verdict(committed, 0, fit.ERROR_LIMIT - 1.01 * margin, True)
    after = with_verdict(committed, 0, fit.ERROR_LIMIT - 0.5 * margin, False)
    lines, changed = fit.compare_sets(before, after, fit.REFIT_TOLERANCE)
    assert changed == []
    assert lines == [f"{WHERE}: kept False against True committed, with the committed worst errors away from the limit"]


def test_missing_and_new_sets(committed):
    data = copy.deepcopy(committed.data)
    data["sets"][1]["w_um"] = 4.0
    lines, _ = fit.compare_sets(committed, fit.Fits(data), fit.REFIT_TOLERANCE)
    assert lines == ["nfet_01v8_lvt L 1 um, W 2.5 um at tt: not refitted", "nfet_01v8_lvt L 1 um, W 4 um at tt: not in the committed fit"]


# the solver
def test_evaluation_limit_names_the_set(table, monkeypatch):
    monkeypatch.setattr(fit, "MAX_EVALUATIONS", 3)
    with pytest.raises(FitError, match=re.escape(f"{WHERE}: the least-squares (pull 10) stage stopped at its limit of 3 evaluations")):
        fit.fit_geometry(table, 0)


def test_unknown_kernel_refused():
    with pytest.raises(FitError, match="not Nokernel"):
        fit.check_kernel("Nokernel")


def test_made_with_names_the_versions_and_the_kernel():
    made = fit.made_with()
    assert made["numpy"] == np.__version__
    assert made["openblas_kernel"] and made["openblas_kernel"] != "none found"


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_largest_departure_picks_the_larger_in_either_order(committed, first, second):
    data = copy.deepcopy(committed.data)
    data["sets"][first]["errors"]["gm"]["median"] += 0.003
    data["sets"][second]["errors"]["gm"]["median"] -= 0.001
    largest = fit.largest_departures(committed, fit.Fits(data))
    change, where = largest[("gm", "median")]
    assert change == pytest.approx(0.003)
    assert where == fit.label(NFET, *SHAPES[first], "tt")
    assert largest[("id", "worst")][0] == 0.0


def test_report_names_the_run_and_lists_a_changed_verdict(committed):
    data = dict(committed.data, made_with={"numpy": "2.4.6", "scipy": "1.17.1", "openblas_kernel": "Sandybridge"})
    text = fit.report(data, "`amesize fit` at commit 0000000", 1.0, [(NFET, "tt", 1.0, 1.0)])
    assert "with numpy 2.4.6 and scipy 1.17.1 on the OpenBLAS Sandybridge kernel" in text
    assert "## Verdicts that differ from the committed fit" in text
    assert f"- {WHERE}: kept in the refit, worst id " in text
    assert "## Verdicts" not in fit.report(data, "`amesize fit` at commit 0000000", 1.0)
