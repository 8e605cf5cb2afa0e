import math
import re

import numpy as np
import pytest
import sympy as sp
from scipy.optimize import brentq

from amesize.measure import MeasureError, loop
from conftest import post

# 100 points a decade from 1 Hz to 1 GHz, as the bench sweeps
GRID = np.logspace(0, 9, 901)


def poles(freq, gain, *pole_hz):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    value = gain * np.ones_like(s)
    for pole in pole_hz:
        value = value / (1 + s / (2 * np.pi * pole))
    return value


def bode(magnitude_db, phase_deg, freq=GRID):
    """T from breakpoints (log10 f, value) of dB and degrees, each linear in log f between them.

    With every breakpoint on a grid point, linear interpolation between samples is exact,
    so crossings and margins follow in closed form.
    """
    log_freq = np.log10(freq)
    gain_db = np.interp(log_freq, *zip(*magnitude_db))
    phase = np.interp(log_freq, *zip(*phase_deg))
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


def reversed_order(freq, loop_gain):
    return freq[::-1], loop_gain[::-1]


# Tian's formula, derived on a general two-port at the break
def probe_runs(inject_at="VSENSE"):
    """Both runs of the probe on a network seen from VOUT (port 1) and VSENSE (port 2) as an admittance matrix."""
    y11, y12, y21, y22 = sp.symbols("y11 y12 y21 y22")
    vout, vsense, iprobe = sp.symbols("vout vsense iprobe")

    def run(voltage, current):
        # iprobe flows from VSENSE through Vprobe into VOUT
        into_vout = iprobe + (current if inject_at == "VOUT" else 0)
        into_vsense = -iprobe + (current if inject_at == "VSENSE" else 0)
        equations = [
            sp.Eq(vsense - vout, voltage),
            sp.Eq(into_vout, y11 * vout + y12 * vsense),
            sp.Eq(into_vsense, y21 * vout + y22 * vsense),
        ]
        solution = sp.solve(equations, [vout, vsense, iprobe], dict=True)[0]
        return solution[vsense], solution[iprobe]

    return (y11, y12, y21, y22), run(1, 0), run(0, 1)


def test_tian_formula_on_a_two_port():
    (y11, y12, y21, y22), voltage_run, current_run = probe_runs()
    found = loop.return_ratio(*voltage_run, *current_run)

    # forward and reverse transmission count alike, and 1 + T vanishes at the closed network's natural frequencies
    assert sp.simplify(found - (y12 + y21) / (y11 + y22)) == 0
    assert sp.simplify((1 + found) * (y11 + y22) - (y11 + y12 + y21 + y22)) == 0


def test_tian_formula_is_the_return_ratio_of_a_unilateral_loop():
    # Driving side: a source -gm*v(VSENSE) into VOUT, with admittance ya to ground.
    # Sensing side: admittance yb to ground. Bode's return ratio of the source: drive it
    # from a test voltage instead of v(VSENSE); the joined node settles at
    # -gm*vt/(ya+yb), and T = -v(VSENSE)/vt.
    ya, yb, gm, test = sp.symbols("ya yb gm vt")
    joined = sp.solve(sp.Eq(-gm * test, (ya + yb) * sp.Symbol("v")), sp.Symbol("v"))[0]
    bode_ratio = sp.simplify(-joined / test)
    assert bode_ratio == gm / (ya + yb)

    (y11, y12, y21, y22), voltage_run, current_run = probe_runs()
    found = loop.return_ratio(*voltage_run, *current_run).subs({y11: ya, y12: gm, y21: 0, y22: yb})
    assert sp.simplify(found - bode_ratio) == 0


def test_swapped_runs_or_injection_point_are_wrong():
    (y11, y12, y21, y22), voltage_run, current_run = probe_runs()
    right = (y12 + y21) / (y11 + y22)
    assert sp.simplify(loop.return_ratio(*current_run, *voltage_run) - right) != 0

    _, voltage_run, current_run = probe_runs(inject_at="VOUT")
    assert sp.simplify(loop.return_ratio(*voltage_run, *current_run) - right) != 0


