import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import scipy
from scipy.optimize import least_squares, minimize_scalar, nnls
from threadpoolctl import threadpool_info

from amesize.devices import characterise
from amesize.devices.characterise import CharacteriseError
from amesize.model import ekv
from amesize.revision import RevisionError, commit
from amesize.sizing import estimate, record
from amesize.sizing.record import RecordError, display_path, number

FIT = Path("models") / "lvt_fit.json"
REPORT = Path("reports") / "device_fit.md"
GENERATED_BY = "amesize fit"

# The region the design uses. The inversion coefficient is taken against a fixed specific
# current per square (tt, L 1 um, first fit) so that a poor fit cannot move its own region.
SHEET_CURRENT_A = {"nfet_01v8_lvt": 0.53e-6, "pfet_01v8_lvt": 0.17e-6}
IC_RANGE = (0.01, 30)
VDS_RANGE_V = (0.1, 1.5)
ERROR_LIMIT = 0.10
JUDGED = ("id", "gm")

SIGNIFICANT = 7

START = {
    "n": 1.3, "vt0_v": 0.45, "gamma": 0.35, "theta": 0.3, "lambda": 0.1, "sigma": 0.01, "zeta": 0.1,
    "transition": 0.5, "weak_offset": 0.2, "weak_drain": 1.0, "lambda_fall": 0.1, "moderate_offset": 1.0,
    "theta_square": 0.01,
}
# theta may go negative against theta_square, and the lookup refuses any point where the
# current turns negative. lambda reaches 10/V because at L 0.35 um the falling channel-length
# modulation also carries the weak-inversion DIBL.
BOUNDS = {
    "n": (1.0, 3.0), "vt0_v": (-0.3, 1.2), "gamma": (0.0, 2.0), "theta": (-0.5, 5.0), "lambda": (0.0, 10.0),
    "sigma": (0.0, 0.3), "zeta": (0.0, 10.0), "transition": (0.05, 0.95), "weak_offset": (0.005, 100.0),
    "weak_drain": (0.5, 6.0), "lambda_fall": (0.0, 100.0), "moderate_offset": (0.2, 3.0),
    "theta_square": (0.0, 25.0),
}
LOGARITHMIC = ("is_a", "weak_offset")
IS_A_SPAN = 6.0
CHARGE_SCALE_LOG = (math.log(0.05), math.log(20.0))

# The fit runs in stages from the start values. Each stage pulls the parameters toward the
# start with a weight on their range, so a direction the data leave flat stays where it
# began instead of going wherever rounding sends it. The weight falls stage by stage to
# PRIOR_WEIGHT. A last stage grows each residual r to r (1 + (r/TAIL_KNEE)^2), which pulls
# in the worst points as a cubed residual would, without a cube's flat bottom.
PRIOR_WEIGHTS = (10, 3, 1, 0.3, 0.1, 0.03, 0.01, 0.003)
PRIOR_WEIGHT = 1e-3
TAIL_KNEE = 0.005
SOLVER_TOLERANCE = 1e-10
MAX_EVALUATIONS = 2000

# Tolerances on the error figures, as fractions (doc/devices.md gives the runs behind them).
# A replay only evaluates the committed parameters again, so it differs by rounding. A refit
# runs the solver again, and gds and cgg, which it does not aim at, move further.
FIGURES = ("id", "gm", "gds", "cgg")
STATISTICS = ("worst", "median")
REPLAY_TOLERANCE = 1e-4
REFIT_TOLERANCE = {"id": 0.002, "gm": 0.002, "gds": 0.01, "cgg": 0.01}


class FitError(ValueError):
    pass


