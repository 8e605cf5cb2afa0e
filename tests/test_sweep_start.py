import shutil
import subprocess

import pytest

from amesize.devices import ngspice
from amesize.measure import MeasureError, check_warm
from amesize.sizing import estimate
from amesize.verify import sweep_start
from amesize.verify.sweep_start import SweepStartError

# the one point where the fresh route left the curve when the figures were made
OFF_THE_CURVE = {"dc ss_cold 1.4 2"}

WARM = {"vout_min_v": 1.2, "vout_max_v": 1.21, "iq_max_ua": 40.0, "source_steps": 2}


def moved(figures, **steps):
    return {**figures, **{name: figures[name] + step for name, step in steps.items()}}


@pytest.fixture
def figures(repo):
    return sweep_start.read_figures(repo / sweep_start.FIGURES)


# bounds, a case each side and in both orders
@pytest.mark.parametrize("step", [9.9e-6, -9.9e-6])
def test_voltage_inside_the_bound(step):
    assert sweep_start.verdict(WARM, moved(WARM, vout_min_v=step)) == "same"


@pytest.mark.parametrize("step", [10.1e-6, -10.1e-6])
def test_voltage_just_past_the_bound(step):
    with pytest.raises(SweepStartError, match="gmin stepping was not run"):
        sweep_start.verdict(WARM, moved(WARM, vout_max_v=step))
    with pytest.raises(SweepStartError, match="gmin stepping was not run"):
        sweep_start.verdict(moved(WARM, vout_max_v=step), WARM)


@pytest.mark.parametrize("step, same", [(0.0299, True), (-0.0299, True), (0.0301, False), (-0.0301, False)])
def test_current_bound(step, same):
    # iq_max_ua is in uA, so 30 nA is 0.03
    if same:
        assert sweep_start.verdict(WARM, moved(WARM, iq_max_ua=step)) == "same"
    else:
        with pytest.raises(SweepStartError):
            sweep_start.verdict(WARM, moved(WARM, iq_max_ua=step))


def test_dropout_bound_in_millivolts():
    dropout = {"dropout_mv": 100.0, "vout_ref_v": 1.2, "vin_dropout_v": 1.3}
    assert sweep_start.verdict(dropout, moved(dropout, dropout_mv=0.0099)) == "same"
    with pytest.raises(SweepStartError):
        sweep_start.verdict(dropout, moved(dropout, dropout_mv=0.0101))


# a split decided by gmin stepping
def test_fresh_off_the_curve():
    fresh = moved(WARM, vout_min_v=-122e-6)
    assert sweep_start.verdict(WARM, fresh, moved(WARM, vout_min_v=3e-6)) == "fresh off the curve"


def test_warm_off_the_curve_fails():
    fresh = moved(WARM, vout_min_v=-122e-6)
    with pytest.raises(SweepStartError, match="warm route is off the curve"):
        sweep_start.verdict(WARM, fresh, moved(fresh, vout_min_v=3e-6))


def test_gmin_on_neither_route_fails():
    fresh = moved(WARM, vout_min_v=-122e-6)
    with pytest.raises(SweepStartError, match="neither route"):
        sweep_start.verdict(WARM, fresh, moved(WARM, vout_min_v=-60e-6))


def test_figure_missing_from_a_route_fails():
    fresh = dict(WARM)
    del fresh["iq_max_ua"]
    with pytest.raises(SweepStartError, match="different figures"):
        sweep_start.verdict(WARM, fresh)
    with pytest.raises(SweepStartError, match="different figures"):
        sweep_start.verdict(fresh, WARM)


def test_figure_without_a_bound_fails():
    with pytest.raises(SweepStartError, match="no bound"):
        sweep_start.verdict({**WARM, "gain_db": 1.0}, {**WARM, "gain_db": 1.0})


# the check of the mend: source stepping only at the first point of each sweep
@pytest.mark.parametrize("log, sweeps, steps", [
    ("warm_dc_tt.txt", 2, 2), ("signoff_dc_tt.txt", 2, 2), ("signoff_dropout_tt.txt", 1, 1),
])
def test_warm_log_passes(repo, log, sweeps, steps):
    assert check_warm((repo / "tests" / "fixtures" / "sweep_start" / log).read_text(), sweeps) == steps