# two poles, in closed form
def test_two_pole_loop():
    # Second pole at the crossing, first pole three decades below: the phase there is
    # -atan(1000) - 45 deg, so PM = 135 - 89.9427 = 45.0573 deg.
    crossing_hz = 1e6
    gain = math.sqrt(1 + 1000**2) * math.sqrt(2)
    result = loop.margins(GRID, poles(GRID, gain, crossing_hz / 1000, crossing_hz))
    assert result.pm_deg == pytest.approx(135 - math.degrees(math.atan(1000)), abs=0.01)
    assert result.pm_deg == pytest.approx(45.0573, abs=0.01)
    assert result.ugf_hz == pytest.approx(crossing_hz, rel=1e-3)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert len(result.crossings) == 1


def test_two_poles_have_no_gain_margin():
    # two poles never reach -180 deg, so there is no gain margin, while the phase margin stands
    result = loop.margins(GRID, poles(GRID, math.sqrt(2e6), 1e3, 1e6))
    assert not result.phase_reaches_180
    assert result.gain_margin_db is None
    assert result.pm_deg == pytest.approx(135 - math.degrees(math.atan(1000)), abs=0.01)


# three poles: unstable
def test_three_pole_loop_reads_negative():
    loop_gain = poles(GRID, 1e4, 100, 300e3, 400e3)
    result = loop.margins(GRID, loop_gain)

    def magnitude(freq):
        return abs(poles(freq, 1e4, 100, 300e3, 400e3)) - 1

    def phase(freq):
        return -sum(math.degrees(math.atan(freq / pole)) for pole in (100, 300e3, 400e3))

    crossing = brentq(magnitude, 1e3, 1e8)
    assert crossing == pytest.approx(411e3, rel=0.01)
    assert result.ugf_hz == pytest.approx(crossing, rel=1e-3)
    assert result.pm_deg == pytest.approx(180 + phase(crossing), abs=0.02)
    assert result.pm_deg == pytest.approx(-9.6, abs=0.1)
    assert result.pm_deg < 0

    # the phase passes -180 deg before the crossing, where |T| is still above 1
    turn = brentq(lambda freq: phase(freq) + 180, 1e3, 1e8)
    assert result.phase_reaches_180
    assert result.gain_margin_db == pytest.approx(-20 * math.log10(magnitude(turn) + 1), abs=0.01)
    assert result.gain_margin_db < 0


# conditionally stable: three crossings, the phase below -180 deg between DC and the first
def conditional(margins_deg):
    first, second, third = margins_deg
    magnitude = [(0, 60), (3, 60), (3.8, -20), (4.2, 20), (4.6, 20), (5.4, -60), (9, -60)]
    phase = [(0, -10), (2, -90), (3.2, -200), (3.6, first - 180), (4.0, second - 180), (4.8, third - 180), (9, third - 180)]
    return bode(magnitude, phase)


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("margins_deg, least", [((40, 25, 60), 25), ((20, 40, 60), 20), ((60, 40, 20), 20)])
def test_conditionally_stable_picks_the_least_margin(margins_deg, least, order):
    freq, loop_gain = GRID, conditional(margins_deg)
    if order == "descending":
        freq, loop_gain = reversed_order(freq, loop_gain)
    result = loop.margins(freq, loop_gain)

    # |T| crosses 1 at log10 f = 3.6, 4.0 and 4.8
    assert [crossing for crossing, _ in result.crossings] == pytest.approx([10**3.6, 10**4.0, 10**4.8], rel=1e-9)
    assert [pm for _, pm in result.crossings] == pytest.approx(list(margins_deg), abs=1e-9)
    assert result.pm_deg == pytest.approx(least, abs=1e-9)
    assert result.ugf_hz == pytest.approx(10**4.8, rel=1e-9)

    # -180 deg first at log10 f = 2 + 1.2 * 90/110, where |T| is still 60 dB
    assert result.phase_reaches_180
    assert result.gain_margin_db == pytest.approx(-60, abs=1e-9)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_last_crossing_is_the_unity_gain_frequency(order):
    # the highest crossing has the larger margin here, and is still the one reported
    freq, loop_gain = GRID, conditional((20, 40, 60))
    if order == "descending":
        freq, loop_gain = reversed_order(freq, loop_gain)
    result = loop.margins(freq, loop_gain)
    assert result.ugf_hz == pytest.approx(10**4.8, rel=1e-9)
    assert result.pm_deg == pytest.approx(20, abs=1e-9)


