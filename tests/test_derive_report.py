import math
import tomllib

import numpy as np
import pytest
import sympy

from amesize.derive import network, report
from amesize.measure import MeasureError, loop
from amesize.sizing import estimate, record
from conftest import CASES


@pytest.fixture(scope="module")
def derived():
    return network.derive()


def light_point(cases):
    return network.check_point(tomllib.loads((cases / "derive" / "light_load.toml").read_text()))


# one phase-margin function for the tool and the bench
def test_the_report_reads_margins_with_the_bench_function(monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "margins", lambda freq, gain: calls.append(len(freq)) or "read")
    assert report.margins(np.ones(3), np.ones(3)) == "read"
    assert calls == [3]


def three_pole_loop():
    s = sympy.Symbol("s")
    pole = [2 * math.pi * value for value in (100, 300e3, 400e3)]
    expression = 1e4 / ((1 + s / pole[0]) * (1 + s / pole[1]) * (1 + s / pole[2]))
    return sympy.lambdify(s, expression, "numpy")


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_three_pole_loop_fails_a_45_degree_limit(order):
    freq = report.FREQ if order == "ascending" else report.FREQ[::-1]
    result = report.margins(freq, three_pole_loop()(2j * np.pi * freq))
    assert result.ugf_hz == pytest.approx(411e3, rel=0.01)
    assert result.pm_deg == pytest.approx(-9.6, abs=0.1)
    assert not result.pm_deg >= 45


def test_loop_that_never_crosses_fails():
    s = sympy.Symbol("s")
    gain = sympy.lambdify(s, 0.5 / (1 + s / (2 * math.pi * 1e3)), "numpy")
    with pytest.raises(MeasureError, match="does not cross"):
        report.margins(report.FREQ, gain(2j * np.pi * report.FREQ))


# load classes of section 3.2
@pytest.mark.parametrize("current_ma, load", [
    (5.01, "heavy"), (5.0, "medium"), (0.5, "medium"), (0.499, "light"), (0.027, "light"), (10, "heavy"),
])
def test_load_class(current_ma, load):
    assert report.load_class(current_ma) == load


# the dissertation's terms in closed form at the light-load case
def test_dissertation_terms_in_closed_form(cases):
    point = light_point(cases)
    terms = report.dissertation_terms(point, "light")
    rout = 1 / (0.3e-6 + 0.1e-6 + 1 / 200e3)
    assert network.output_resistance(point) == pytest.approx(rout)
    assert terms["A0"] == pytest.approx(40e-6 * 5e6 * 30e-6 * 4e6 * 0.5e-3 * rout)
    assert terms["z1"] == pytest.approx(-10e-6 / 1e-12)
    assert terms["z2"] == pytest.approx(-1 / (1e6 * 0.5e-12))
    c2_dash = 3.5e-12 + 0.2e-12 + 0.5e-3 * rout * (0.6e-12 + 2e-12)
    assert terms["C2'"] == pytest.approx(c2_dash)
    miller = 0.5e-3 * rout * 30e-6 * 4e6 * 5e6 * 1e-12
    assert terms["b1"] == pytest.approx(1e-12 / 10e-6 + 4e6 * c2_dash + miller)
    assert terms["p_dom"] == pytest.approx(-1 / (4e6 * c2_dash + miller))


def test_heavy_load_poles_use_their_own_equations(cases):
    point = light_point(cases)
    heavy, light = report.dissertation_terms(point, "heavy"), report.dissertation_terms(point, "light")
    assert heavy["p_dom"] == pytest.approx(-1 / (point["r2"] * heavy["C2'"]))
    assert heavy["p_dom"] != pytest.approx(light["p_dom"])


def test_exact_dc_gain_and_zeros_match_the_dissertation(derived, cases):
    # A0 (3.6), z1 (3.7) and z2 (3.8) are exact in this network
    point = light_point(cases)
    terms = report.dissertation_terms(point, "light")
    zeros = network.by_size(derived.roots("amplifier_num", point))
    assert report.nearest(terms["z1"], zeros) == pytest.approx(terms["z1"], rel=1e-6)
    assert report.nearest(terms["z2"], zeros) == pytest.approx(terms["z2"], rel=1e-6)


def test_lumped_denominator_holds_the_full_one(derived, cases):
    point = light_point(cases)
    terms = report.denominator_terms(derived)
    exact = report.exact_coefficients(derived.coefficients("amplifier_den", point))
    for power, found in terms.items():
        assert sum(report.term_values(found, point)) == pytest.approx(exact[f"b{power}"], rel=1e-9)


# picking
@pytest.mark.parametrize("order", [1, -1])
def test_nearest_root(order):
    roots = [-10.0, -1000.0, complex(-3e4, 4e4), 2e5][::order]
    assert report.nearest(-900.0, roots) == -1000.0
    assert report.nearest(-40.0, roots) == -10.0
    assert report.nearest(1e4, roots) == 2e5
    assert report.nearest(-math.inf, roots) is None
    assert report.nearest(0.0, roots) is None


