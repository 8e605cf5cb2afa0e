import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from amesize.devices import ngspice
from amesize.measure import MeasureError, read_table, tran
from conftest import post

STEP_S = 2e-9
GRID = np.arange(round(tran.RUN_END_S / STEP_S) + 1) * STEP_S
SUFFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def at(time):
    """Index of the grid point at `time`."""
    return int(round(time / STEP_S))


def resistive(time, ohms=1.0):
    """VOUT of an ideal 1.2 V source behind `ohms` under the bench's load."""
    return 1.2 - ohms * tran.schedule(time)


def bump(time, centre, height, width=50e-9):
    return height * np.exp(-(((time - centre) / width) ** 2))


def figures(time=GRID, vout=None, iload=None):
    vout = resistive(time) if vout is None else vout
    iload = tran.schedule(time) if iload is None else iload
    return tran.figures(time, vout, iload)


def spice_number(word):
    if word[-1] in SUFFIXES:
        return float(word[:-1]) * SUFFIXES[word[-1]]
    return float(word)


# deck and module agree
def test_deck_schedule(repo):
    text = (repo / "benches" / "tran.sp").read_text()
    found = re.search(r"^Iload VOUT LOAD dc 0 pwl\(([^)]*)\)$", text, re.MULTILINE)
    values = [spice_number(word) for word in found.group(1).split()]
    corners = [
        0, 0, tran.RISE_START_S, 0, tran.RISE_END_S, tran.LOAD_A,
        tran.FALL_START_S, tran.LOAD_A, tran.FALL_END_S, 0,
    ]
    assert values == pytest.approx(corners, rel=1e-12)

    step, stop, start, limit = (spice_number(word) for word in re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE).groups())
    assert (start, stop, limit) == pytest.approx((0, tran.RUN_END_S, tran.MAX_STEP_S), rel=1e-12)
    assert "let iload = i(vload)" in text
    assert "wrdata tran.dat vout iload" in text


# figures on a 1 ohm source
def test_resistive_step():
    # 10 mV each way, and VOUT comes within 2 mV of its next value 0.8 us into each ramp
    found = figures()
    assert found["undershoot_mv"] == pytest.approx(10, abs=1e-9)
    assert found["overshoot_mv"] == pytest.approx(10, abs=1e-9)
    assert found["settle_rise_us"] == pytest.approx(0.8 - STEP_S * 1e6, abs=1e-9)
    assert found["settle_fall_us"] == pytest.approx(0.8 - STEP_S * 1e6, abs=1e-9)


def test_flat_output():
    assert figures(vout=np.full(GRID.size, 1.2)) == pytest.approx(dict.fromkeys(tran.FIGURES, 0.0), abs=1e-12)


def test_settling_tails():
    vout = resistive(GRID)
    vout[at(6e-6):at(8e-6) + 1] += 3e-3
    vout[at(31e-6):at(33.5e-6) + 1] -= 3e-3
    found = figures(vout=vout)
    assert found["settle_rise_us"] == pytest.approx(3, abs=1e-9)
    assert found["settle_fall_us"] == pytest.approx(3.5, abs=1e-9)


@pytest.mark.parametrize("offset, settle_us", [(2e-3, 0), (2.00001e-3, 3)])
def test_just_past_the_settling_band(offset, settle_us):
    vout = np.full(GRID.size, 1.2)
    vout[at(6e-6):at(8e-6) + 1] += offset
    assert figures(vout=vout)["settle_rise_us"] == pytest.approx(settle_us, abs=1e-9)


# windows
def test_windows_open_at_the_start_of_each_ramp():
    # a dip 100 ns into the rising ramp and a peak 100 ns into the falling one
    vout = 1.2 - bump(GRID, 5.1e-6, 40e-3, width=30e-9) + bump(GRID, 30.1e-6, 30e-3, width=30e-9)
    step = tran.load_step(GRID, vout, tran.schedule(GRID))
    assert (step.undershoot_mv, step.overshoot_mv) == pytest.approx((40, 30), abs=1e-5)
    assert (step.lowest_at_s, step.highest_at_s) == pytest.approx((5.1e-6, 30.1e-6), abs=1e-15)


