import re

import numpy as np
import pytest

from amesize.measure import MeasureError, settle
from conftest import post

STARTUP = settle.EVENTS["startup"]
SUFFIXES = {"u": 1e-6, "n": 1e-9}


def seconds(text):
    return float(text[:-1]) * SUFFIXES[text[-1]] if text[-1] in SUFFIXES else float(text)


def table(event, step=10e-9, start=None):
    """Times of the bench's written part, 60 us before the end, and a flat 1.2 V output."""
    start = event.run_end_s - 60e-6 if start is None else start
    count = int(round((event.run_end_s - start) / step))
    time = np.linspace(start, event.run_end_s, count + 1)
    return time, np.full(time.size, 1.2)


def at(time, when):
    return int(np.argmin(np.abs(time - when)))


def run_post(tmp_path, bench, text):
    event = settle.EVENTS[bench]
    (tmp_path / event.file_name).write_text(text)
    return post(tmp_path, "settle", bench)


# decks against the schedules
@pytest.mark.parametrize("bench", sorted(settle.EVENTS))
def test_deck_follows_the_schedule(repo, bench):
    event = settle.EVENTS[bench]
    # the lines every bench shares are checked in test_measure_benches.py
    lines = [line.strip() for line in (repo / event.deck).read_text().splitlines()]

    (tran,) = [line.split() for line in lines if line.startswith("tran ")]
    assert seconds(tran[2]) == pytest.approx(event.run_end_s, rel=1e-12)
    assert seconds(tran[3]) <= event.run_end_s - settle.WINDOW_S
    assert seconds(tran[4]) == pytest.approx(settle.MAX_STEP_S, rel=1e-12)
    assert (tran[5:] == ["uic"]) == (bench == "startup")

    (supply,) = [line for line in lines if line.startswith("Vin ")]
    points = re.search(r"pwl\((.*)\)", supply)[1].split()
    assert seconds(points[-2]) == pytest.approx(event.event_end_s, rel=1e-12)
    assert points[-1] == "{vdd}"
    assert f"wrdata {event.file_name} vout" in lines


# extremes
@pytest.mark.parametrize("low_first", [True, False])
def test_extremes_in_either_order(low_first):
    time, vout = table(STARTUP)
    first, second = at(time, 470e-6), at(time, 500e-6)
    vout[first], vout[second] = (1.1, 1.3) if low_first else (1.3, 1.1)
    assert settle.figures(time, vout, STARTUP) == {"vout_low_v": 1.1, "vout_high_v": 1.3}


@pytest.mark.parametrize("shift, counted", [(-10e-9, False), (0.0, True)])
def test_window_edge(shift, counted):
    # a point 10 ns before the last 50 us is left out, one on the edge is counted
    time, vout = table(STARTUP)
    edge = at(time, STARTUP.run_end_s - settle.WINDOW_S + shift)
    vout[edge] = 1.0
    vout[edge - 1] = 1.5
    assert settle.figures(time, vout, STARTUP)["vout_low_v"] == (1.0 if counted else 1.2)
    assert settle.figures(time, vout, STARTUP)["vout_high_v"] == 1.2


# steps
def test_step_at_the_limit_passes():
    time, vout = table(STARTUP, step=settle.MAX_STEP_S)
    assert settle.figures(time, vout, STARTUP)["vout_low_v"] == 1.2


def test_step_just_over_the_limit_fails():
    time, vout = table(STARTUP, step=10e-9)
    late = at(time, 490e-6)
    time = np.delete(time, [late])
    time[late] += 0.01e-9
    vout = vout[:time.size]
    with pytest.raises(MeasureError, match="longer than the bench's limit of 20 ns"):
        settle.figures(time, vout, STARTUP)


def test_step_into_the_window_counts():
    time, vout = table(STARTUP, step=10e-9)
    edge = at(time, STARTUP.run_end_s - settle.WINDOW_S)
    keep = np.ones(time.size, bool)
    keep[edge - 3:edge] = False
    with pytest.raises(MeasureError, match="longer than"):
        settle.figures(time[keep], vout[keep], STARTUP)


# runs that cannot be judged
def test_run_ending_early_fails():
    time, vout = table(STARTUP)
    with pytest.raises(MeasureError, match="not at the bench's 510 us"):
        settle.figures(time[:-2], vout[:-2], STARTUP)


def test_data_starting_inside_the_window_fails():
    time, vout = table(STARTUP, start=461e-6)
    with pytest.raises(MeasureError, match="after the window's start"):
        settle.figures(time, vout, STARTUP)


def test_time_going_back_fails():
    time, vout = table(STARTUP)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError, match="does not increase"):
        settle.figures(time, vout, STARTUP)


def test_not_finite_output_fails():
    time, vout = table(STARTUP)
    vout[-5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        settle.figures(time, vout, STARTUP)


def test_too_short_a_wait_fails():
    short = settle.Event("benches/startup.sp", "startup.dat", 20e-6, 510e-6)
    time, vout = table(short)
    with pytest.raises(MeasureError, match="under 500 us"):
        settle.figures(time, vout, short)


# post command
def test_post_prints_both_figures(tmp_path):
    time, vout = table(STARTUP, step=20e-9)
    vout[at(time, 480e-6)] = 1.19
    text = "time vout\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, vout))
    done = run_post(tmp_path, "startup", text)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["vout_low_v = 1.19", "vout_high_v = 1.2"]


def test_post_refuses_a_garbled_line(tmp_path):
    done = run_post(tmp_path, "line_step", "time vout\n5.31e-04 1.2x\n")
    assert done.returncode == 1
    assert "is not a number" in done.stderr


def test_post_refuses_a_missing_file(tmp_path):
    done = post(tmp_path, "settle", "dropout_exit")
    assert done.returncode == 1
    assert "no such data file" in done.stderr


@pytest.mark.parametrize("argument", ["", "shutdown"])
def test_post_needs_a_known_bench(tmp_path, argument):
    done = post(tmp_path, "settle", *argument.split())
    assert done.returncode == 2
    assert "give one of startup, line_step, dropout_exit" in done.stderr


# each deck on a stand-in whose output is 1.21 V with 30 mV of 100 kHz on it; the figures in
# closed form are 1.18 V and 1.24 V, and 20 ns steps sample a peak to within 2 uV
@pytest.mark.slow
@pytest.mark.parametrize("bench", sorted(settle.EVENTS))
def test_deck_on_a_sine_against_the_closed_form(simulate, bench):
    folder = simulate(bench, "../settle/sine_cell.spice", vdd=1.8, iload=0.01, cload=50e-12)
    done = post(folder, "settle", bench)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(found["vout_low_v"]) == pytest.approx(1.18, abs=1e-5)
    assert float(found["vout_high_v"]) == pytest.approx(1.24, abs=1e-5)


# a sign-off run of the start-up before the mend of the push side's enhancement
def test_oscillating_start_up_reads_outside_both_limits(repo):
    columns = settle.read_table(repo / "tests" / "fixtures" / "settle" / "startup_ss_cold_oscillating.dat", real=("time", "vout"))
    found = settle.figures(columns["time"], columns["vout"], STARTUP)
    assert found == {"vout_low_v": pytest.approx(1.073621, abs=1e-6), "vout_high_v": pytest.approx(1.320221, abs=1e-6)}
    assert found["vout_low_v"] < 1.164 and found["vout_high_v"] > 1.236