# limits
def two_pole_with_margin(pm_deg, crossing_hz=1e6, first_pole_hz=1e3):
    """Two poles that cross at crossing_hz with exactly pm_deg of phase margin."""
    second = 180 - pm_deg - math.degrees(math.atan(crossing_hz / first_pole_hz))
    second_pole_hz = crossing_hz / math.tan(math.radians(second))
    gain = abs((1 + 1j * crossing_hz / first_pole_hz) * (1 + 1j * crossing_hz / second_pole_hz))
    return poles(GRID, gain, first_pole_hz, second_pole_hz)


@pytest.mark.parametrize("pm_deg", [44.9, 45.1])
def test_just_past_45_degrees(pm_deg):
    result = loop.margins(GRID, two_pole_with_margin(pm_deg))
    assert result.pm_deg == pytest.approx(pm_deg, abs=0.02)
    assert (result.pm_deg >= 45) == (pm_deg > 45)


@pytest.mark.parametrize("crossing_deg, pm_deg", [(-135.1, 44.9), (-134.9, 45.1)])
def test_lagging_crossing(crossing_deg, pm_deg):
    # phase from 0 deg at DC to crossing_deg at log10 f = 2.5, and flat through the crossing at 41/16
    magnitude = [(0, 41), (5, -39), (9, -39)]
    phase = [(0, 0), (2.5, crossing_deg), (9, crossing_deg)]
    result = loop.margins(GRID, bode(magnitude, phase))
    assert result.pm_deg == pytest.approx(pm_deg, abs=1e-6)


@pytest.mark.parametrize("crossing_deg", [0.1, 134.9, 135.1])
def test_falling_crossing_that_leads_fails(crossing_deg):
    magnitude = [(0, 41), (5, -39), (9, -39)]
    phase = [(0, 0), (2.5, crossing_deg), (9, crossing_deg)]
    with pytest.raises(MeasureError, match="right-half-plane pole"):
        loop.margins(GRID, bode(magnitude, phase))


def test_right_half_plane_pole_fails():
    # T = 1000 / ((1 - s/2pi 1k)(1 + s/2pi 1G)) falls through 1 near 1 MHz with about +90 deg
    s = 2j * np.pi * GRID
    loop_gain = 1000 / ((1 - s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e9)))
    with pytest.raises(MeasureError, match="right-half-plane pole"):
        loop.margins(GRID, loop_gain)


@pytest.mark.parametrize("crossing_deg, pm_deg", [(134.9, 45.1), (135.1, 44.9)])
def test_rising_crossing_that_leads_is_measured_to_plus_180(crossing_deg, pm_deg):
    # |T| from -10 dB rises through 1 at log10 f = 3 with the phase leading, peaks, then falls
    # through 1 at log10 f = 7 lagging by 60 deg
    magnitude = [(0, -10), (2, -10), (4, 10), (6, 10), (8, -10), (9, -10)]
    phase = [(0, 0), (2, 0), (3, crossing_deg), (5, 0), (7, -120), (9, -120)]
    result = loop.margins(GRID, bode(magnitude, phase))
    assert [round(pm, 6) for _, pm in result.crossings] == [pytest.approx(pm_deg), pytest.approx(60)]
    assert result.pm_deg == pytest.approx(min(pm_deg, 60))


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_no_crossing_fails(order):
    freq, loop_gain = GRID, poles(GRID, 1e4, 1e8)
    if order == "descending":
        freq, loop_gain = reversed_order(freq, loop_gain)
    with pytest.raises(MeasureError, match="does not cross 1"):
        loop.margins(freq, loop_gain)


@pytest.mark.parametrize("peak_db, crosses", [(-0.01, False), (0.01, True)])
def test_just_past_0_db(peak_db, crosses):
    loop_gain = poles(GRID, 10 ** (peak_db / 20), 1e6)
    if crosses:
        assert loop.margins(GRID, loop_gain).ugf_hz == pytest.approx(1e6 * math.sqrt(10 ** (peak_db / 10) - 1), rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="does not cross 1"):
            loop.margins(GRID, loop_gain)


