"""The dc and dropout benches with and without their warm start, and gmin stepping where the two differ.

The kit's compatibility mode makes ngspice solve every point of a dc sweep from a fresh start. The
benches carry one event-driven instance so that ngspice takes its mixed-signal sweep, which starts
each point from the one before. This module runs the benches both ways on the regulator schematic
and holds the figures of the two routes to each other.
"""

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from amesize.devices import ngspice
from amesize.measure import MeasureError, check_warm, dc, dropout, source_steps
from amesize.revision import RevisionError, commit
from amesize.sizing import estimate

LIMITS = Path("signoff/ldo.limits.toml")
CELLS = Path("cells")
BENCHES = Path("benches")
FIGURES = Path("tests/cases/sweep_start/figures.json")

MEASURES = {"dc": dc, "dropout": dropout}
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_rhigh")
VINS_V = (1.4, 1.8)
SEEDS = (1, 2, 3)

# figure: (unit in SI, bound in SI)
BOUNDS = {
    "vout_min_v": (1.0, 10e-6),
    "vout_max_v": (1.0, 10e-6),
    "iq_max_ua": (1e-6, 30e-9),
    "dropout_mv": (1e-3, 10e-6),
    "vout_ref_v": (1.0, 10e-6),
    "vin_dropout_v": (1.0, 10e-6),
}

WARM_MODEL = "warm_start"
ROUTES = ("warm", "fresh", "gmin")


class SweepStartError(RuntimeError):
    pass


# decks
def bench_body(text):
    """Lines of a bench deck without its title and .end."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SweepStartError("the deck has no title line")
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise SweepStartError("the deck does not end with .end")
    return body[:-1]


def is_warm_line(line):
    words = line.split()
    if len(words) >= 2 and words[0].lower() == ".model" and words[1].lower() == WARM_MODEL:
        return True
    return len(words) >= 2 and words[0][:1].lower() == "a" and words[-1].lower() == WARM_MODEL


def without_warm_start(body):
    """The bench as it was before the mend: the event-driven instance and its model taken out."""
    kept = [line for line in body if not is_warm_line(line)]
    if len(body) - len(kept) != 2:
        raise SweepStartError(f"the deck holds {len(body) - len(kept)} warm-start lines, not an instance and its model")
    return kept


def sweeps(body):
    """Count of dc analyses in the deck's control block."""
    count = sum(1 for line in body if re.match(r"\s*dc\s", line, re.I))
    if not count:
        raise SweepStartError("the deck runs no dc sweep")
    return count


def run_deck(bench, body, corner, vdd, seed, route, kit="sky130A", cells=CELLS):
    """A whole deck as sign-off stages it: models of the corner, its temperature, vdd, the cells."""
    if route not in ROUTES:
        raise SweepStartError(f"no route '{route}'")
    cells = Path(cells).resolve()
    models = estimate.model_lines(kit, corner, mismatch=seed is not None, written_out=True)
    options = f".option seed={seed or 1}" + ("" if route == "gmin" else " gminsteps=0")
    body = body if route == "warm" else without_warm_start(body)
    return "\n".join([
        f"* ldo {bench} at {corner['name']}, VIN {vdd:g} V, seed {seed}, {route} route",
        *models,
        options,
        f".temp {corner['temp']:g}",
        f".param vdd={vdd:g}",
        f".include {cells / 'ldo_pass.spice'}",
        f".include {cells / 'ldo.spice'}",
        *body,
        ".end",
    ]) + "\n"


# one run
ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.M)


def newton_iterations(log):
    """The count that `rusage totiter` prints; a log without exactly one such line fails."""
    found = ITERATIONS.findall(log)
    if len(found) != 1:
        raise SweepStartError(f"the log holds {len(found)} counts of Newton iterations, not one")
    return int(found[0])