@pytest.mark.parametrize("log, sweeps, notes", [("fresh_dc_tt.txt", 2, 269), ("fresh_dropout_tt.txt", 1, 512)])
def test_fresh_log_fails(repo, log, sweeps, notes):
    log = (repo / "tests" / "fixtures" / "sweep_start" / log).read_text()
    with pytest.raises(MeasureError, match=f"{notes} source-stepping notes in a deck of {sweeps} sweeps"):
        check_warm(log, sweeps)


def test_one_note_more_than_the_sweeps_fails(cases):
    with pytest.raises(MeasureError, match="3 source-stepping notes in a deck of 2 sweeps"):
        check_warm((cases / "sweep_start" / "one_step_too_many.txt").read_text(), 2)


@pytest.mark.parametrize("name, sweeps", [("cut_short.txt", 2), ("empty", 2), ("one_step_too_many.txt", 3)])
def test_log_without_every_sweep_ended_fails(cases, name, sweeps):
    log = "" if name == "empty" else (cases / "sweep_start" / name).read_text()
    with pytest.raises(MeasureError, match=f"sweeps ended, not {sweeps}"):
        check_warm(log, sweeps)


# the post commands hold the sweep counts of their decks
@pytest.mark.parametrize("bench", ["dc", "dropout"])
def test_sweep_counts_match_the_decks(repo, bench):
    body = sweep_start.bench_body((repo / "benches" / f"{bench}.sp").read_text())
    assert sweep_start.sweeps(body) == sweep_start.MEASURES[bench].SWEEPS