# worst error and the limit
def worst(errors):
    """Index and value of the largest error by magnitude."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size == 0:
        raise FitError("no errors to judge")
    if not np.all(np.isfinite(errors)):
        raise FitError("an error is not finite")
    index = int(np.argmax(np.abs(errors)))
    return index, float(abs(errors[index]))


def judge(errors, limit=ERROR_LIMIT):
    """Worst relative error of each judged quantity and whether the fit is kept."""
    found = {}
    for key in JUDGED:
        if key not in errors:
            raise FitError(f"no {key} errors to judge")
        found[key] = worst(errors[key])[1]
    return found, all(value <= limit for value in found.values())


def agrees(predicted, simulated, limit=ERROR_LIMIT):
    """A prediction agrees with a simulation when it is within the fit's error limit of it."""
    if not np.isfinite(predicted) or not np.isfinite(simulated) or simulated == 0:
        raise FitError(f"cannot compare {predicted} with {simulated}")
    return abs(predicted / simulated - 1) <= limit


def relative_error(model, simulated):
    model, simulated = np.asarray(model, float), np.asarray(simulated, float)
    if model.shape != simulated.shape:
        raise FitError(f"{model.shape} model values against {simulated.shape} simulated ones")
    if np.any(simulated <= 0):
        raise FitError("a simulated value is not positive, so it has no relative error")
    return model / simulated - 1


# the region the design uses
def used_region(model, bias, quantities, rejected, l_um, w_um):
    current = quantities["id"]
    coefficient = current / (SHEET_CURRENT_A[model] * w_um / l_um)
    return (
        ~rejected
        & (current > 0)
        & (quantities["gm"] > 0)
        & (coefficient >= IC_RANGE[0]) & (coefficient <= IC_RANGE[1])
        & (bias["vds"] >= VDS_RANGE_V[0] - 1e-9) & (bias["vds"] <= VDS_RANGE_V[1] + 1e-9)
    )


# one parameter set
def unpack(vector):
    params = dict(zip(ekv.CURRENT, vector))
    for key in LOGARITHMIC:
        params[key] = math.exp(params[key])
    return params


def start_and_bounds(model, l_um, w_um):
    start = dict(START, is_a=SHEET_CURRENT_A[model] * w_um / l_um)
    bounds = dict(BOUNDS, is_a=(start["is_a"] * math.exp(-IS_A_SPAN), start["is_a"] * math.exp(IS_A_SPAN)))
    first = np.array([start[key] for key in ekv.CURRENT])
    low, high = (np.array([bounds[key][side] for key in ekv.CURRENT]) for side in (0, 1))
    for position, key in enumerate(ekv.CURRENT):
        if key in LOGARITHMIC:
            first[position], low[position], high[position] = (math.log(value) for value in (first[position], low[position], high[position]))
    return first, low, high


def solve(function, start, low, high, where, stage):
    result = least_squares(
        function, start, bounds=(low, high), x_scale="jac",
        ftol=SOLVER_TOLERANCE, xtol=SOLVER_TOLERANCE, gtol=SOLVER_TOLERANCE, max_nfev=MAX_EVALUATIONS,
    )
    if result.status == 0:
        raise FitError(f"{where}: the {stage} stage stopped at its limit of {MAX_EVALUATIONS} evaluations")
    if not np.all(np.isfinite(result.x)):
        raise FitError(f"{where}: the {stage} stage ended on a value that is not finite")
    return result.x


def fit_current(model, bias, quantities, ut, l_um, w_um, where):
    first, low, high = start_and_bounds(model, l_um, w_um)
    span = high - low
    vgs, vds, vsb = bias["vgs"], bias["vds"], bias["vsb"]
    current, gm = quantities["id"], quantities["gm"]

    def residuals(vector):
        found, transconductance = ekv.current_and_gm(unpack(vector), vgs, vds, vsb, ut)
        return np.concatenate([np.log(np.maximum(found, 1e-30) / current), transconductance / gm - 1])

    def pulled(weight, shape=lambda values: values):
        return lambda vector: np.concatenate([shape(residuals(vector)), weight * (vector - first) / span])

    vector = first
    for weight in (*PRIOR_WEIGHTS, PRIOR_WEIGHT):
        vector = solve(pulled(weight), vector, low, high, where, f"least-squares (pull {weight:g})")
    tail = pulled(PRIOR_WEIGHT, lambda values: values * (1 + (values / TAIL_KNEE) ** 2))
    return unpack(solve(tail, vector, low, high, where, "worst-point"))