@pytest.mark.parametrize("lowest_deg, reaches", [(-179.9, False), (-180.1, True)])
def test_just_past_minus_180_degrees(lowest_deg, reaches):
    # |T| falls 16 dB a decade through 0 dB at log10 f = 41/16 = 2.5625, between grid points
    magnitude = [(0, 41), (5, -39), (9, -39)]
    phase = [(0, -5), (6, lowest_deg), (9, lowest_deg)]
    result = loop.margins(GRID, bode(magnitude, phase))
    assert result.ugf_hz == pytest.approx(10 ** (41 / 16), rel=1e-9)
    assert result.phase_reaches_180 == reaches
    assert result.pm_deg == pytest.approx(180 + (-5 + (lowest_deg + 5) * 2.5625 / 6), abs=1e-9)
    if reaches:
        # -180 deg just below log10 f = 6, where |T| is -39 dB
        assert result.gain_margin_db == pytest.approx(39, abs=1e-9)
    else:
        assert result.gain_margin_db is None


@pytest.mark.parametrize("start_deg, passes", [(-89.9, True), (-90.1, False), (89.9, True), (90.1, False)])
def test_just_past_negative_feedback_at_the_lowest_frequency(start_deg, passes):
    # the phase falls 120 deg in the first decade, so the crossing at log10 f = 2.5 lags either way
    loop_gain = bode([(0, 40), (5, -40), (9, -40)], [(0, start_deg), (1, start_deg - 120), (9, start_deg - 150)])
    if passes:
        loop.margins(GRID, loop_gain)
    else:
        with pytest.raises(MeasureError, match="not negative"):
            loop.margins(GRID, loop_gain)


@pytest.mark.parametrize("per_decade, passes", [(50, True), (49, False)])
def test_just_past_points_a_decade(per_decade, passes):
    freq = np.logspace(0, 9, 9 * per_decade + 1)
    loop_gain = poles(freq, 1e4, 1e3, 1e8)
    if passes:
        loop.margins(freq, loop_gain)
    else:
        with pytest.raises(MeasureError, match="fewer than 50 a decade"):
            loop.margins(freq, loop_gain)


def test_repeated_frequency_fails():
    freq = GRID.copy()
    freq[100] = freq[101]
    with pytest.raises(MeasureError, match="same frequency twice"):
        loop.margins(freq, poles(freq, 1e4, 1e3, 1e8))


def test_non_finite_loop_gain_fails():
    loop_gain = poles(GRID, 1e4, 1e3, 1e8)
    loop_gain[300] = complex("nan")
    with pytest.raises(MeasureError, match="not finite"):
        loop.margins(GRID, loop_gain)


# data file and command line
def write_table(path, scale, columns):
    names, values = [scale[0]], [np.asarray(scale[1], dtype=float)]
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*values)]
    path.write_text("\n".join(lines) + "\n")


def probe_columns(loop_gain):
    """Probe readings of a unilateral loop with ya = yb = 1 S that gives loop_gain."""
    gm, ya, yb = 2 * loop_gain, 1.0, 1.0
    total = ya + yb + gm
    return {
        "vout_vinj": -(yb + gm) / total,
        "vsense_vinj": ya / total,
        "iprobe_vinj": -yb * ya / total,
        "vout_iinj": 1 / total,
        "vsense_iinj": 1 / total,
        "iprobe_iinj": (ya + gm) / total,
    }


@pytest.fixture
def run_folder(tmp_path):
    write_table(tmp_path / "loop.dat", ("frequency", GRID), probe_columns(conditional((40, 25, 60))))
    return tmp_path


def test_probe_columns_give_back_the_loop_gain():
    loop_gain = conditional((40, 25, 60))
    columns = probe_columns(loop_gain)
    found = loop.return_ratio(columns["vsense_vinj"], columns["iprobe_vinj"], columns["vsense_iinj"], columns["iprobe_iinj"])
    assert np.allclose(found, loop_gain, rtol=1e-9)


