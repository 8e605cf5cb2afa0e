"""Figures from the data files that the regulator's benches write in their run folders."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


# what ngspice printed for the deck, as sign-off writes it in the run folder
RUN_LOG = "run.log"
SOURCE_STEPPING = re.compile(r"^\s*Note: Starting source stepping", re.M)
# ngspice prints one such line when a sweep has ended
SWEEP_ENDED = re.compile(r"^\s*No\. of Data Rows\s*:", re.M)


class MeasureError(RuntimeError):
    pass


def source_steps(log):
    return len(SOURCE_STEPPING.findall(log))


def check_warm(log, sweep_count):
    """A dc sweep that starts each point from the one before source-steps at most at its first point.

    A log that does not show every sweep ended fails, so that a cut or empty log never reads as no notes.
    """
    ended = len(SWEEP_ENDED.findall(log))
    if ended != sweep_count:
        raise MeasureError(f"the log shows {ended} sweeps ended, not {sweep_count}")
    found = source_steps(log)
    if found > sweep_count:
        raise MeasureError(f"{found} source-stepping notes in a deck of {sweep_count} sweeps: "
                           "points after the first were solved from a fresh start")
    return found


def read_table(path, real=(), complex=()):
    """Named columns of a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale set.

    A complex vector takes two columns under the same name, real part first.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    header = lines[0][1]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: the first line holds numbers, not vector names (set wr_vecnames)")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} values under {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}:{number}: {bad!r} is not a number") from None
    if not rows:
        raise MeasureError(f"{path}: no data under the names")
    data = np.array(rows)

    columns = {}
    for name in real:
        places = [place for place, label in enumerate(header) if label == name]
        if len(places) != 1:
            raise MeasureError(f"{path}: expected one real column '{name}', found {len(places)}")
        columns[name] = data[:, places[0]]
    for name in complex:
        places = [place for place, label in enumerate(header) if label == name]
        if len(places) != 2 or places[1] != places[0] + 1:
            raise MeasureError(f"{path}: expected a complex column pair '{name}', found {len(places)} columns")
        columns[name] = data[:, places[0]] + 1j * data[:, places[1]]

    for name, values in columns.items():
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{path}: '{name}' is not finite in data row {bad[0] + 1}")
    return columns


def real_columns(**named):
    """The named columns as float arrays, after checking that they are finite and of one length."""
    try:
        arrays = [np.asarray(values, dtype=float) for values in named.values()]
    except (TypeError, ValueError) as err:
        raise MeasureError(f"a column is not numeric ({err})") from None
    if any(values.ndim != 1 for values in arrays) or len({values.shape for values in arrays}) != 1:
        raise MeasureError(f"the {', '.join(named)} columns differ in length")
    for name, values in zip(named, arrays):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"'{name}' is not finite at every point")
    return arrays


def run_steps(time, run_end_s, resolution_s):
    """Time steps of a transient run, after checking that time increases and ends at the bench's end."""
    steps = np.diff(time)
    if np.any(steps <= 0):
        at = np.flatnonzero(steps <= 0)[0]
        raise MeasureError(f"time does not increase after {time[at] * 1e6:.6g} us (data row {at + 1})")
    if abs(time[-1] - run_end_s) > resolution_s:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.9g} us, not at the bench's {run_end_s * 1e6:g} us")
    return steps


def check_sweep(freq, points_per_decade):
    """Sort order of a frequency sweep, after checking that it is dense enough."""
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2:
        raise MeasureError(f"{freq.size} frequency points, too few for a sweep")
    if not np.all(np.isfinite(freq)):
        raise MeasureError("the sweep holds a frequency that is not finite")
    if np.any(freq <= 0):
        raise MeasureError("the sweep holds a frequency at or below 0 Hz")
    order = np.argsort(freq, kind="stable")
    ordered = freq[order]
    if np.any(np.diff(ordered) == 0):
        raise MeasureError("the sweep holds the same frequency twice")

    # a relative slack of 1e-9 lets an exact N points a decade pass despite rounding in log10
    decades = math.log10(ordered[-1] / ordered[0])
    if freq.size - 1 < points_per_decade * decades * (1 - 1e-9):
        raise MeasureError(
            f"{freq.size} points over {decades:.3g} decades, fewer than {points_per_decade} a decade"
        )

    # A gap is refused even when the sweep holds enough points on average, because a figure
    # interpolated across it would stand for points that were never simulated. wrdata's
    # 9 digits move a step by up to 1e-7 of itself, hence the slack.
    steps = np.diff(np.log10(ordered))
    widest = int(np.argmax(steps))
    if steps[widest] * points_per_decade > 1 + 1e-6:
        raise MeasureError(
            f"the sweep steps from {ordered[widest]:.4g} Hz to {ordered[widest + 1]:.4g} Hz, "
            f"wider than 1/{points_per_decade} decade"
        )
    return order


def interpolate_log(freq, values, at):
    """Linear interpolation of `values` in log frequency; `freq` ascending."""
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"the sweep from {freq[0]:.4g} Hz to {freq[-1]:.4g} Hz does not reach {at:.4g} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), values))


def main(measure, file_name, argv=None, prog=None, sweeps=None):
    """Command line of a measurement: read FILE_NAME in the run folder, print `name = value` lines.

    Sign-off takes every line of the output that starts with a name and '=' as a figure, stderr
    included, so a note must never start that way. With `sweeps`, the run's log must show that
    many dc sweeps, each source-stepped at its first point at most.
    """
    parser = argparse.ArgumentParser(prog=prog, description=f"Figures from {file_name} in a bench's run folder.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{parser.prog}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if sweeps is not None:
            log = Path(folder) / RUN_LOG
            if not log.is_file():
                raise MeasureError(f"{log}: no run log to read the sweeps' starts from")
            check_warm(log.read_text(errors="replace"), sweeps)
        figures, notes = measure(Path(folder) / file_name)
    except MeasureError as err:
        print(f"{parser.prog}: {err}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{parser.prog}: {name} came out as {value}, so no figure is printed", file=sys.stderr)
            return 1

    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