def run_point(bench, corner, vdd, seed, route, runs, benches=BENCHES, cells=CELLS):
    body = bench_body((Path(benches) / f"{bench}.sp").read_text())
    folder, printed = ngspice.execute(run_deck(bench, body, corner, vdd, seed, route, cells=cells), runs)
    # ngspice writes its notes to standard error
    log = printed + (folder / "ngspice.err").read_text()
    measure = MEASURES[bench]
    try:
        found, _ = measure.measure(folder / measure.FILE_NAME)
        steps = check_warm(log, sweeps(body)) if route == "warm" else source_steps(log)
    except MeasureError as err:
        raise SweepStartError(f"{folder}: {err}") from None
    return {**found, "source_steps": steps}


# comparison
def differences(first, second):
    """{figure: |difference| in SI} over the figures both hold; a figure in one only fails."""
    names = set(first) - {"source_steps"}
    if names != set(second) - {"source_steps"}:
        raise SweepStartError(f"the routes print different figures: {sorted(names ^ (set(second) - {'source_steps'}))}")
    found = {}
    for name in sorted(names):
        if name not in BOUNDS:
            raise SweepStartError(f"no bound for figure '{name}'")
        unit, _ = BOUNDS[name]
        found[name] = abs(first[name] - second[name]) * unit
    return found


def agree(first, second):
    return all(found <= BOUNDS[name][1] for name, found in differences(first, second).items())


def verdict(warm, fresh, gmin=None):
    """'same', or 'fresh off the curve' where gmin stepping sides with the warm route; anything else raises."""
    if agree(warm, fresh):
        return "same"
    if gmin is None:
        raise SweepStartError("the routes differ and gmin stepping was not run to decide")
    on_warm, on_fresh = agree(warm, gmin), agree(fresh, gmin)
    if on_warm and not on_fresh:
        return "fresh off the curve"
    if on_fresh and not on_warm:
        raise SweepStartError("gmin stepping sides with the fresh route: the warm route is off the curve")
    raise SweepStartError("gmin stepping agrees with " + ("both routes" if on_warm else "neither route"))


def point_key(bench, corner, vdd, seed):
    return f"{bench} {corner} {'sweep' if vdd is None else f'{vdd:g}'} {seed}"


def points():
    found = [("dc", corner, vdd, seed) for corner in CORNERS for vdd in VINS_V for seed in SEEDS]
    # the dropout bench sweeps VIN itself from 1.8 V
    return found + [("dropout", corner, None, seed) for corner in CORNERS for seed in SEEDS]


def run_all(limits, runs, workers, routes=("warm", "fresh"), cells=CELLS):
    corners = estimate.read_corners(limits)
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SweepStartError(f"{limits}: no corner {missing[0]}")

    def one(job):
        (bench, corner, vdd, seed), route = job
        return run_point(bench, corners[corner], dropout.VIN_START_V if vdd is None else vdd, seed, route, runs, cells=cells)

    jobs = [(point, route) for point in points() for route in routes]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(one, jobs))
    results = {}
    for ((bench, corner, vdd, seed), route), figures in zip(jobs, found):
        results.setdefault(point_key(bench, corner, vdd, seed), {})[route] = figures
    return results


def decide(results, limits, runs, workers, cells=CELLS):
    """Runs gmin stepping at every point where the two routes differ; returns the keys it ran."""
    corners = estimate.read_corners(limits)
    split = [key for key, routes in results.items() if not agree(routes["warm"], routes["fresh"])]

    def one(key):
        bench, corner, vdd, seed = key.split()
        level = dropout.VIN_START_V if vdd == "sweep" else float(vdd)
        return run_point(bench, corners[corner], level, int(seed), "gmin", runs, cells=cells)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for key, figures in zip(split, pool.map(one, split)):
            results[key]["gmin"] = figures
    return split