def test_each_window_keeps_to_its_own_edge():
    # the deepest dip lies after the falling ramp and the highest peak before it
    vout = 1.2 - bump(GRID, 10e-6, 20e-3) + bump(GRID, 20e-6, 90e-3) - bump(GRID, 40e-6, 80e-3) + bump(GRID, 45e-6, 15e-3)
    found = figures(vout=vout)
    assert (found["undershoot_mv"], found["overshoot_mv"]) == pytest.approx((20, 15), abs=1e-9)


@pytest.mark.parametrize("depths", [(30e-3, 60e-3), (60e-3, 30e-3)])
def test_deeper_dip_is_read(depths):
    vout = 1.2 - bump(GRID, 8e-6, depths[0]) - bump(GRID, 20e-6, depths[1])
    step = tran.load_step(GRID, vout, tran.schedule(GRID))
    assert step.undershoot_mv == pytest.approx(60, abs=1e-9)
    assert step.lowest_at_s == pytest.approx(8e-6 if depths[0] > depths[1] else 20e-6, abs=1e-15)


@pytest.mark.parametrize("heights", [(30e-3, 60e-3), (60e-3, 30e-3)])
def test_higher_peak_is_read(heights):
    vout = 1.2 + bump(GRID, 33e-6, heights[0]) + bump(GRID, 45e-6, heights[1])
    step = tran.load_step(GRID, vout, tran.schedule(GRID))
    assert step.overshoot_mv == pytest.approx(60, abs=1e-9)
    assert step.highest_at_s == pytest.approx(33e-6 if heights[0] > heights[1] else 45e-6, abs=1e-15)


# settled windows
@pytest.mark.parametrize(
    "time, where",
    [(4e-6, "before the rising ramp"), (29e-6, "before the falling ramp"), (54e-6, "at the end of the run")],
)
@pytest.mark.parametrize("span, passes", [(1e-3, True), (1.00001e-3, False)])
def test_just_past_the_settled_span(time, where, span, passes):
    vout = resistive(GRID)
    vout[at(time)] += span
    if passes:
        figures(vout=vout)
    else:
        with pytest.raises(MeasureError, match=f"has not settled {where}: it spans 1 mV"):
            figures(vout=vout)


# time steps and run length
@pytest.mark.parametrize("time", [4e-6, 5.5e-6, 40e-6])
@pytest.mark.parametrize("longer, passes", [(0, True), (0.1e-12, True), (1e-12, False)])
def test_just_past_the_step_limit(time, longer, passes):
    grid = GRID.copy()
    grid[at(time)] += longer
    if passes:
        figures(time=grid)
    else:
        with pytest.raises(MeasureError, match="time step of 2.001 ns"):
            figures(time=grid)


def test_long_steps_before_the_first_window_pass():
    grid = np.delete(GRID, np.arange(at(1e-6) + 1, at(1.1e-6)))
    figures(time=grid)


@pytest.mark.parametrize(
    "grid, message",
    [
        (GRID[:-1], "ends at 54.998 us"),
        (np.append(GRID[:-1], GRID[-1] - 1e-12), "ends at 54.999999 us"),
        (np.append(GRID, GRID[-1] + STEP_S), "ends at 55.002 us"),
        (GRID[1:], "starts at 0.002 us"),
    ],
)
def test_run_must_span_0_to_55_us(grid, message):
    with pytest.raises(MeasureError, match=message):
        figures(time=grid)


@pytest.mark.parametrize("change, after", [("repeat", "1.998 us"), ("swap", "2.002 us")])
def test_time_must_increase(change, after):
    grid = GRID.copy()
    if change == "repeat":
        grid[1000] = grid[999]
    else:
        grid[[1000, 1001]] = grid[[1001, 1000]]
    with pytest.raises(MeasureError, match=f"time does not increase after {after}"):
        figures(time=grid)