def capacitance_solution(params, bias, quantities, ut, l_um, w_um):
    """Cox and Cov for the given partition, and the squared residual."""
    cgs, cgd, cgb = ekv.capacitance_shapes(params, bias["vgs"], bias["vds"], bias["vsb"], ut)
    area = w_um * l_um
    rows = [
        (np.column_stack([area * cgs, np.full_like(cgs, w_um)]), quantities["cgs"]),
        (np.column_stack([area * cgd, np.full_like(cgd, w_um)]), quantities["cgd"]),
        (np.column_stack([area * (cgs + cgd + cgb), np.full_like(cgs, 2 * w_um)]), quantities["cgg"]),
    ]
    # Each residual is taken against the point's cgg, because cgs and cgd fall to nearly
    # nothing in weak inversion and would otherwise set the whole fit. Neither capacitance
    # may go negative to make up for the shape.
    scale = quantities["cgg"][:, None]
    matrix = np.vstack([columns / scale for columns, _ in rows])
    target = np.concatenate([values / quantities["cgg"] for _, values in rows])
    solution, residual = nnls(matrix, target)
    return {"cox_f_um2": float(solution[0]), "cov_f_um": float(solution[1])}, residual


def fit_capacitance(params, bias, quantities, ut, l_um, w_um):
    # The kit's gate capacitance leaves weak inversion later than the EKV partition of the
    # current's charges, so the partition takes its own scale on them.
    def residual(log_scale):
        trial = dict(params, charge_scale=math.exp(log_scale))
        return capacitance_solution(trial, bias, quantities, ut, l_um, w_um)[1]

    found = minimize_scalar(residual, bounds=CHARGE_SCALE_LOG, method="bounded", options={"xatol": 1e-4})
    scale = math.exp(found.x)
    solution, _ = capacitance_solution(dict(params, charge_scale=scale), bias, quantities, ut, l_um, w_um)
    return {**solution, "charge_scale": scale}


def errors_of(params, bias, quantities, ut, l_um, w_um):
    found = ekv.small_signal(params, bias["vgs"], bias["vds"], bias["vsb"], ut)
    found.update(ekv.capacitances(params, bias["vgs"], bias["vds"], bias["vsb"], ut, w_um, l_um))
    return {key: relative_error(found[key], quantities[key]) for key in ("id", "gm", "gds", "cgg")}


def rounded(value):
    return float(f"{value:.{SIGNIFICANT}g}")


def summary(errors, bias):
    rows = {}
    for key, values in errors.items():
        index, value = worst(values)
        rows[key] = {
            "median": rounded(float(np.median(np.abs(values)))),
            "worst": rounded(value),
            "at": {name: rounded(float(bias[name][index])) for name in ("vgs", "vds", "vsb")},
        }
    return rows


def label(model, l_um, w_um, corner_name):
    return f"{model} L {number(l_um)} um, W {number(w_um)} um at {corner_name}"


def set_label(key):
    model, corner_name, l_um, w_um = key
    return label(model, l_um, w_um, corner_name)


def region(table, index):
    """The points of one geometry that the design uses, with what the fit needs of them."""
    model, corner = table["model"], table["corner"]
    l_um, w_um = float(table["lengths_um"][index]), float(table["widths_um"][index])
    quantities = {key: values[index] for key, values in table["quantities"].items()}
    mask = used_region(model, table["bias"], quantities, table["rejected"][index], l_um, w_um)
    where = label(model, l_um, w_um, corner["name"])
    if mask.sum() < len(ekv.CURRENT) * 10:
        raise FitError(f"{where}: only {int(mask.sum())} points in the used region")
    return {
        "where": where,
        "model": model,
        "l_um": l_um,
        "w_um": w_um,
        "ut": ekv.thermal_voltage(corner["temp"]),
        "bias": {key: values[mask] for key, values in table["bias"].items()},
        "quantities": {key: values[mask] for key, values in quantities.items()},
    }


def figures(params, used):
    """Errors and verdict of one parameter set over its used region."""
    errors = errors_of(params, used["bias"], used["quantities"], used["ut"], used["l_um"], used["w_um"])
    _, accepted = judge(errors)
    return {"points": len(used["bias"]["vgs"]), "errors": summary(errors, used["bias"]), "accepted": accepted}


