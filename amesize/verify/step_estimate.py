"""Load-step estimate with an idealised driver on the record's pass array, before the enhancement is drawn.

The deck holds the record's pass array and the kit's MIM capacitor for Cm, and replaces the
amplifier by behavioural sources. A linear part gives G = 2 pi f Cm of gate current per volt of
output error, so that the loop crosses near f, and is limited to the class-AB current. An
enhancement adds I_e in the direction that corrects the error once the error passes V_on, through
a first-order lag. An ideal current source is the minimum load. The load follows the tran bench's
schedule, and amesize.measure.tran reads the undershoot and overshoot.
"""

import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from amesize.devices import ngspice
from amesize.measure import MeasureError, read_table
from amesize.measure import tran
from amesize.revision import RevisionError, commit
from amesize.sizing import estimate

LIMITS = Path("signoff/ldo.limits.toml")
CELLS = Path("cells")
FILE_NAME = "tran.dat"

VOUT_V = 1.2
POINTS = (("ff_hot", 1.4), ("ss_cold", 1.8))
CROSSING_HZ = 1e6
LINEAR_LIMIT_UA = 5.0
LAG_S = 20e-9
ZONE_WIDTH_V = 5e-3
OUTPUT_R_OHM = 30e6

GRID = {
    "enhancement_ua": (0.0, 20.0, 50.0, 100.0),
    "turn_on_mv": (20.0, 40.0, 80.0),
    "no_load_ua": (25.0, 50.0),
    "cm_pf": (4.0, 8.0),
}
LIMIT_MV = 200.0
RUNAWAY_MV = 1200.0
BUDGET_UA = 50.0
# the record's quiescent current less its minimum load and divider (43.6 uA at ff_cold, VIN 1.8 V,
# less 27 uA, commit 02ce67d): what every other branch draws at no load
OTHER_BRANCHES_UA = 16.6


class EstimateError(ValueError):
    pass


def cm_side(cm_pf):
    """Side of a square cap_mim_m3_1 of cm_pf at the kit's 2 fF/um2, in um."""
    if not cm_pf > 0:
        raise EstimateError(f"Cm of {cm_pf} pF")
    return math.sqrt(cm_pf * 1e-12 / 2e-15)


def deck(models, corner, vdd, values, cells=CELLS, cload=0.0, crossing_hz=CROSSING_HZ, linear_limit_ua=LINEAR_LIMIT_UA):
    for name in GRID:
        if name not in values or not math.isfinite(values[name]) or values[name] < 0:
            raise EstimateError(f"no usable {name} in {values}")
    cm_f = values["cm_pf"] * 1e-12
    gain = 2 * math.pi * crossing_hz * cm_f
    limit = linear_limit_ua * 1e-6
    side = cm_side(values["cm_pf"])
    cells = Path(cells).resolve()
    on, width = values["turn_on_mv"] * 1e-3, ZONE_WIDTH_V
    enhancement = values["enhancement_ua"] * 1e-6
    return "\n".join([
        f"* load-step estimate at {corner['name']}, VIN {vdd:g} V: " + ", ".join(f"{k} {v:g}" for k, v in values.items()),
        *models, f".temp {corner['temp']:g}", ".options gminsteps=0",
        f".include {cells / 'ldo_pass.spice'}",
        "Xpass VIN VOUT PG ldo_pass", f"Vin VIN 0 dc {vdd:g}",
        f"XCM VOUT PG sky130_fd_pr__cap_mim_m3_1 w={side:.4g} l={side:.4g}",
        f"Rout PG VIN {OUTPUT_R_OHM:g}",
        # output error, positive when VOUT is low, and its lagged copy for the enhancement
        f"Berr ERR 0 V = {VOUT_V:g} - V(VOUT)",
        f"Rlag ERR LAG 1k", f"Clag LAG 0 {LAG_S / 1e3:g}",
        # gate current out of PG: the linear part pulls when VOUT is low, the enhancement beyond V_on
        f"Blin PG 0 I = {limit:g} * tanh({gain:g} * V(ERR) / {limit:g})",
        f"Bsre PG 0 I = {enhancement:g} * 0.5 * (tanh((V(LAG) - {on:g}) / {width:g}) - tanh((-V(LAG) - {on:g}) / {width:g}))",
        f"Imin VOUT 0 dc {values['no_load_ua'] * 1e-6:g}",
        tran.load_source(),
        "Vload LOAD 0 dc 0", f"Cload VOUT 0 {cload:g}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1n {tran.RUN_END_S:g} 0 {tran.MAX_STEP_S:g}",
        "let vout = v(vout)", "let iload = i(vload)", f"wrdata {FILE_NAME} vout iload", ".endc", ".end",
    ]) + "\n"