# the cause: under the kit's compatibility mode a plain dc sweep starts each point afresh, and an
# event-driven instance gives back the sweep that starts from the point before
def run_ngspice(deck, folder, spiceinit):
    folder.mkdir()
    (folder / ".spiceinit").write_text(spiceinit)
    shutil.copy(deck, folder / "deck.spice")
    done = subprocess.run([ngspice.binary(), "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return sweep_start.newton_iterations(done.stdout + done.stderr)


@pytest.mark.slow
def test_compatibility_mode_starts_each_point_afresh(cases, tmp_path):
    plain, warm = cases / "sweep_start" / "diode_sweep.sp", cases / "sweep_start" / "diode_sweep_warm.sp"
    spiceinit = ngspice.SPICEINIT
    without_mode = run_ngspice(plain, tmp_path / "plain", "set num_threads=1\n")
    fresh = run_ngspice(plain, tmp_path / "fresh", spiceinit)
    warmed = run_ngspice(warm, tmp_path / "warm", spiceinit)
    # 1057, 3454 and 1057 with ngspice-45
    assert warmed == without_mode
    assert fresh > 2 * warmed


@pytest.mark.parametrize("log", ["", "Total iterations = \n", "Total iterations = 12\nTotal iterations = 13\n"])
def test_iteration_count_missing_or_doubled_fails(log):
    with pytest.raises(SweepStartError, match="counts of Newton iterations"):
        sweep_start.newton_iterations(log)


# decks
@pytest.mark.parametrize("bench, count", [("dc", 2), ("dropout", 1)])
def test_benches_carry_the_warm_start(repo, bench, count):
    body = sweep_start.bench_body((repo / "benches" / f"{bench}.sp").read_text())
    fresh = sweep_start.without_warm_start(body)
    assert len(body) - len(fresh) == 2
    assert not any("warm_start" in line for line in fresh)
    assert sweep_start.sweeps(body) == count


def test_deck_without_warm_start_fails(cases):
    body = sweep_start.bench_body((cases / "sweep_start" / "no_warm_start.sp").read_text())
    with pytest.raises(SweepStartError, match="0 warm-start lines"):
        sweep_start.without_warm_start(body)


def test_deck_without_title_fails(cases):
    with pytest.raises(SweepStartError, match="no title"):
        sweep_start.bench_body((cases / "sweep_start" / "no_title.sp").read_text())


def test_deck_without_end_fails(repo):
    text = (repo / "benches" / "dc.sp").read_text().replace(".end\n", "")
    with pytest.raises(SweepStartError, match="does not end"):
        sweep_start.bench_body(text)


def test_routes(repo):
    corner = estimate.corner_conditions(repo / "signoff" / "ldo.limits.toml", "ff_hot_rhigh")
    body = sweep_start.bench_body((repo / "benches" / "dc.sp").read_text())
    warm = sweep_start.run_deck("dc", body, corner, 1.4, 2, "warm")
    fresh = sweep_start.run_deck("dc", body, corner, 1.4, 2, "fresh")
    gmin = sweep_start.run_deck("dc", body, corner, 1.4, None, "gmin")
    assert "Awarm warm_start warm_start" in warm and "warm_start" not in fresh
    assert ".option seed=2 gminsteps=0" in warm and ".option seed=2 gminsteps=0" in fresh
    assert ".option seed=1\n" in gmin and "gminsteps" not in gmin
    assert ".param MC_MM_SWITCH=1" in warm and ".param MC_MM_SWITCH=1" not in gmin
    assert "parameters_res_high.spice" in warm and ".param vdd=1.4" in warm
    with pytest.raises(SweepStartError, match="no route"):
        sweep_start.run_deck("dc", body, corner, 1.4, 2, "cold")


# the committed figures of the fresh route
def test_figures_file_holds_every_point(figures):
    assert len(figures) == 36
    assert {key for key, routes in figures.items() if "gmin" in routes} == OFF_THE_CURVE


def test_garbled_figures_file_fails(tmp_path):
    (tmp_path / "figures.json").write_text('{"points": {"dc tt 1.4 1": ')
    with pytest.raises(SweepStartError, match="not readable"):
        sweep_start.read_figures(tmp_path / "figures.json")
    with pytest.raises(SweepStartError, match="no such file"):
        sweep_start.read_figures(tmp_path / "missing.json")
    (tmp_path / "figures.json").write_text('{"points": {"dc tt 1.4 1": {"fresh": {}}}}')
    with pytest.raises(SweepStartError, match="points differ"):
        sweep_start.read_figures(tmp_path / "figures.json")


# the committed benches against the fresh route, at every point
@pytest.mark.slow
@pytest.mark.parametrize("point", sweep_start.points(), ids=lambda point: sweep_start.point_key(*point))
def test_warm_bench_against_the_fresh_route(repo, figures, tmp_path, point):
    bench, corner, vdd, seed = point
    corner = estimate.corner_conditions(repo / "signoff" / "ldo.limits.toml", corner)
    level = sweep_start.dropout.VIN_START_V if vdd is None else vdd
    warm = sweep_start.run_point(bench, corner, level, seed, "warm", tmp_path, repo / "benches", repo / "cells")
    routes = figures[sweep_start.point_key(*point)]
    found = sweep_start.verdict(warm, routes["fresh"], routes.get("gmin"))
    assert found == ("fresh off the curve" if sweep_start.point_key(*point) in OFF_THE_CURVE else "same")


# the report's largest differences, by unit
def test_largest_difference_by_unit():
    routes = {"warm": WARM, "fresh": moved(WARM, vout_min_v=-5e-6, vout_max_v=2e-6, iq_max_ua=0.02)}
    assert sweep_start.largest(routes, "warm", "fresh", 1.0) == pytest.approx(5e-6)
    assert sweep_start.largest(routes, "fresh", "warm", 1e-6) == pytest.approx(20e-9)
    routes = {"warm": moved(WARM, vout_max_v=7e-6), "fresh": WARM}
    assert sweep_start.largest(routes, "warm", "fresh", 1.0) == pytest.approx(7e-6)


def test_bench_without_a_current_figure_reports_none():
    dropout = {"dropout_mv": 100.0, "vout_ref_v": 1.2, "vin_dropout_v": 1.3}
    routes = {"warm": dropout, "fresh": moved(dropout, dropout_mv=0.004)}
    assert sweep_start.largest(routes, "warm", "fresh", 1.0) == pytest.approx(4e-6)
    assert sweep_start.largest(routes, "warm", "fresh", 1e-6) is None
    assert sweep_start.shown(None, 1e9) == "no such figure"


@pytest.mark.parametrize("name", ["figures_nan.json", "figures_text.json"])
def test_figure_that_is_not_a_finite_number_fails(cases, name):
    with pytest.raises(SweepStartError, match="vout_min_v is not a finite number"):
        sweep_start.read_figures(cases / "sweep_start" / name)