def fit_geometry(table, index):
    used = region(table, index)
    arguments = (used["bias"], used["quantities"], used["ut"], used["l_um"], used["w_um"])
    params = fit_current(used["model"], *arguments, used["where"])
    params.update(fit_capacitance(params, *arguments))
    params = {key: rounded(value) for key, value in params.items()}
    found = figures(params, used)
    return {
        "model": used["model"],
        "corner": table["corner"]["name"],
        "l_um": used["l_um"],
        "w_um": used["w_um"],
        "temp_c": table["corner"]["temp"],
        "vsb_range_v": [float(table["bias"]["vsb"].min()), float(table["bias"]["vsb"].max())],
        # The model holds its form down to VDS 0, but above the judged region it was never fitted.
        "vds_range_v": [0.0, VDS_RANGE_V[1]],
        "points": found["points"],
        "params": params,
        "errors": found["errors"],
        "accepted": found["accepted"],
    }


def fit_one(folder, model, corner_name, index):
    return fit_geometry(characterise.load(folder, model, corner_name), index)


# the whole fit
def drawn(rec, limits):
    """Corners of the limits, and the geometries of each model that the record draws, as floats."""
    corners = estimate.read_corners(limits)
    if not corners:
        raise RecordError(f"{display_path(limits)}: no corners")
    shapes = characterise.geometries(rec)
    return corners, {model: sorted((float(l_um), float(w_um)) for l_um, w_um in found) for model, found in shapes.items()}


def holds_drawn(shapes, model, corner_name, geometries):
    if sorted(geometries) != shapes[model]:
        raise FitError(f"the table of {model} at {corner_name} does not hold the geometries the record draws")


def fit_all(rec, limits, tables, jobs=None):
    corners, shapes = drawn(rec, limits)
    on_disk = sorted(Path(tables).glob("*.json"))
    known = {characterise.table_stem(model, name) for model in shapes for name in corners}
    strangers = [path.stem for path in on_disk if path.stem not in known]
    if strangers:
        raise FitError(f"{tables}: table {strangers[0]} is of no corner of {display_path(limits)} or no drawn device")

    for model in shapes:
        for name in corners:
            table = characterise.load(tables, model, name)
            holds_drawn(shapes, model, name, list(zip(table["lengths_um"].tolist(), table["widths_um"].tolist())))

    # One task a set rather than a table, so that two workers stay busy to the end. The sets
    # come back in the order of the work list whatever the number of workers.
    work = [(model, name, index) for model in shapes for name in corners for index in range(len(shapes[model]))]
    with ProcessPoolExecutor(max_workers=characterise.workers(jobs)) as pool:
        sets = list(pool.map(fit_one, [tables] * len(work), *zip(*work)))
    return document(rec, sets)


def document(rec, sets):
    return {
        "generated_by": f"{GENERATED_BY}; do not edit, run the command again",
        "kit": rec.kit,
        "model_form": "amesize.model.ekv",
        "region": {
            "inversion_coefficient": list(IC_RANGE),
            "vds_v": list(VDS_RANGE_V),
            "sheet_current_a": SHEET_CURRENT_A,
        },
        "error_limit": ERROR_LIMIT,
        "made_with": made_with(),
        "units": ekv.UNITS,
        "sets": sets,
    }


