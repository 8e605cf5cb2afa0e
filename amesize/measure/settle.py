"""Lowest and highest VOUT over the last 50 us of a run that follows a start-up or a supply event."""

import sys
from dataclasses import dataclass
from functools import partial

import numpy as np

from amesize.measure import MeasureError, main as run_main, read_table, real_columns, run_steps


@dataclass(frozen=True)
class Event:
    deck: str
    file_name: str
    event_end_s: float
    run_end_s: float


# schedules of the benches; tests/test_measure_settle.py holds them against the decks
EVENTS = {
    "startup": Event("benches/startup.sp", "startup.dat", 10e-6, 510e-6),
    "line_step": Event("benches/line_step.sp", "line_step.dat", 31e-6, 531e-6),
    "dropout_exit": Event("benches/dropout_exit.sp", "dropout_exit.dat", 15e-6, 515e-6),
}
WINDOW_S = 50e-6
AFTER_EVENT_S = 500e-6

# a coarser limit can damp the event itself and miss an oscillation (doc/benches.md)
MAX_STEP_S = 20e-9

# wrdata writes 9 digits, which rounds a time near 500 us to 1 ps
TIME_RESOLUTION_S = 2e-12


def figures(time, vout, event):
    """vout_low_v and vout_high_v, the extremes of VOUT over the last WINDOW_S of the run."""
    time, vout = real_columns(time=time, vout=vout)
    if time.size < 2:
        raise MeasureError(f"{time.size} time points, too few for a transient run")
    if event.run_end_s - event.event_end_s < AFTER_EVENT_S:
        raise MeasureError(f"the run ends {(event.run_end_s - event.event_end_s) * 1e6:.6g} us after the event, "
                           f"under {AFTER_EVENT_S * 1e6:g} us")

    steps = run_steps(time, event.run_end_s, TIME_RESOLUTION_S)
    start = event.run_end_s - WINDOW_S
    if time[0] > start + TIME_RESOLUTION_S:
        raise MeasureError(f"the data start at {time[0] * 1e6:.6g} us, after the window's start at {start * 1e6:g} us")

    inside = np.flatnonzero(time >= start - TIME_RESOLUTION_S)
    if inside.size < 2:
        raise MeasureError(f"{inside.size} time points in the last {WINDOW_S * 1e6:g} us")

    # the step into the window counts too
    first = max(inside[0] - 1, 0)
    longest = first + int(np.argmax(steps[first:]))
    if steps[longest] > MAX_STEP_S + TIME_RESOLUTION_S:
        raise MeasureError(f"a time step of {steps[longest] * 1e9:.6g} ns at {time[longest] * 1e6:.6g} us, "
                           f"longer than the bench's limit of {MAX_STEP_S * 1e9:g} ns")
    return {"vout_low_v": float(vout[inside].min()), "vout_high_v": float(vout[inside].max())}


def measure(path, event):
    columns = read_table(path, real=("time", "vout"))
    found = figures(columns["time"], columns["vout"], event)
    return found, []


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] not in EVENTS:
        print(f"amesize.measure.settle: give one of {', '.join(EVENTS)}, then the run folder or none", file=sys.stderr)
        return 2
    event = EVENTS[argv[0]]
    return run_main(partial(measure, event=event), event.file_name, argv[1:],
                    prog=f"amesize.measure.settle {argv[0]}")


if __name__ == "__main__":
    sys.exit(main())