# load current
@pytest.mark.parametrize("time", [2e-6, 5.5e-6, 20e-6, 30.5e-6, 45e-6])
@pytest.mark.parametrize("offset, passes", [(1e-6, True), (-1e-6, True), (1.001e-6, False), (-1.001e-6, False)])
def test_just_past_the_load_tolerance(time, offset, passes):
    iload = tran.schedule(GRID)
    iload[at(time)] += offset
    if passes:
        figures(iload=iload)
    else:
        with pytest.raises(MeasureError, match=f"the load current is .* at {time * 1e6:g} us"):
            figures(iload=iload)


@pytest.mark.parametrize(
    "corners, levels",
    [
        ((0, 5.5e-6, 6.5e-6, 30e-6, 31e-6, 55e-6), (0, 0, 10e-3, 10e-3, 0, 0)),
        ((0, 5e-6, 6e-6, 30e-6, 31e-6, 55e-6), (0, 0, 9.9e-3, 9.9e-3, 0, 0)),
        ((0, 5e-6, 6e-6, 40e-6, 41e-6, 55e-6), (0, 0, 10e-3, 10e-3, 0, 0)),
        ((0, 5e-6, 6e-6, 30e-6, 31e-6, 55e-6), (0, 0, -10e-3, -10e-3, 0, 0)),
    ],
    ids=["late rise", "9.9 mA", "late fall", "reversed ammeter"],
)
def test_wrong_schedule_fails(corners, levels):
    iload = np.interp(GRID, corners, levels)
    with pytest.raises(MeasureError, match="the load current is"):
        figures(vout=resistive(GRID), iload=iload)


# columns
@pytest.mark.parametrize("column", [0, 1, 2])
def test_nan_fails(column):
    columns = [GRID.copy(), resistive(GRID), tran.schedule(GRID)]
    columns[column][5000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        tran.figures(*columns)


def test_unequal_lengths_fail():
    with pytest.raises(MeasureError, match="differ in length"):
        tran.figures(GRID, resistive(GRID)[:-1], tran.schedule(GRID))


def test_empty_columns_fail():
    with pytest.raises(MeasureError, match="0 time points"):
        tran.figures([], [], [])


# data file and command line
def write_table(path, names, columns):
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, vout=None):
    vout = resistive(GRID) if vout is None else vout
    write_table(folder / "tran.dat", ("time", "vout", "iload"), (GRID, vout, tran.schedule(GRID)))


def test_measure_reads_the_file(tmp_path):
    vout = resistive(GRID) - bump(GRID, 5.2e-6, 50e-3)
    write_run(tmp_path, vout)
    found, notes = tran.measure(tmp_path / "tran.dat")
    assert found == pytest.approx(figures(vout=vout), abs=1e-5)
    assert "lowest output at 5.2000 us" in notes[1]


def test_command_prints_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert tran.main([str(tmp_path)]) == 0
    printed = ngspice.parse(capsys.readouterr().out, list(tran.FIGURES))
    assert printed == pytest.approx({"undershoot_mv": 10, "overshoot_mv": 10, "settle_rise_us": 0.798, "settle_fall_us": 0.798})


def garble(folder, case):
    if case == "no file":
        return
    if case == "missing column":
        write_table(folder / "tran.dat", ("time", "vout"), (GRID, resistive(GRID)))
        return
    write_run(folder)
    text = (folder / "tran.dat").read_text()
    bad = {"nan": "nan", "not a number": "1.2OOOOOOOe+00"}[case]
    (folder / "tran.dat").write_text(text.replace("1.20000000e+00", bad, 1))


GARBLED = [
    ("no file", "tran.dat: no such data file"),
    ("missing column", "real column 'iload'"),
    ("nan", "'vout' is not finite in data row 1"),
    ("not a number", "'1.2OOOOOOOe\\+00' is not a number"),
]


@pytest.mark.parametrize("case, message", GARBLED)
def test_garbled_file_fails(tmp_path, case, message):
    garble(tmp_path, case)
    with pytest.raises(MeasureError, match=message):
        tran.measure(tmp_path / "tran.dat")