# lookup
class DeviceFit:
    def __init__(self, entry):
        self.entry = entry
        self.params = entry["params"]
        self.ut = ekv.thermal_voltage(entry["temp_c"])

    def __getattr__(self, name):
        try:
            return self.entry[name]
        except KeyError:
            raise AttributeError(name) from None

    def _bias(self, vgs, vds, vsb):
        vgs, vds, vsb = (np.asarray(value, float) for value in (vgs, vds, vsb))
        low, high = self.entry["vsb_range_v"]
        if np.any(vsb < low - 1e-9) or np.any(vsb > high + 1e-9):
            raise FitError(f"{self.label()}: no fit at body bias VSB {number(float(np.min(vsb)))} to {number(float(np.max(vsb)))} V (fitted {number(low)} to {number(high)} V)")
        low, high = self.entry["vds_range_v"]
        if np.any(vds < 0) or np.any(vds > high + 1e-9):
            raise FitError(f"{self.label()}: no fit at VDS over {number(high)} V or below 0")
        return vgs, vds, vsb

    def label(self):
        return f"{self.model} L {number(self.l_um)} um, W {number(self.w_um)} um at {self.corner}"

    def small_signal(self, vgs, vds, vsb=0.0, fingers=1):
        vgs, vds, vsb = self._bias(vgs, vds, vsb)
        found = ekv.small_signal(self.params, vgs, vds, vsb, self.ut)
        conducting = np.broadcast_to(vds > 0, np.shape(found["id"]))
        if not np.all(np.isfinite(found["id"])) or np.any(found["id"][conducting] <= 0):
            raise FitError(f"{self.label()}: the model gives no positive current at VGS {vgs}, VDS {vds}, VSB {vsb}")
        return {key: value * fingers for key, value in found.items()}

    def capacitances(self, vgs, vds, vsb=0.0, fingers=1):
        vgs, vds, vsb = self._bias(vgs, vds, vsb)
        found = ekv.capacitances(self.params, vgs, vds, vsb, self.ut, self.w_um, self.l_um)
        return {key: value * fingers for key, value in found.items()}

    def current(self, vgs, vds, vsb=0.0, fingers=1):
        return self.small_signal(vgs, vds, vsb, fingers)["id"]


class Fits:
    def __init__(self, data, path="fit"):
        self.path = path
        self.data = data
        self.sets = {}
        for entry in data["sets"]:
            key = (entry["model"], entry["corner"], float(entry["l_um"]), float(entry["w_um"]))
            if key in self.sets:
                raise FitError(f"{path}: two fits of {key}")
            self.sets[key] = entry

    def device(self, model, corner, l_um, w_um, rejected_too=False):
        """The fit of one finger; a geometry, corner or body bias with no fit is refused."""
        entry = self.sets.get((model, corner, float(l_um), float(w_um)))
        if entry is None:
            widths = sorted({key[3] for key in self.sets if key[:3] == (model, corner, float(l_um))})
            drawn = ", ".join(number(width) for width in widths) or "none"
            raise FitError(f"{self.path}: no fit of {model} L {number(l_um)} um, W {number(w_um)} um at {corner} (fitted widths: {drawn})")
        if not entry["accepted"] and not rejected_too:
            worst_errors = ", ".join(f"{key} {percent(entry['errors'][key]['worst'], 2)}%" for key in JUDGED)
            raise FitError(f"{self.path}: the fit of {model} L {number(l_um)} um, W {number(w_um)} um at {corner} was rejected (worst {worst_errors})")
        return DeviceFit(entry)


def load(path=FIT):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no such fit") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise FitError(f"{path}: not a readable fit ({err})") from None
    if not isinstance(data, dict) or not isinstance(data.get("sets"), list):
        raise FitError(f"{path}: no fitted sets")
    for entry in data["sets"]:
        missing = [key for key in ("model", "corner", "l_um", "w_um", "temp_c", "vsb_range_v", "vds_range_v", "params", "errors", "accepted") if key not in entry]
        missing += [f"params.{key}" for key in ekv.CURRENT + ekv.CAPACITANCE if key not in entry.get("params", {})]
        if missing:
            raise FitError(f"{path}: a fitted set has no {missing[0]}")
        values = [entry["temp_c"], *entry["params"].values()]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
            raise FitError(f"{path}: the set of {entry['model']} at {entry['corner']} holds a value that is not a finite number")
    return Fits(data, path)


# figures against the committed ones
def departures(where, committed, found, tolerance):
    """Figures of one set that differ from the committed ones by more than the tolerance of their quantity."""
    lines = []
    if committed["points"] != found["points"]:
        return [f"{where}: {found['points']} points in the used region against {committed['points']} committed"]
    for quantity in FIGURES:
        for statistic in STATISTICS:
            old, new = committed["errors"][quantity][statistic], found["errors"][quantity][statistic]
            if not abs(old - new) <= tolerance[quantity]:
                lines.append(f"{where}: {statistic} {quantity} error {percent(new, 3)}% against {percent(old, 3)}% committed (tolerance {percent(tolerance[quantity], 3)} points)")
    return lines


