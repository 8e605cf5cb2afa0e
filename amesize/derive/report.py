"""The derive stage: the network's expressions, and the derivation report at worked points."""

import math
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import sympy

from amesize.derive import large_signal, network
from amesize.devices import ngspice
from amesize.measure import MeasureError, loop
from amesize.revision import RevisionError, commit
from amesize.sizing import estimate, record

POINTS = Path("designs") / "derive_points.toml"
REPORT = Path("reports") / "derivation.md"
LIMITS = Path("signoff") / "ldo.limits.toml"
FREQ = np.logspace(0, 9, 9 * loop.POINTS_PER_DECADE + 1)
PASS_FIGURES = ("gmp", "gdsp", "cgsp", "cgdp")
DAMPING_TARGET = 0.35

# section 3.2's load classes, by pass device current
HEAVY_ABOVE_MA = 5
LIGHT_BELOW_MA = 0.5

# a rebuilt report holds the committed one's figures within this, or one unit of the last digit
REPORT_RELATIVE = 2e-3
PROVENANCE = "Made by "


class ReportError(RuntimeError):
    pass


# worked points
def read_points(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no such points file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise ReportError(f"{path}: not a readable TOML file ({err})") from None

    for key in ("corner", "vout_v"):
        if key not in data:
            raise ReportError(f"{path}: no {key}")
    points = data.get("point", [])
    if len(points) != 3:
        raise ReportError(f"{path}: {len(points)} points, the report takes three (heavy, medium and light load)")

    wanted = set(network.PARAMETERS) - set(PASS_FIGURES)
    checked = []
    for entry in points:
        entry = dict(entry)
        name = entry.pop("name", None)
        current = entry.pop("pass_current_ma", None)
        if not isinstance(name, str):
            raise ReportError(f"{path}: a point has no name")
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not 0 < current < math.inf:
            raise ReportError(f"{path}: point '{name}' needs a pass_current_ma above 0")
        given = set(PASS_FIGURES) & set(entry)
        if given:
            raise ReportError(f"{path}: point '{name}' gives {', '.join(sorted(given))}, which come from ngspice")
        if set(entry) != wanted:
            missing, extra = sorted(wanted - set(entry)), sorted(set(entry) - wanted)
            raise ReportError(f"{path}: point '{name}' misses {missing} or has unknown {extra}")
        checked.append({"name": name, "pass_current_ma": float(current), "values": entry})
    return {"corner": data["corner"], "vout_v": float(data["vout_v"]), "points": checked}


def load_class(current_ma):
    if current_ma > HEAVY_ABOVE_MA:
        return "heavy"
    if current_ma >= LIGHT_BELOW_MA:
        return "medium"
    return "light"


# pass device at its operating point
def pass_deck(lib, corner, passdev, fingers, vout_v, current_ma):
    finger_a = current_ma * 1e-3 / fingers
    device = f"@m.xm1.msky130_fd_pr__{passdev.device}"
    bench = estimate.finger_bench(
        lib, corner, passdev, corner["vdd"] - vout_v, 0,
        f"one finger of the pass array at {corner['name']}, {record.number(current_ma)} mA in the array",
    )
    return bench + f"""\
.control
dc VG 0 {record.number(corner['vdd'])} 0.0005
meas dc gate_v when i(VD)={finger_a!r}
alter VG dc = $&gate_v
op
let finger_current_a = i(VD)
let gm_s = {device}[gm]
let gds_s = {device}[gds]
let cgs_f = -{device}[cgs]
let cgd_f = -{device}[cgd]
print finger_current_a gm_s gds_s cgs_f cgd_f
.endc
.end
"""


def pass_figures(rec, corner, vout_v, current_ma, runs):
    fingers = rec.passdev.fingers
    deck = pass_deck(estimate.kit_lib(rec.kit), corner, rec.passdev, fingers, vout_v, current_ma)
    found = ngspice.run(deck, ["gate_v", "finger_current_a", "gm_s", "gds_s", "cgs_f", "cgd_f"], runs)
    if not math.isclose(found["finger_current_a"] * fingers, current_ma * 1e-3, rel_tol=1e-3):
        raise ReportError(
            f"the pass array carries {found['finger_current_a'] * fingers * 1e3:.4g} mA at its gate "
            f"{found['gate_v']:.4g} V, not {current_ma} mA"
        )
    return {
        "gate_v": found["gate_v"],
        "gmp": found["gm_s"] * fingers,
        "gdsp": found["gds_s"] * fingers,
        "cgsp": found["cgs_f"] * fingers,
        "cgdp": found["cgd_f"] * fingers,
    }


# the dissertation's A(s), section 3.2
def dissertation_terms(point, load):
    """A0, z1, z2, C2', b1 to b5 (equations 3.6 to 3.14) and the poles of `load`'s class."""
    p = point
    rout = network.output_resistance(p)
    ra = 1 / p["gma"]
    c2_dash = p["cgsp"] + p["c2"] + p["gmp"] * rout * (p["cgdp"] + p["cm"])
    r2c2, raca, rccc, routc = p["r2"] * c2_dash, ra * p["ca"], p["rcc"] * p["ccc"], rout * p["cout"]
    r1c1 = p["r1"] * p["c1"]
    miller = p["gmp"] * rout * p["gm2"] * p["r2"] * p["r1"] * p["ca"]
    terms = {
        "A0": p["gm1"] * p["r1"] * p["gm2"] * p["r2"] * p["gmp"] * rout,
        "z1": -1 / raca if raca else -math.inf,
        "z2": -1 / rccc if rccc else -math.inf,
        "C2'": c2_dash,
        "b1": raca + r2c2 + miller,
        "b2": raca * r2c2 + p["gmp"] * rout * p["gmf"] * p["r2"] * raca * rccc,
        "b3": r2c2 * rccc * raca + r2c2 * raca * routc,
        "b4": r2c2 * rccc * raca * routc + r1c1 * r2c2 * rccc * raca,
        "b5": r1c1 * r2c2 * rccc * raca * routc,
    }
    with np.errstate(divide="ignore"):
        if load == "heavy":
            terms["p_dom"] = -1 / r2c2
            terms["p1"] = -1 / (rccc * raca / (raca - r2c2))
            terms["p2"] = -1 / (routc * (1 - r2c2 / raca))
        else:
            terms["p_dom"] = -1 / (r2c2 + miller)
            terms["p1"] = -1 / (rccc * raca / (r2c2 - routc))
            terms["p2"] = -1 / (routc * (r2c2 - routc) / raca)
    return terms


EQUATION_OF = {
    "A0": "3.6", "z1": "3.7", "z2": "3.8", "C2'": "3.9",
    "b1": "3.10", "b2": "3.11", "b3": "3.12", "b4": "3.13", "b5": "3.14",
}
POLE_EQUATIONS = {"heavy": ("3.22", "3.23", "3.24"), "medium": ("3.31", "3.32", "3.33"), "light": ("3.40", "3.41", "3.42")}


ROUT = sympy.Symbol("Rout", positive=True)


def denominator_terms(derived):
    """Terms of each coefficient of the exact A(s) denominator, over its constant term, in resistances."""
    lumped = sympy.Poly(derived.expressions["amplifier_den_lumped"], network.s)
    constant = lumped.coeff_monomial(1)
    if len(sympy.Add.make_args(constant)) != 1:
        raise ReportError(f"the constant term of the denominator is not one product: {constant}")
    back = {network.SYMBOLS[name]: 1 / sympy.Symbol(name, positive=True) for name in network.CONDUCTANCE_OF}
    back[network.GOUT] = 1 / ROUT
    terms = {}
    for power in range(1, lumped.degree() + 1):
        coefficient = lumped.coeff_monomial(network.s**power)
        terms[power] = [sympy.simplify((term / constant).subs(back)) for term in sympy.Add.make_args(coefficient)]
    return terms


def term_values(terms, point):
    values = {sympy.Symbol(name, positive=True): value for name, value in point.items()}
    values[ROUT] = network.output_resistance(point)
    return [float(term.subs(values)) for term in terms]


def leading(terms, point, count=3):
    """The `count` largest terms at the point, with their share of the coefficient."""
    values = term_values(terms, point)
    total = sum(values)
    if not total:
        return []
    ranked = sorted(zip(terms, values), key=lambda pair: -abs(pair[1]))[:count]
    return [(term, value / total) for term, value in ranked if value]


def exact_coefficients(coefficients):
    """b1, b2, ... of a denominator given highest power first, normalised to its constant term."""
    ascending = np.asarray(coefficients, dtype=float)[::-1]
    if ascending[0] == 0:
        raise ReportError("the denominator has no constant term")
    return {f"b{power}": value / ascending[0] for power, value in enumerate(ascending) if power and value}


def nearest(value, roots):
    """The root closest to `value` on a log scale of magnitude, of the same half plane when there is one."""
    if not np.isfinite(value) or value == 0:
        return None
    same = [root for root in roots if np.sign(root.real) == np.sign(value)] or list(roots)
    return min(same, key=lambda root: abs(math.log(abs(root) / abs(value))))


# margins
def margins(freq, loop_gain):
    """The loop bench's phase margin, so the tool and the bench read a loop the same way."""
    return loop.margins(freq, loop_gain)


def analyse(derived, point, load):
    response = derived.evaluate(point, FREQ)
    join = margins(FREQ, response["loop_gain"])
    try:
        broken = margins(FREQ, network.divider_ratio(point) * response["amplifier"])
        dissertation = f"{broken.pm_deg:.1f} deg at {broken.ugf_hz:.3g} Hz"
    except MeasureError as err:
        dissertation = f"none: {err}"
    adaptive = margins(FREQ, derived.evaluate({**point, "adaptive": 1.0}, FREQ)["loop_gain"])

    closed = derived.roots("closed_det", point)
    supply = {at: np.interp(np.log10(at), np.log10(FREQ), np.abs(response["supply"])) for at in (1e4, 1e6)}

    # the second stage's output resistance returned wholly to VIN, then wholly to ground (R7)
    returns = {}
    for share in (1.0, 0.0):
        moved = derived.evaluate({**point, "vin_share2": share}, [1e4])["supply"][0]
        returns[share] = 20 * math.log10(abs(moved))
    return {
        "join": join,
        "dissertation": dissertation,
        "adaptive": adaptive,
        "closed": closed,
        "damping": network.pair_damping(closed),
        "supply_db": {at: 20 * math.log10(value) for at, value in supply.items()},
        "supply_returns_db": returns,
        "poles": network.by_size(derived.roots("amplifier_den", point)),
        "zeros": network.by_size(derived.roots("amplifier_num", point)),
        "coefficients": exact_coefficients(derived.coefficients("amplifier_den", point)),
        "dc_gain": float(response["amplifier"][0].real),
        "terms": dissertation_terms(point, load),
        "terms_by_power": denominator_terms(derived),
    }


# text
def hz(root):
    root = complex(root) / (2 * math.pi)
    if root.imag:
        return f"{root.real:.3g} ± {abs(root.imag):.3g}j"
    return f"{root.real:.3g}"


def engineering(value, unit):
    if unit in ("", "ohm") or value == 0:
        return f"{value:.4g}" if unit != "ohm" else f"{value / 1e3:.4g} k"
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m")):
        if abs(value) < scale * 1e3:
            return f"{value / scale:.4g} {prefix}"
    return f"{value:.4g}"


def damping_text(damping):
    if damping is None:
        return "no pair"
    return f"{damping:.3f}" + (" (under target)" if damping < DAMPING_TARGET else "")


ROLE = ("dominant", "first non-dominant", "second non-dominant", "third non-dominant", "fourth non-dominant", "fifth non-dominant")


def render(points, results, run):
    names = [point["name"] for point in points["points"]]
    lines = [
        "# Derivation at three worked points",
        "",
        f"{PROVENANCE}{run}.",
        "",
        "The regulator's small-signal network (`amesize/derive/network.py`, described in `doc/derivation.md`) is solved "
        "in sympy and evaluated at the three points below. The pass device's figures come from ngspice operating points "
        f"of the record's pass array at {points['corner']}, VOUT {points['vout_v']:g} V. The amplifier's figures are the "
        "points file's first values (`designs/derive_points.toml`), not a sized amplifier, so the margins below describe "
        "these values and not the regulator in `cells/ldo.spice`.",
        "",
        "## Points",
        "",
        "| Quantity | Unit | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
        "| Pass current | mA | " + " | ".join(f"{point['pass_current_ma']:g}" for point in points["points"]) + " |",
        "| Load class (section 3.2) | | " + " | ".join(result["load"] for result in results) + " |",
        "| Pass gate | V | " + " | ".join(f"{result['gate_v']:.4g}" for result in results) + " |",
    ]
    for name, (unit, _, meaning) in network.PARAMETERS.items():
        shown = {"ohm": "ohm", "S": "S", "F": "F", "": ""}[unit]
        values = " | ".join(engineering(result["point"][name], unit) for result in results)
        lines.append(f"| {name} ({meaning}) | {shown} | {values} |")

    lines += [
        "",
        "## Phase margin: the join against the dissertation's break",
        "",
        "The return ratio T is taken at the VOUT to VSENSE join by double injection, as the loop bench does. The "
        "dissertation's loop is its A(s) (equation 3.5) times the divider ratio, broken at the first stage's input with "
        "Ca, Cm and Ccc closed. Both are read by the loop bench's phase-margin function.",
        "",
        "| Point | T at the join | Dissertation's A(s) | T with Gma's gate on the pass gate (equation 3.3) |",
        "|---|---|---|---|",
    ]
    for name, result in zip(names, results):
        join, adaptive = result["join"], result["adaptive"]
        lines.append(
            f"| {name} | {join.pm_deg:.1f} deg at {join.ugf_hz:.3g} Hz | {result['dissertation']} | "
            f"{adaptive.pm_deg:.1f} deg at {adaptive.ugf_hz:.3g} Hz |"
        )

    lines += [
        "",
        "## Closed loop and supply",
        "",
        f"Closed-loop poles in Hz, smallest first, each pair once. The plan's target for the damping of every pair is {DAMPING_TARGET}. "
        "The last two columns move the second stage's output resistance wholly to VIN and wholly to ground, which leaves "
        "A(s) as it is (VIN is AC ground there) and moves VOUT/VIN.",
        "",
        "| Point | Closed-loop poles (Hz) | Least damping | VOUT/VIN at 10 kHz | VOUT/VIN at 1 MHz | "
        "At 10 kHz with r2 returned to VIN | To ground |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, result in zip(names, results):
        poles = ", ".join(hz(root) for root in network.by_size(result["closed"]))
        shown = damping_text(min((value for _, value in result["damping"]), default=None))
        lines.append(
            f"| {name} | {poles} | {shown} | {result['supply_db'][1e4]:.1f} dB | {result['supply_db'][1e6]:.1f} dB | "
            f"{result['supply_returns_db'][1.0]:.1f} dB | {result['supply_returns_db'][0.0]:.1f} dB |"
        )

    lines += [
        "",
        "## The dissertation's approximations against the exact roots",
        "",
        "For each point: the exact poles and zeros of A(s) in Hz, the ratios behind the dissertation's assumptions, its "
        "approximations of the point's load class next to the exact root nearest to each (on a log scale, same half plane), "
        "and its coefficients b1 to b5 against those of the exact denominator normalised to its constant term, with the "
        "exact coefficient's three largest terms at the point. The terms are in the lumped form written out below the points.",
    ]
    for name, result in zip(names, results):
        lines += render_point(name, result)

    b1 = " + ".join(f"`{term}`" for term in result["terms_by_power"][1])
    lines += [
        "",
        "## Where the exact A(s) departs from equations 3.5 to 3.14",
        "",
        f"The exact b1 over the constant term, with Rout the output resistance of equation 3.64, is {b1}.",
        "",
        "- Equation 3.10 keeps three of these terms. The others are dropped under the dissertation's assumptions "
        "(Ca, Cm and Ccc much larger than C1 and C2, every stage's gain much larger than 1), and the first two assumptions "
        "tables above show how far each point is from them. The first values here put a 10 pF compensation capacitor on "
        "the first stage's output, so R1 C1 is not small, and the ratios of b2 to b5 show it.",
        "- The dynamic-biasing path adds `ccc*gmf*gmp*r2*rcc*Rout` to b1. Equation 3.11 has the same product times "
        "Ra Ca in b2. Both are dimensionally sound, so this is either another assumption about where Gmf drives or a slip "
        "in the text; the text lacks Figure 3.2, which would tell.",
        "- Equation 3.9 takes C2' with the Miller factor gmP Rout, where the exact b1 has R2 (Cm + CgdP)(1 + gmP Rout); "
        "the difference matters where gmP Rout is small, at heavy load (the stage gains row above).",
        "- The exact A(s) has a third zero in the right half plane near gmP/(Cm + CgdP), the feedforward through Cm and "
        "CgdP, which equation 3.5 leaves out.",
        "- Equations 3.20, 3.29 and 3.38 write (1 + s/p1)(1 + s/p2) in their second lines against (1 + s/-p1)(1 + s/-p2) "
        "in their first. With p1 and p2 negative the second line puts both poles in the right half plane, so it is a "
        "sign slip in the text. The sentence after equation 3.20 names a z3 that appears in no equation.",
        "- Equations 3.23 and 3.24 hold only while Ra Ca is larger than R2 C2'. Where it is smaller, p1 comes out "
        "positive, which the tables above show as a pole in the right half plane that the exact A(s) does not have.",
    ]

    mirror = large_signal.WORKING_FORMS["mirror_product"][1]
    lines += [
        "",
        "## Large-signal relations of section 3.3 and the mirror ratios",
        "",
        "Each equation as printed, the dimensions of its sides in ampere, volt and second, and the assumption it rests "
        "on. The tool uses only the sound working forms listed in `doc/derivation.md`. The mirror-ratio product from "
        f"equation 3.66 is k1·b = `{mirror}`.",
        "",
    ]
    lines += large_signal.report_lines()
    return "\n".join(lines) + "\n"


def render_point(name, result):
    terms, load, point = result["terms"], result["load"], result["point"]
    lines = ["", f"### {name} ({load} load)", "", "| Root | Exact (Hz) |", "|---|---|"]
    lines += [f"| {ROLE[index]} pole | {hz(root)} |" for index, root in enumerate(result["poles"])]
    lines += [f"| zero {index + 1} | {hz(root)} |" for index, root in enumerate(result["zeros"])]

    rout = network.output_resistance(point)
    r2c2 = point["r2"] * terms["C2'"]
    raca, rccc, routc = point["ca"] / point["gma"], point["rcc"] * point["ccc"], rout * point["cout"]
    smallest_compensation = min(point["ca"], point["cm"], point["ccc"])
    lines += [
        "",
        "| Assumption | Ratio at this point |",
        "|---|---|",
        f"| Ca, Cm, Ccc much larger than C1, C2 | {smallest_compensation / max(point['c1'], point['c2']):.3g} |",
        f"| Ra Ca against R2 C2' | {raca / r2c2:.3g} |",
        f"| Ra Ca against Rcc Ccc | {raca / rccc:.3g} |",
        f"| R2 C2' against Rout Cout | {r2c2 / routc:.3g} |",
        f"| R2 C2' against Rcc Ccc | {r2c2 / rccc:.3g} |",
        f"| Stage gains gm1 R1, gm2 R2, gmP Rout, each much larger than 1 | "
        f"{point['gm1'] * point['r1']:.3g}, {point['gm2'] * point['r2']:.3g}, {point['gmp'] * rout:.3g} |",
        "",
        "| Quantity | Equation | Dissertation | Exact | Ratio |",
        "|---|---|---|---|---|",
        f"| A0 | (3.6) | {terms['A0']:.4g} | {result['dc_gain']:.4g} | {terms['A0'] / result['dc_gain']:.3f} |",
    ]
    poles = result["poles"] + [np.conj(root) for root in result["poles"] if root.imag]
    zeros = result["zeros"] + [np.conj(root) for root in result["zeros"] if root.imag]
    rows = [("z1", "3.7", zeros), ("z2", "3.8", zeros)]
    rows += [(key, equation, poles) for key, equation in zip(("p_dom", "p1", "p2"), POLE_EQUATIONS[load])]
    for key, equation, candidates in rows:
        value = terms[key]
        match = nearest(value, candidates)
        if match is None:
            lines.append(f"| {key} | ({equation}) | {value / (2 * math.pi):.3g} Hz | none | |")
            continue
        ratio = f"{abs(value) / abs(match):.3f}" + ("" if np.sign(match.real) == np.sign(value) else ", other half plane")
        lines.append(f"| {key} | ({equation}) | {value / (2 * math.pi):.3g} Hz | {hz(match)} Hz | {ratio} |")
    feedforward = point["gmp"] / (point["cm"] + point["cgdp"])
    match = nearest(feedforward, zeros)
    if match is not None:
        lines.append(
            f"| gmP/(Cm + CgdP) | none | {feedforward / (2 * math.pi):.3g} Hz | {hz(match)} Hz | {feedforward / abs(match):.3f} |"
        )

    lines += ["", "| Coefficient | Equation | Dissertation | Exact | Ratio | Largest exact terms |", "|---|---|---|---|---|---|"]
    for power in range(1, max(5, max(result["terms_by_power"])) + 1):
        key = f"b{power}"
        exact = result["coefficients"].get(key)
        dissertation = terms.get(key)
        shown = f"{exact:.4g}" if exact else "none"
        equation = f"({EQUATION_OF[key]})" if key in EQUATION_OF else "none"
        ratio = f"{dissertation / exact:.3f}" if exact and dissertation is not None else ""
        largest = ", ".join(
            f"`{term}` {share:.0%}" for term, share in leading(result["terms_by_power"].get(power, []), point)
        )
        given = f"{dissertation:.4g}" if dissertation is not None else "none"
        lines.append(f"| {key} | {equation} | {given} | {shown} | {ratio} | {largest} |")
    return lines


# rebuilt report against the committed one
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def last_digit(text):
    """The value of one unit in the last printed digit of a figure."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 10.0 ** (int(exponent or 0) - decimals)


def compare_reports(committed, rebuilt):
    """Departures of the rebuilt report from the committed one: text must match, figures within tolerance.

    A figure holds when it is within REPORT_RELATIVE of the committed one, or within one unit
    of the last digit either of them prints.
    """
    def split(text):
        kept = [line for line in text.splitlines() if not line.startswith(PROVENANCE)]
        return [(NUMBER.sub("#", line), NUMBER.findall(line)) for line in kept]

    first, second = split(committed), split(rebuilt)
    if len(first) != len(second):
        return [f"{len(second)} lines against {len(first)} committed"]
    problems = []
    for number, ((text_a, values_a), (text_b, values_b)) in enumerate(zip(first, second), 1):
        if text_a != text_b or len(values_a) != len(values_b):
            problems.append(f"line {number} reads differently")
            continue
        for figure_a, figure_b in zip(values_a, values_b):
            value_a, value_b = float(figure_a), float(figure_b)
            allowed = max(REPORT_RELATIVE * max(abs(value_a), abs(value_b)), last_digit(figure_a), last_digit(figure_b))
            if abs(value_a - value_b) > allowed * (1 + 1e-9):
                problems.append(f"line {number}: {figure_b} against {figure_a} committed")
    return problems


def report(record_path, points_path, out, limits=LIMITS, runs=ngspice.RUNS, command=None, made_at=None):
    made_at = made_at or commit(out)
    rec = record.load(record_path)
    points = read_points(points_path)
    corner = estimate.corner_conditions(limits, points["corner"])
    derived = network.derive()

    results = []
    for entry in points["points"]:
        figures = pass_figures(rec, corner, points["vout_v"], entry["pass_current_ma"], runs)
        point = network.check_point({**entry["values"], **{key: figures[key] for key in PASS_FIGURES}}, entry["name"])
        load = load_class(entry["pass_current_ma"])
        results.append({**analyse(derived, point, load), "point": point, "load": load, "gate_v": figures["gate_v"]})

    run = (
        f"`{command}` at {made_at}, with {ngspice.version()} and sympy {sympy.__version__}, "
        f"pass device at {corner['name']}, VIN {corner['vdd']:g} V"
    )
    text = render(points, results, run)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text


def add_arguments(parser):
    parser.add_argument("record", nargs="?", default="designs/ldo_10ma.toml", help="sizing record (for the pass array)")
    parser.add_argument("--points", default=str(POINTS), help="worked points for the report")
    parser.add_argument("--report", help="write the derivation report here")
    parser.add_argument("--against", help="hold the written report to this committed one")
    parser.add_argument("--limits", default=str(LIMITS))


def run(args):
    start = time.monotonic()
    try:
        # before anything is written, so that a clean tree reads as clean
        made_at = commit(args.report) if args.report else None
        derived = network.derive()
        print(f"amesize derive: {len(derived.expressions)} expressions in {network.CACHE} ({time.monotonic() - start:.1f} s)")
        if not args.report:
            return 0
        command = f"amesize derive {args.record} --points {args.points} --report {args.report}"
        text = report(args.record, args.points, args.report, args.limits, command=command, made_at=made_at)
    except (network.DeriveError, ReportError, MeasureError, ngspice.NgspiceError, record.RecordError, RevisionError) as err:
        print(f"amesize derive: {err}", file=sys.stderr)
        return 1
    print(f"amesize derive: wrote {args.report} ({time.monotonic() - start:.1f} s)")

    if args.against:
        try:
            committed = Path(args.against).read_text()
        except FileNotFoundError:
            print(f"amesize derive: {args.against}: no such report", file=sys.stderr)
            return 1
        problems = compare_reports(committed, text)
        if problems:
            print(f"amesize derive: {args.report} departs from {args.against}:", file=sys.stderr)
            for problem in problems[:20]:
                print(f"  {problem}", file=sys.stderr)
            return 1
        print(f"amesize derive: every figure of {args.report} holds {args.against}")
    return 0