@pytest.mark.parametrize("case, message", GARBLED)
def test_post_command_fails_on_a_garbled_file(tmp_path, case, message):
    garble(tmp_path, case)
    done = post(tmp_path, "tran")
    assert done.returncode == 1
    assert done.stdout == ""
    assert re.search(message, done.stderr)


# second-order stand-in: 1.2 V behind 1 ohm and 17 uH, 833 ohm across them, 50 pF at VOUT
R, L, RP, C = 1.0, 17e-6, 833.0, 50e-12
SLEW = tran.LOAD_A / (tran.RISE_END_S - tran.RISE_START_S)


def second_order_drop(time):
    """Drop of VOUT below 1.2 V while the load ramps up from 0 at 10 mA/us, `time` from the ramp's start.

    Z(s) = RP (R + sL) / (s^2 L C RP + s (L + R C RP) + R + RP). For the ramp SLEW/s^2 the
    partial fractions give SLEW (Z(0) t + Z'(0) + r1 e^(p1 t) + r2 e^(p2 t)).
    """
    numerator = [RP * L, RP * R]
    denominator = [L * C * RP, L + R * C * RP, R + RP]
    poles = np.roots(denominator)
    residues = [np.polyval(numerator, p) / (np.polyval(np.polyder(denominator), p) * p**2) for p in poles]
    resistance = R * RP / (R + RP)
    inductance = RP**2 * (L - R**2 * C) / (R + RP) ** 2
    ringing = sum(r * np.exp(p * time) for r, p in zip(residues, poles))
    return SLEW * (resistance * time + inductance + ringing.real)


def test_second_order_in_closed_form():
    # poles at 5.46 MHz with damping 0.351
    natural = math.sqrt((R + RP) / (L * C * RP))
    damping = (1 / (C * RP) + R / L) / (2 * natural)
    assert natural / (2 * math.pi) == pytest.approx(5.46e6, rel=1e-3)
    assert damping == pytest.approx(0.351, abs=1e-3)
    assert second_order_drop(0.0) == pytest.approx(0, abs=1e-12)

    # deepest 98 ns into the ramp, 180 mV at its end
    deepest = brentq(lambda time: second_order_drop(time + 1e-12) - second_order_drop(time - 1e-12), 20e-9, 180e-9)
    assert deepest == pytest.approx(97.96e-9, abs=0.01e-9)
    assert second_order_drop(deepest) == pytest.approx(0.22288, abs=1e-5)
    assert second_order_drop(1e-6) == pytest.approx(0.17958, abs=1e-5)

    # textbook check: L di/dt with its step overshoot, plus the ramp through 1 ohm
    overshoot = math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    textbook = L * SLEW * (1 + overshoot) + R * SLEW * deepest
    assert textbook == pytest.approx(second_order_drop(deepest), abs=1e-3)


@pytest.mark.slow
def test_second_order_bench(simulate):
    folder = simulate("tran", "tran_second_order.spice", vdd=1.6, cload="50p")
    columns = read_table(folder / "tran.dat", real=("time", "vout", "iload"))
    time, vout = columns["time"], columns["vout"]
    step = tran.load_step(time, vout, columns["iload"])

    deepest = brentq(lambda time: second_order_drop(time + 1e-12) - second_order_drop(time - 1e-12), 20e-9, 180e-9)
    assert step.undershoot_mv == pytest.approx(second_order_drop(deepest) * 1e3, abs=0.1)
    assert step.lowest_at_s - tran.RISE_START_S == pytest.approx(deepest, abs=STEP_S)

    # a window opened at the end of the ramp would miss 43 mV of it
    after_ramp = (time >= tran.RISE_END_S) & (time <= tran.FALL_START_S)
    late_reading = (step.no_load_v - vout[after_ramp].min()) * 1e3
    assert late_reading == pytest.approx(second_order_drop(1e-6) * 1e3, abs=0.1)
    assert step.undershoot_mv - late_reading > 40

    # the network is linear, so the falling ramp mirrors the rising one
    assert step.no_load_v - step.full_load_v == pytest.approx(R * RP / (R + RP) * tran.LOAD_A, abs=1e-7)
    assert step.overshoot_mv == pytest.approx(second_order_drop(deepest) * 1e3, abs=0.1)
    assert step.highest_at_s - tran.FALL_START_S == pytest.approx(deepest, abs=STEP_S)
    assert step.settle_rise_us == pytest.approx(step.settle_fall_us, abs=STEP_S * 1e6)