def near_limit(entry, tolerance):
    return any(abs(entry["errors"][quantity]["worst"] - ERROR_LIMIT) <= tolerance[quantity] for quantity in JUDGED)


def compare_sets(committed, rebuilt, tolerance):
    """Departures of a refit from the committed fit, and the verdicts that changed within the tolerance of the limit."""
    lines = [f"{set_label(key)}: not refitted" for key in sorted(committed.sets.keys() - rebuilt.sets.keys())]
    lines += [f"{set_label(key)}: not in the committed fit" for key in sorted(rebuilt.sets.keys() - committed.sets.keys())]
    changed = []
    for key in sorted(committed.sets.keys() & rebuilt.sets.keys()):
        old, new = committed.sets[key], rebuilt.sets[key]
        where = set_label(key)
        lines += departures(where, old, new, tolerance)
        if old["accepted"] != new["accepted"]:
            if near_limit(old, tolerance):
                changed.append(key)
            else:
                lines.append(f"{where}: kept {new['accepted']} against {old['accepted']} committed, with the committed worst errors away from the limit")
    return lines, changed


def largest_departures(committed, rebuilt):
    """The largest change of each figure over the sets both fits hold, with the set it is in."""
    largest = {}
    for key in sorted(committed.sets.keys() & rebuilt.sets.keys()):
        for quantity in FIGURES:
            for statistic in STATISTICS:
                change = abs(committed.sets[key]["errors"][quantity][statistic] - rebuilt.sets[key]["errors"][quantity][statistic])
                if (quantity, statistic) not in largest or change > largest[(quantity, statistic)][0]:
                    largest[(quantity, statistic)] = (change, set_label(key))
    return largest


def replay_table(committed, table):
    """Departures of the committed sets of one table when their parameters are evaluated on it again."""
    tolerance = dict.fromkeys(FIGURES, REPLAY_TOLERANCE)
    lines = []
    for index in range(len(table["lengths_um"])):
        used = region(table, index)
        entry = committed.sets.get((used["model"], table["corner"]["name"], used["l_um"], used["w_um"]))
        if entry is None:
            lines.append(f"{used['where']}: no committed set")
            continue
        found = figures(entry["params"], used)
        lines += departures(used["where"], entry, found, tolerance)
        if found["accepted"] != entry["accepted"]:
            lines.append(f"{used['where']}: kept {found['accepted']} against {entry['accepted']} committed")
    return lines


def replay(committed, rec, limits, tables):
    """Departures of every committed set on fresh tables; no optimiser runs."""
    corners, shapes = drawn(rec, limits)
    expected = {(model, name, l_um, w_um) for model in shapes for name in corners for l_um, w_um in shapes[model]}
    lines = [f"{set_label(key)}: committed but not drawn by the record at a corner of the limits" for key in sorted(committed.sets.keys() - expected)]
    for model in shapes:
        for name in corners:
            table = characterise.load(tables, model, name)
            holds_drawn(shapes, model, name, list(zip(table["lengths_um"].tolist(), table["widths_um"].tolist())))
            lines += replay_table(committed, table)
    return lines


# where the fit was made
def blas_kernels():
    """OpenBLAS kernels of the numpy and scipy loaded in this process."""
    return sorted({library.get("architecture") or "unknown" for library in threadpool_info() if library.get("internal_api") == "openblas"})


def made_with():
    kernels = blas_kernels()
    return {"numpy": np.__version__, "scipy": scipy.__version__, "openblas_kernel": ", ".join(kernels) or "none found"}


# report
def run_name(command, *outputs):
    return f"`{command}` at commit {commit(*outputs)}"


def percent(value, digits=1):
    return f"{100 * value:.{digits}f}"