def test_leading_terms_pick_the_largest(cases):
    point = light_point(cases)
    r1, c1, r2, c2 = (sympy.Symbol(name, positive=True) for name in ("r1", "c1", "r2", "c2"))
    for terms in ([r1 * c1, r2 * c2], [r2 * c2, r1 * c1]):
        picked = report.leading(terms, point, count=1)
        assert picked[0][0] == r1 * c1
        assert picked[0][1] == pytest.approx(2.5 / (2.5 + 0.8))


def test_exact_coefficients():
    assert report.exact_coefficients([3.0, 0.0, 2.0, 4.0]) == {"b1": 0.5, "b3": 0.75}
    with pytest.raises(report.ReportError, match="constant"):
        report.exact_coefficients([1.0, 2.0, 0.0])


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_report_names_the_dominant_pole(order):
    poles = [complex(-2 * math.pi * 10), complex(-2 * math.pi * 1e4), complex(-2 * math.pi * 1e6)]
    if order == "descending":
        poles = poles[::-1]
    lines = report.render_point("case", fake_result(network.by_size(np.array(poles))))
    assert "| dominant pole | -10 |" in lines
    assert "| first non-dominant pole | -1e+04 |" in lines


def fake_result(poles):
    point = {name: 1.0 for name in network.PARAMETERS}
    return {
        "terms": report.dissertation_terms(point, "light"),
        "load": "light",
        "point": point,
        "poles": poles,
        "zeros": [complex(-1.0)],
        "dc_gain": 1.0,
        "coefficients": {"b1": 1.0},
        "terms_by_power": {1: []},
    }


@pytest.mark.parametrize("damping, under", [(0.349, True), (0.351, False), (-0.1, True)])
def test_damping_against_the_target(damping, under):
    assert ("under target" in report.damping_text(damping)) is under
    assert report.damping_text(None) == "no pair"


# the pass array's gm, against the slope of its current from two more operating points
@pytest.mark.slow
def test_pass_gm_against_the_current_slope(repo, tmp_path):
    rec = record.load(repo / "designs" / "ldo_10ma.toml")
    corner = estimate.corner_conditions(repo / "signoff" / "ldo.limits.toml", "tt")
    figures = report.pass_figures(rec, corner, 1.2, 1.0, tmp_path)
    step = 1e-3
    currents = [
        estimate.finger_current_ua(rec.kit, rec.passdev, corner, tmp_path, corner["vdd"] - 1.2, figures["gate_v"] + sign * step)
        for sign in (-1, 1)
    ]
    # the gate falling raises the current of a pfet
    slope = (currents[0] - currents[1]) * 1e-6 / (2 * step) * rec.passdev.fingers
    assert figures["gmp"] == pytest.approx(slope, rel=0.01)
    assert figures["gdsp"] > 0 and figures["cgsp"] > figures["cgdp"] > 0


# points file
def write_points(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    return path


def points_text(repo):
    return (repo / "designs" / "derive_points.toml").read_text()


def test_committed_points_read(repo):
    points = report.read_points(repo / "designs" / "derive_points.toml")
    assert [report.load_class(entry["pass_current_ma"]) for entry in points["points"]] == ["heavy", "medium", "light"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('corner = "tt"\n', ""), "no corner"),
    (lambda text: text.replace("gm1 = 10e-6\n", "", 1), "misses"),
    (lambda text: text.replace("gm1 = 10e-6\n", "gm1 = 10e-6\ngmp = 1e-3\n", 1), "come from ngspice"),
    (lambda text: text.replace("pass_current_ma = 10\n", "pass_current_ma = 0\n"), "above 0"),
    (lambda text: text.replace("pass_current_ma = 10\n", 'pass_current_ma = "10"\n'), "above 0"),
    (lambda text: text + "\n[[point]]\n", "4 points"),
    (lambda text: text.replace("[[point]]", "[[point", 1), "not a readable"),
])
def test_bad_points_fail(repo, tmp_path, edit, message):
    with pytest.raises(report.ReportError, match=message):
        report.read_points(write_points(tmp_path, edit(points_text(repo))))


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no such points file"):
        report.read_points(tmp_path / "none.toml")


# a rebuilt report against the committed one
COMMITTED = (CASES / "derive" / "committed_report.md").read_text()


def test_same_report_holds():
    assert report.compare_reports(COMMITTED, COMMITTED.replace("run A", "run B")) == []


@pytest.mark.parametrize("rebuilt, holds", [
    (COMMITTED.replace("8.36e+05", "8.375e+05"), True),
    (COMMITTED.replace("8.36e+05", "8.38e+05"), False),
    (COMMITTED.replace("92.1", "92.11"), True),
    (COMMITTED.replace("92.1", "92.4"), False),
    (COMMITTED.replace("0.004009", "0.004017"), True),
    (COMMITTED.replace("0.004009", "0.00403"), False),
])
def test_figures_just_past_the_tolerance(rebuilt, holds):
    assert (report.compare_reports(COMMITTED, rebuilt) == []) is holds
    assert (report.compare_reports(rebuilt, COMMITTED) == []) is holds


@pytest.mark.parametrize("rebuilt", [
    COMMITTED.replace("heavy", "light"),
    COMMITTED.replace("| b1 | 0.004009 |\n", ""),
    COMMITTED.replace("92.1 deg", "92.1 93 deg"),
    "",
])
def test_garbled_report_fails(rebuilt):
    assert report.compare_reports(COMMITTED, rebuilt)
