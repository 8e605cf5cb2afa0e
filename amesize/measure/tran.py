"""Undershoot, overshoot and settling times from the tran bench's load step."""

import sys
from dataclasses import dataclass

import numpy as np

from amesize.measure import MeasureError, main as run_main, read_table, real_columns, run_steps

FILE_NAME = "tran.dat"

# load schedule of benches/tran.sp: 0 to 10 mA and back, each ramp 1 us
LOAD_A = 10e-3
RISE_START_S = 5e-6
RISE_END_S = 6e-6
FALL_START_S = 30e-6
FALL_END_S = 31e-6
RUN_END_S = 55e-6

SETTLED_WINDOW_S = 2e-6
SETTLED_SPAN_V = 1e-3
SETTLE_BAND_V = 2e-3
MAX_STEP_S = 2e-9
LOAD_TOLERANCE_A = 1e-6
FIGURES = ("undershoot_mv", "overshoot_mv", "settle_rise_us", "settle_fall_us")

# wrdata writes 9 digits, which rounds a time near 55 us to 0.1 ps, so the step limit and
# the ends of the run are given 0.2 ps
TIME_RESOLUTION_S = 0.2e-12

# lets a limit met exactly pass despite rounding in the subtraction
RELATIVE_SLACK = 1e-9


@dataclass
class LoadStep:
    undershoot_mv: float
    overshoot_mv: float
    settle_rise_us: float
    settle_fall_us: float
    no_load_v: float
    full_load_v: float
    end_v: float
    lowest_at_s: float
    highest_at_s: float


def load_source():
    """The load of benches/tran.sp as an ngspice current source, for decks of our own."""
    return (f"Iload VOUT LOAD dc 0 pwl(0 0 {RISE_START_S:g} 0 {RISE_END_S:g} {LOAD_A:g} "
            f"{FALL_START_S:g} {LOAD_A:g} {FALL_END_S:g} 0)")


def schedule(time):
    """Load current of the bench at each time, in A."""
    corners = (0.0, RISE_START_S, RISE_END_S, FALL_START_S, FALL_END_S, RUN_END_S)
    return np.interp(time, corners, (0.0, 0.0, LOAD_A, LOAD_A, 0.0, 0.0))


def load_step(time, vout, iload):
    time, vout, iload = real_columns(time=time, vout=vout, iload=iload)
    if time.size < 2:
        raise MeasureError(f"{time.size} time points, too few for a transient run")
    check_time(time)
    check_load(time, iload)

    no_load = settled(time, vout, RISE_START_S - SETTLED_WINDOW_S, RISE_START_S, "before the rising ramp")
    full_load = settled(time, vout, FALL_START_S - SETTLED_WINDOW_S, FALL_START_S, "before the falling ramp")
    end = settled(time, vout, RUN_END_S - SETTLED_WINDOW_S, RUN_END_S, "at the end of the run")

    # Both windows open at the start of their ramp, because an underdamped loop peaks
    # inside the ramp and is already recovering when the ramp ends.
    after_rise = window(time, RISE_START_S, FALL_START_S)
    after_fall = window(time, FALL_START_S, RUN_END_S)
    lowest = after_rise[np.argmin(vout[after_rise])]
    highest = after_fall[np.argmax(vout[after_fall])]

    return LoadStep(
        undershoot_mv=float((no_load - vout[lowest]) * 1e3),
        overshoot_mv=float((vout[highest] - full_load) * 1e3),
        settle_rise_us=settling_time(time, vout, after_rise, full_load, RISE_START_S) * 1e6,
        settle_fall_us=settling_time(time, vout, after_fall, end, FALL_START_S) * 1e6,
        no_load_v=no_load,
        full_load_v=full_load,
        end_v=end,
        lowest_at_s=float(time[lowest]),
        highest_at_s=float(time[highest]),
    )


def figures(time, vout, iload):
    """undershoot_mv, overshoot_mv, settle_rise_us and settle_fall_us; `iload` positive while the load sinks."""
    step = load_step(time, vout, iload)
    return {name: getattr(step, name) for name in FIGURES}


def check_time(time):
    steps = run_steps(time, RUN_END_S, TIME_RESOLUTION_S)
    if abs(time[0]) > TIME_RESOLUTION_S:
        raise MeasureError(f"the run starts at {time[0] * 1e6:.6g} us, not at 0")

    # A coarser step could step over the peak at 0 pF, which comes about 100 ns into the rising
    # ramp (reports/ldo_schematic.md). Every step from the first settled window on counts.
    inside = np.flatnonzero((time[1:] > RISE_START_S - SETTLED_WINDOW_S) & (time[:-1] < RUN_END_S))
    longest = inside[np.argmax(steps[inside])]
    if steps[longest] > (MAX_STEP_S + TIME_RESOLUTION_S) * (1 + RELATIVE_SLACK):
        raise MeasureError(
            f"a time step of {steps[longest] * 1e9:.6g} ns at {time[longest] * 1e6:.6g} us, "
            f"longer than the bench's limit of {MAX_STEP_S * 1e9:g} ns"
        )


def check_load(time, iload):
    """The load current must follow the bench's schedule, ramps included."""
    error = np.abs(iload - schedule(time))
    worst = int(np.argmax(error))
    if error[worst] > LOAD_TOLERANCE_A * (1 + RELATIVE_SLACK):
        raise MeasureError(
            f"the load current is {iload[worst] * 1e3:.6g} mA at {time[worst] * 1e6:.6g} us where the bench "
            f"draws {schedule(time[worst]) * 1e3:.6g} mA (tolerance {LOAD_TOLERANCE_A * 1e6:g} uA)"
        )


def window(time, start, stop):
    inside = np.flatnonzero((time >= start - TIME_RESOLUTION_S) & (time <= stop + TIME_RESOLUTION_S))
    if inside.size < 2:
        raise MeasureError(f"{inside.size} time points from {start * 1e6:g} us to {stop * 1e6:g} us")
    return inside


def settled(time, vout, start, stop, where):
    """Mean output over a window in which it must have settled."""
    values = vout[window(time, start, stop)]
    span = values.max() - values.min()
    if span > SETTLED_SPAN_V * (1 + RELATIVE_SLACK):
        raise MeasureError(
            f"the output has not settled {where}: it spans {span * 1e3:.4g} mV from {start * 1e6:g} us "
            f"to {stop * 1e6:g} us, more than {SETTLED_SPAN_V * 1e3:g} mV"
        )
    return float(values.mean())


def settling_time(time, vout, inside, target, start):
    """From `start` to the last point of `inside` outside the band about `target`, 0 when none is."""
    outside = inside[np.abs(vout[inside] - target) > SETTLE_BAND_V * (1 + RELATIVE_SLACK)]
    if not outside.size:
        return 0.0
    return float(time[outside[-1]] - start)


def measure(path):
    columns = read_table(path, real=("time", "vout", "iload"))
    step = load_step(columns["time"], columns["vout"], columns["iload"])
    notes = [
        f"settled output {step.no_load_v:.6f} V before the rise, {step.full_load_v:.6f} V before the fall, "
        f"{step.end_v:.6f} V at the end",
        f"lowest output at {step.lowest_at_s * 1e6:.4f} us, highest at {step.highest_at_s * 1e6:.4f} us",
    ]
    return {name: getattr(step, name) for name in FIGURES}, notes


def main(argv=None):
    return run_main(measure, FILE_NAME, argv, prog="amesize.measure.tran")


if __name__ == "__main__":
    sys.exit(main())