def report(data, run, seconds, changed=()):
    sets = data["sets"]
    made = data["made_with"]
    lines = [
        "# LVT device fit",
        "",
        f"Generated by {GENERATED_BY} from the ngspice tables of `amesize characterise`. Do not edit.",
        f"Made by {run}, fitting in {seconds:.0f} s, with numpy {made['numpy']} and scipy {made['scipy']} on the OpenBLAS {made['openblas_kernel']} kernel.",
        "",
        "Each set is one finger of one device, length and corner. Errors are relative, model against",
        f"ngspice, over the region the design uses: inversion coefficient {number(IC_RANGE[0])} to {number(IC_RANGE[1])}",
        f"(drain current over {number(SHEET_CURRENT_A['nfet_01v8_lvt'] * 1e6)} uA per square for the nfet and "
        f"{number(SHEET_CURRENT_A['pfet_01v8_lvt'] * 1e6)} uA for the pfet), VDS {number(VDS_RANGE_V[0])} to {number(VDS_RANGE_V[1])} V,",
        "VSB over the characterised range, and no point whose body current passes 1% of its drain current.",
        f"A set is rejected when its worst ID or gm error passes {percent(ERROR_LIMIT)}%. The gds and cgg errors are given",
        "for information and are not judged.",
        "",
    ]
    groups = {}
    for entry in sets:
        groups.setdefault((entry["model"], entry["l_um"], entry["corner"]), []).append(entry)

    lines += [
        "| Device | L (um) | Corner | Widths (um) | ID median % | ID worst % | gm median % | gm worst % | gds worst % | cgg worst % | Kept |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (model, l_um, corner), entries in groups.items():
        widths = ", ".join(number(entry["w_um"]) for entry in entries)
        cells = [model, number(l_um), corner, widths]
        for quantity in ("id", "gm"):
            cells.append(percent(max(entry["errors"][quantity]["median"] for entry in entries)))
            cells.append(percent(max(entry["errors"][quantity]["worst"] for entry in entries)))
        cells += [percent(max(entry["errors"][key]["worst"] for entry in entries)) for key in ("gds", "cgg")]
        kept = sum(entry["accepted"] for entry in entries)
        cells.append("all" if kept == len(entries) else f"{kept} of {len(entries)}")
        lines.append("| " + " | ".join(cells) + " |")
    lines += [
        "",
        "Medians are the largest median over the widths of the row, worst values the largest worst.",
        "A row's worst error can round to 10.0 and still be over the limit, so the misses below give two decimals.",
        "",
    ]

    misses = [entry for entry in sets if not entry["accepted"]]
    lines += ["## Misses", ""]
    if not misses:
        lines += ["None: every set holds its worst ID and gm errors within the limit.", ""]
    else:
        lines += [
            f"{len(misses)} of {len(sets)} sets are rejected. Each stays in `models/lvt_fit.json`, marked as not accepted, and the sizing refuses it.",
            "",
            "| Device | L (um) | W (um) | Corner | ID worst % | at VGS, VDS, VSB (V) | gm worst % | at VGS, VDS, VSB (V) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for entry in misses:
            cells = [entry["model"], number(entry["l_um"]), number(entry["w_um"]), entry["corner"]]
            for quantity in JUDGED:
                worst_error = entry["errors"][quantity]
                cells += [percent(worst_error["worst"], 2), ", ".join(number(worst_error["at"][name]) for name in ("vgs", "vds", "vsb"))]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")

    if changed:
        lines += [
            "## Verdicts that differ from the committed fit",
            "",
            "These sets were within the refit tolerance of the limit in the committed fit, and the refit judged them the other way.",
            "",
        ]
        by_key = {(entry["model"], entry["corner"], entry["l_um"], entry["w_um"]): entry for entry in sets}
        for key in changed:
            entry = by_key[key]
            errors = ", ".join(f"{quantity} {percent(entry['errors'][quantity]['worst'], 2)}%" for quantity in JUDGED)
            lines.append(f"- {set_label(key)}: {'kept' if entry['accepted'] else 'rejected'} in the refit, worst {errors}")
        lines.append("")
    return "\n".join(lines)


# command
def add_arguments(parser):
    parser.add_argument("record", help="sizing record whose finger widths were characterised")
    parser.add_argument("--limits", default=str(estimate.LIMITS), help="specification whose corners are fitted (default %(default)s)")
    parser.add_argument("--tables", default=str(characterise.TABLES), help="folder of the characterisation tables (default %(default)s)")
    parser.add_argument("--out", default=str(FIT), help="fit file to write (default %(default)s)")
    parser.add_argument("--report", default=str(REPORT), help="report to write (default %(default)s)")
    parser.add_argument("--against", help="committed fit file whose figures the refit must hold within the refit tolerance")
    parser.add_argument("--replay", metavar="FIT", help="evaluate this fit file on the tables and hold its figures, fitting nothing")
    parser.add_argument("--kernel", help="refuse to run unless numpy and scipy use this OpenBLAS kernel")
    parser.add_argument("-j", "--jobs", type=int, help="fits at once (default: the cores this process may use)")


def check_kernel(wanted):
    kernels = blas_kernels()
    if kernels != [wanted]:
        raise FitError(f"OpenBLAS runs the {', '.join(kernels) or 'no'} kernel, not {wanted}")


def run_replay(args):
    try:
        rec = record.load(args.record)
        committed = load(args.replay)
        found = replay(committed, rec, args.limits, args.tables)
    except (RecordError, CharacteriseError, FitError) as err:
        print(f"amesize fit: {err}", file=sys.stderr)
        return 1
    if found:
        print(f"amesize fit: {args.replay} does not hold on {args.tables} ({len(found)} departures):", file=sys.stderr)
        for line in found[:20]:
            print(f"  {line}", file=sys.stderr)
        return 1
    print(f"{args.replay}: {len(committed.sets)} sets replayed on {args.tables}, every figure within {percent(REPLAY_TOLERANCE, 2)} points")
    return 0


def run(args):
    if args.replay:
        return run_replay(args)
    started = time.monotonic()
    command = " ".join(["amesize fit", *sys.argv[2:]]) if len(sys.argv) > 2 else "amesize fit"
    # named before the fit writes anything, so a clean tree reads as clean
    try:
        made_by = run_name(command, args.out, args.report)
        if args.kernel:
            check_kernel(args.kernel)
        rec = record.load(args.record)
        data = fit_all(rec, args.limits, args.tables, args.jobs)
        seconds = time.monotonic() - started
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
        found, changed, largest = [], [], {}
        if args.against:
            committed, rebuilt = load(args.against), load(args.out)
            found, changed = compare_sets(committed, rebuilt, REFIT_TOLERANCE)
            largest = largest_departures(committed, rebuilt)
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report(data, made_by, seconds, changed))
    except (RecordError, CharacteriseError, FitError, RevisionError) as err:
        print(f"amesize fit: {err}", file=sys.stderr)
        return 1

    misses = [entry for entry in data["sets"] if not entry["accepted"]]
    for entry in misses:
        errors = ", ".join(f"{key} {percent(entry['errors'][key]['worst'], 2)}%" for key in JUDGED)
        print(f"rejected: {label(entry['model'], entry['l_um'], entry['w_um'], entry['corner'])}: worst {errors}, over {percent(ERROR_LIMIT)}%")
    if largest and not any(change for change, _ in largest.values()):
        print(f"every figure equals {args.against}")
    else:
        for (quantity, statistic), (change, where) in largest.items():
            print(f"largest change of the {statistic} {quantity} error from {args.against}: {percent(change, 4)} points, {where}")
    for key in changed:
        print(f"verdict changed within the tolerance of the limit: {set_label(key)} (listed in {display_path(args.report)})")
    print(f"{display_path(args.out)}: {len(data['sets'])} sets, {len(misses)} rejected, in {time.monotonic() - started:.1f} s, {data['made_with']['openblas_kernel']} kernel")
    if found:
        print(f"amesize fit: {display_path(args.out)} departs from {args.against} ({len(found)} departures):", file=sys.stderr)
        for line in found[:20]:
            print(f"  {line}", file=sys.stderr)
        return 1
    return 0