def test_command_prints_figures(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert loop.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == {"pm_deg", "ugf_hz", "gain_margin_db", "dc_gain_db"}
    assert float(printed["pm_deg"]) == pytest.approx(25, abs=1e-4)
    assert float(printed["ugf_hz"]) == pytest.approx(10**4.8, rel=1e-6)
    assert float(printed["dc_gain_db"]) == pytest.approx(60, abs=1e-4)


# sign-off takes every line that starts with a name and '=' as a figure, from stdout and stderr alike
FIGURE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")


def read_as_signoff(done):
    lines = (done.stdout + done.stderr).splitlines()
    return {found[1]: float(found[2]) for found in map(FIGURE_LINE.match, lines) if found}


def two_poles(freq):
    return poles(freq, math.sqrt(2e6), 1e3, 1e6)


@pytest.mark.parametrize("case", ["loop_two_poles", "loop_from_10_hz"])
def test_two_poles_leave_the_gain_margin_out(cases, case):
    # the phase of two poles never reaches -180 deg, while the phase margin at the crossing stands
    done = post(cases / "sweeps" / case, "loop")
    assert done.returncode == 0, done.stderr
    printed = read_as_signoff(done)
    assert "gain_margin_db" not in printed
    assert "no gain margin: the phase stays above -180 deg up to 1e+07 Hz" in done.stdout

    crossing = brentq(lambda freq: abs(two_poles(freq)) - 1, 1e5, 1e7)
    assert printed["ugf_hz"] == pytest.approx(crossing, rel=1e-4)
    lag = math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert printed["pm_deg"] == pytest.approx(180 - lag, abs=0.01)
    if case == "loop_two_poles":
        assert set(printed) == {"pm_deg", "ugf_hz", "dc_gain_db"}
        assert printed["dc_gain_db"] == pytest.approx(20 * math.log10(abs(two_poles(1.0))), abs=1e-4)
    else:
        assert set(printed) == {"pm_deg", "ugf_hz"}
        assert "no DC gain: the sweep from 10 Hz to 1e+07 Hz does not reach 1 Hz" in done.stdout


def test_a_crossing_in_the_last_step_leaves_the_gain_margin_out(cases):
    # One pole at 1 kHz that crosses 1 at 10^5.99 Hz, between the last two points. The command once
    # printed the 0.2 dB of the last point as the gain margin.
    done = post(cases / "sweeps" / "loop_last_step", "loop")
    assert done.returncode == 0, done.stderr
    printed = read_as_signoff(done)
    assert set(printed) == {"pm_deg", "ugf_hz", "dc_gain_db"}
    assert printed["ugf_hz"] == pytest.approx(10**5.99, rel=1e-4)
    assert printed["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(10**5.99 / 1e3)), abs=1e-3)
    assert "no gain margin" in done.stdout


def test_a_crossing_on_the_last_point_leaves_no_gain_margin():
    # |T| falls from 40 dB to exactly 1 at 1 GHz, where the phase is -90 deg: no point lies above
    # the crossing, and the gain margin once read 0 dB there
    loop_gain = bode([(0, 40), (9, 0)], [(0, -5), (9, -90)])
    loop_gain[-1] = -1j
    result = loop.margins(GRID, loop_gain)
    assert result.crossings == [(1e9, pytest.approx(90))]
    assert result.gain_margin_db is None


def test_the_dc_gain_needs_a_sweep_from_1_hz():
    freq = np.logspace(0.01, 9, 900)
    result = loop.margins(freq, poles(freq, 1e4, 1e3, 1e8))
    assert result.dc_gain_db is None
    assert loop.margins(GRID, poles(GRID, 1e4, 1e3, 1e8)).dc_gain_db == pytest.approx(80, abs=1e-5)


def test_command_fails_without_a_crossing(tmp_path, capsys):
    write_table(tmp_path / "loop.dat", ("frequency", GRID), probe_columns(poles(GRID, 0.5, 1e3)))
    assert loop.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "pm_deg" not in captured.out
    assert "does not cross 1" in captured.err


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert loop.main([str(tmp_path)]) == 1
    assert "no such data file" in capsys.readouterr().err


def test_command_fails_on_a_missing_column(tmp_path, capsys):
    columns = probe_columns(conditional((40, 25, 60)))
    del columns["iprobe_iinj"]
    write_table(tmp_path / "loop.dat", ("frequency", GRID), columns)
    assert loop.main([str(tmp_path)]) == 1
    assert "iprobe_iinj" in capsys.readouterr().err


def test_command_fails_on_a_nan(run_folder, capsys):
    path = run_folder / "loop.dat"
    lines = path.read_text().splitlines()
    fields = lines[50].split()
    fields[3] = "nan"
    lines[50] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert loop.main([str(run_folder)]) == 1
    assert "not finite" in capsys.readouterr().err


def test_command_fails_on_too_few_points(tmp_path, capsys):
    freq = np.logspace(0, 9, 100)
    write_table(tmp_path / "loop.dat", ("frequency", freq), probe_columns(poles(freq, 1e4, 1e3, 1e8)))
    assert loop.main([str(tmp_path)]) == 1
    assert "fewer than 50 a decade" in capsys.readouterr().err