# files
def write_figures(results, path, run, made_at):
    data = {
        "generated_by": f"{run} at {made_at}; edit the generator, not this file",
        "points": {key: {route: figures for route, figures in routes.items() if route != "warm"} for key, routes in results.items()},
    }
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def read_figures(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SweepStartError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise SweepStartError(f"{path}: not readable JSON ({err})") from None
    found = data.get("points") if isinstance(data, dict) else None
    if not isinstance(found, dict) or not found:
        raise SweepStartError(f"{path}: no points")
    expected = {point_key(*point) for point in points()}
    if set(found) != expected:
        raise SweepStartError(f"{path}: the points differ from the module's: {sorted(set(found) ^ expected)[:3]}")
    for key, routes in found.items():
        if "fresh" not in routes:
            raise SweepStartError(f"{path}: {key} has no figures of the fresh route")
        for route, figures in routes.items():
            for name, value in figures.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SweepStartError(f"{path}: {key}, {route} route: {name} is not a finite number")
    return found


def largest(routes, first, second, unit):
    """Largest |difference| between two routes over the figures in `unit` (1 for volts, 1e-6 for uA),
    or None where the bench prints no such figure."""
    found = differences(routes[first], routes[second])
    return max((value for name, value in found.items() if BOUNDS[name][0] in (unit, unit * 1e-3)), default=None)


def shown(value, scale):
    return "no such figure" if value is None else f"{value * scale:.2f}"


def report(results, split, run, made_at, seconds):
    lines = [
        "# The dc and dropout benches with and without their warm start",
        "",
        f"Generated by `{run}` (amesize.verify.sweep_start) at {made_at}; edit the generator, not this file.",
        "",
        "Every deck runs under the kit's HSPICE compatibility mode, as sign-off runs it, on `cells/ldo.spice`. "
        "The warm route is the committed bench. The fresh route is the same deck without its event-driven "
        "instance, which solves every point from a fresh start as the benches did before. The gmin route is "
        "the fresh one with gmin stepping on, run only where the other two differ by more than 10 uV or 30 nA. "
        f"The figures of the fresh and gmin routes are kept in `{FIGURES.as_posix()}` for the unit tests.",
        "",
        "| Point | Verdict | Largest voltage difference (uV) | Largest current difference (nA) | Source-stepping notes, warm | Fresh |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for key, routes in results.items():
        try:
            found = verdict(routes["warm"], routes["fresh"], routes.get("gmin"))
        except SweepStartError as err:
            found = f"fails: {err}"
        lines.append(f"| {key} | {found} | {shown(largest(routes, 'warm', 'fresh', 1.0), 1e6)} | "
                     f"{shown(largest(routes, 'warm', 'fresh', 1e-6), 1e9)} | {routes['warm']['source_steps']} | "
                     f"{routes['fresh']['source_steps']} |")
    if split:
        lines += ["", "Where the routes differ, gmin stepping decides:", "",
                  "| Point | Figure | Warm | Fresh | Gmin |", "| --- | --- | --- | --- | --- |"]
        for key in split:
            routes = results[key]
            for name, value in differences(routes["warm"], routes["fresh"]).items():
                if value > BOUNDS[name][1]:
                    lines.append(f"| {key} | {name} | {routes['warm'][name]:.9g} | {routes['fresh'][name]:.9g} | "
                                 f"{routes['gmin'][name]:.9g} |")
    lines += ["", f"The whole comparison took {seconds:.0f} s."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import time

    parser = argparse.ArgumentParser(prog="python -m amesize.verify.sweep_start", description=__doc__)
    parser.add_argument("--report", required=True)
    parser.add_argument("--figures", default=str(FIGURES), help="where the fresh and gmin figures go (default %(default)s)")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at once (default %(default)s)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    # before anything is written, so that a clean tree reads as clean
    made_at = commit(args.report, args.figures)
    results = run_all(args.limits, ngspice.RUNS, args.j)
    split = decide(results, args.limits, ngspice.RUNS, args.j)
    run = f"python -m amesize.verify.sweep_start --report {args.report}"
    write_figures(results, args.figures, run, made_at)
    Path(args.report).write_text(report(results, split, run, made_at, time.monotonic() - started))
    failed = []
    for key, routes in results.items():
        try:
            verdict(routes["warm"], routes["fresh"], routes.get("gmin"))
        except SweepStartError as err:
            failed.append(f"{key}: {err}")
    for line in failed:
        print(f"sweep_start: {line}", file=sys.stderr)
    print(f"{args.report}: {len(results)} points, {len(split)} split, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepStartError, ngspice.NgspiceError, estimate.RecordError, RevisionError) as err:
        print(f"sweep_start: {err}", file=sys.stderr)
        sys.exit(1)