def waveform(corner, vdd, values, runs, cells=CELLS, kit="sky130A", **driver):
    folder, _ = ngspice.execute(deck(estimate.model_lines(kit, corner), corner, vdd, values, cells, **driver), runs)
    return read_table(folder / FILE_NAME, real=("time", "vout", "iload"))


def outcome(columns):
    """Both deviations of a settled run; a run without them says why in `outcome` instead."""
    try:
        step = tran.load_step(columns["time"], columns["vout"], columns["iload"])
    except MeasureError as err:
        # an idealised enhancement can cycle; that is a result of the estimate, not a failure
        if "has not settled" in str(err):
            return {"settled": False, "outcome": "does not settle"}
        raise
    # with ideal sources and no clamp the output can leave the supply range altogether
    if max(step.undershoot_mv, step.overshoot_mv) > RUNAWAY_MV:
        return {"settled": False, "outcome": "runs away"}
    return {"undershoot_mv": step.undershoot_mv, "overshoot_mv": step.overshoot_mv, "settled": True}


def run_point(corner, vdd, values, runs, cells=CELLS, kit="sky130A", **driver):
    return outcome(waveform(corner, vdd, values, runs, cells, kit, **driver))


def within(found, values, limit=LIMIT_MV, budget=BUDGET_UA, others=OTHER_BRANCHES_UA):
    """True when both deviations are at most the limit and the no-load current fits the budget."""
    if not found.get("settled", False):
        return False
    for name in ("undershoot_mv", "overshoot_mv"):
        value = found.get(name)
        if value is None or not math.isfinite(value):
            raise EstimateError(f"{name} is missing or not finite on a settled run")
    current = values["no_load_ua"] + others
    return found["undershoot_mv"] <= limit and found["overshoot_mv"] <= limit and current <= budget


def grid():
    names = list(GRID)
    return [dict(zip(names, combination)) for combination in itertools.product(*(GRID[name] for name in names))]


def run_all(limits, runs, workers, cells=CELLS):
    corners = estimate.read_corners(limits)
    jobs = [(name, vdd, values) for name, vdd in POINTS for values in grid()]

    def one(job):
        name, vdd, values = job
        try:
            return run_point(corners[name], vdd, values, runs, cells)
        except (MeasureError, ngspice.NgspiceError) as err:
            raise EstimateError(f"{name}, VIN {vdd:g} V, {values}: {err}") from None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(one, jobs))
    return list(zip(jobs, found))


def report(results, run, made_at):
    lines = [
        "# Load-step estimate with an idealised driver",
        "",
        f"Generated by `{run}` (amesize.verify.step_estimate) at {made_at}; edit the generator, not this file.",
        "ngspice tran runs of the bench's load schedule at 0 pF on the record's pass array and a kit MIM Cm, with the "
        f"amplifier replaced by behavioural sources (a linear part crossing near {CROSSING_HZ / 1e6:g} MHz and limited to "
        f"{LINEAR_LIMIT_UA:g} uA, an enhancement of I_e beyond V_on through a {LAG_S * 1e9:g} ns lag, {OUTPUT_R_OHM / 1e3:g} kohm "
        "at the gate to VIN) and an ideal minimum load. It is an estimate for choosing the enhancement, not a row.",
        f"A row is within when both deviations are at most {LIMIT_MV:g} mV and the minimum load plus the "
        f"{OTHER_BRANCHES_UA:g} uA of the record's other branches fits {BUDGET_UA:g} uA.",
        "",
        "| Point | I_e (uA) | V_on (mV) | Minimum load (uA) | Cm (pF) | Undershoot (mV) | Overshoot (mV) | Within |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for (name, vdd, values), found in results:
        figures = (f"{found['undershoot_mv']:.1f} | {found['overshoot_mv']:.1f}" if found["settled"]
                   else f"{found['outcome']} | {found['outcome']}")
        lines.append(f"| {name}, VIN {vdd:g} V | {values['enhancement_ua']:g} | {values['turn_on_mv']:g} | "
                     f"{values['no_load_ua']:g} | {values['cm_pf']:g} | {figures} | {'yes' if within(found, values) else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m amesize.verify.step_estimate", description=__doc__)
    parser.add_argument("--report", required=True)
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at once (default %(default)s)")
    args = parser.parse_args(argv)
    # before anything is written, so that a clean tree reads as clean
    made_at = commit(args.report)
    results = run_all(args.limits, ngspice.RUNS, args.j)
    run = f"python -m amesize.verify.step_estimate --report {args.report}"
    Path(args.report).write_text(report(results, run, made_at))
    good = [job for job, found in results if within(found, job[2])]
    print(f"{args.report}: {len(good)} of {len(results)} runs within {LIMIT_MV:g} mV and {BUDGET_UA:g} uA")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (EstimateError, ngspice.NgspiceError, estimate.RecordError, RevisionError) as err:
        print(f"step_estimate: {err}", file=sys.stderr)
        sys.exit(1)