@pytest.mark.slow
def test_post_command_on_the_second_order_bench(simulate):
    folder = simulate("tran", "tran_second_order.spice", vdd=1.6, cload="50p")
    found, _ = tran.measure(folder / "tran.dat")
    done = post(folder, "tran")
    assert done.returncode == 0, done.stderr
    assert ngspice.parse(done.stdout, list(tran.FIGURES)) == pytest.approx(found, rel=1e-6)


# RC stand-in: 1.2 V behind rrise, handed over to a source behind rfall at full load, 10 nF at VOUT
def rc_settling_us(ohms):
    """Time from the start of a ramp until VOUT lags its final value by 2 mV."""
    tau = ohms * 10e-9
    ramp = tran.RISE_END_S - tran.RISE_START_S
    lag = ohms * SLEW * tau * (1 - math.exp(-ramp / tau))
    return (ramp + tau * math.log(lag / tran.SETTLE_BAND_V)) * 1e6


@pytest.mark.slow
@pytest.mark.parametrize("rrise, rfall", [(10, 5), (5, 10)])
def test_rc_bench_against_the_closed_form(simulate, rrise, rfall):
    folder = simulate("tran", "tran_handover.spice", vdd=1.6, cload="10n", rrise=rrise, rfall=rfall)
    step = tran.load_step(**read_table(folder / "tran.dat", real=("time", "vout", "iload")))

    # each edge reads its own source resistance times 10 mA
    assert step.undershoot_mv == pytest.approx(rrise * 10, abs=1e-4)
    assert step.overshoot_mv == pytest.approx(rfall * 10, abs=1e-4)
    assert step.full_load_v == pytest.approx(1.2 - rrise * tran.LOAD_A, abs=1e-7)
    assert step.end_v == pytest.approx(1.2 - rrise * tran.LOAD_A + rfall * tran.LOAD_A, abs=1e-7)

    # the last point outside the band lies less than one step before the closed-form figure
    for found, ohms in ((step.settle_rise_us, rrise), (step.settle_fall_us, rfall)):
        assert rc_settling_us(ohms) - STEP_S * 1e6 - 1e-4 < found <= rc_settling_us(ohms) + 1e-4


@pytest.mark.slow
@pytest.mark.parametrize(
    "old, new, message",
    [
        ("6u 10m 30u 10m", "6.5u 10m 30u 10m", "the load current is"),
        ("30u 10m 31u 0", "30u 10m 30.5u 0", "the load current is"),
        ("tran 1n 55u 0 2n", "tran 1n 55u 0 5n", "longer than the bench's limit of 2 ns"),
        ("tran 1n 55u 0 2n", "tran 1n 50u 0 2n", "ends at 50 us"),
    ],
)
def test_wrong_deck_fails(repo, simulate, old, new, message):
    deck = (repo / "benches" / "tran.sp").read_text()
    assert deck.count(old) == 1
    folder = simulate("tran", "tran_second_order.spice", deck=deck.replace(old, new), vdd=1.6, cload="50p")
    done = post(folder, "tran")
    assert done.returncode == 1
    assert message in done.stderr


def test_load_source_is_the_bench_s(repo):
    # decks of our own take the load from amesize.measure.tran; it must be the bench's own line
    bench = (repo / "benches" / "tran.sp").read_text().splitlines()
    line = tran.load_source()
    (found,) = [text for text in bench if text.startswith("Iload ")]

    def parse(text):
        scale = {"u": 1e-6, "m": 1e-3}
        words = text.split("pwl(")[1].rstrip(")").split()
        return [float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word) for word in words]

    assert parse(line) == pytest.approx(parse(found))
    assert line.split("pwl(")[0] == found.split("pwl(")[0]
