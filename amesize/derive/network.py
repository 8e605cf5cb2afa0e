"""Small-signal network of the regulator, solved in sympy."""

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import sympy
from sympy.polys.matrices import DomainMatrix

CACHE = Path("build") / "derive" / "network.json"

s = sympy.Symbol("s")

# name: (unit, kind, meaning)
PARAMETERS = {
    "gm1": ("S", "gm", "first stage transconductance"),
    "r1": ("ohm", "r", "first stage output resistance"),
    "c1": ("F", "c", "first stage output capacitance to ground, compensation included"),
    "vin_share1": ("", "share", "share of 1/r1 that returns to VIN"),
    "gm2": ("S", "gm", "second stage transconductance onto the pass gate"),
    "r2": ("ohm", "r", "second stage output resistance at the pass gate"),
    "c2": ("F", "c", "second stage's own capacitance at the pass gate, to ground"),
    "vin_share2": ("", "share", "share of 1/r2 that returns to VIN (the push side)"),
    "gmp": ("S", "gm", "pass device transconductance"),
    "gdsp": ("S", "g", "pass device output conductance"),
    "cgsp": ("F", "c", "pass device gate to source (VIN) capacitance"),
    "cgdp": ("F", "c", "pass device gate to drain (VOUT) capacitance"),
    "cm": ("F", "c", "Miller capacitor, pass gate to VOUT"),
    "cout": ("F", "c", "capacitance on VOUT, load included"),
    "gsink": ("S", "g", "output conductance of the minimum-load sink"),
    "rf1": ("ohm", "r", "divider, VSENSE to the feedback node"),
    "rf2": ("ohm", "r", "divider, feedback node to ground"),
    "ca": ("F", "c", "active-feedback capacitor, VSENSE to the source of Gma"),
    "gma": ("S", "gm", "active-feedback transconductance, Ra = 1/gma"),
    "adaptive": ("", "share", "share of the pass gate voltage on the gate of Gma (equation 3.1), 0 for Figure 3.6"),
    "ccc": ("F", "c", "dynamic-biasing capacitor, VSENSE to the Rcc node"),
    "rcc": ("ohm", "r", "dynamic-biasing resistor, to ground"),
    "gmf": ("S", "g", "dynamic-biasing transconductance onto the pass gate"),
}

# resistances enter the matrix as conductances, so every entry is a polynomial
CONDUCTANCE_OF = {"r1": "g1", "r2": "g2", "rf1": "gf1", "rf2": "gf2", "rcc": "gcc"}
SYMBOLS = {name: sympy.Symbol(CONDUCTANCE_OF.get(name, name), positive=True) for name in PARAMETERS}

NODES = ("vs", "vo", "vf", "v1", "vg", "vx", "vc")

# 1/ROUT, the conductance on VOUT in the lumped form of the amplifier's denominator
GOUT = sympy.Symbol("gout", positive=True)
NUMERIC = ("loop_num", "loop_den", "closed_det", "supply_num", "amplifier_num", "amplifier_den")


class DeriveError(ValueError):
    pass


def check_point(point, where="the operating point"):
    """Return the point as floats, or raise on a missing, extra or impossible value."""
    missing = [name for name in PARAMETERS if name not in point]
    extra = [name for name in point if name not in PARAMETERS]
    if missing or extra:
        parts = []
        if missing:
            parts.append("misses " + ", ".join(missing))
        if extra:
            parts.append("has unknown " + ", ".join(extra))
        raise DeriveError(f"{where} {' and '.join(parts)}")

    values = {}
    for name, (unit, kind, _) in PARAMETERS.items():
        value = point[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DeriveError(f"{where}: {name} = {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise DeriveError(f"{where}: {name} = {value} is not finite")
        if kind in ("r", "gm") and value <= 0:
            raise DeriveError(f"{where}: {name} = {value:g} {unit} must be above 0")
        if kind in ("c", "g") and value < 0:
            raise DeriveError(f"{where}: {name} = {value:g} {unit} is negative")
        if kind == "share" and not 0 <= value <= 1:
            raise DeriveError(f"{where}: {name} = {value:g} must lie from 0 to 1")
        values[name] = value
    return values


def output_resistance(point):
    """Pass device, minimum load and divider in parallel (equation 3.64 with a current load)."""
    return 1 / (point["gdsp"] + point["gsink"] + 1 / (point["rf1"] + point["rf2"]))


def divider_ratio(point):
    return point["rf2"] / (point["rf1"] + point["rf2"])


# node equations
def node_equations(voltages, probe_current, vin, probe_voltage, injected, amplifier_input=None):
    """Currents leaving each node, the probe's branch equation last.

    Signs: the first and second stages are non-inverting and the pass device inverts, so
    Ca (through the common-gate Gma) and Cm each span an inverting gain, which the
    dissertation's b1 and C2' need. The active feedback's current into the first stage's
    output is sCa/(1 + sCa/gma) (vs - adaptive vg), equation 3.3. The probe is a voltage
    source from VSENSE (+) to VOUT (-) carrying probe_current from VSENSE to VOUT, and the
    injected current enters VSENSE, as in the loop bench.
    """
    p = SYMBOLS
    vs, vo, vf, v1, vg, vx, vc = (voltages[node] for node in NODES)
    drive = vf if amplifier_input is None else amplifier_input
    stage1_ground, stage1_vin = p["r1"] * (1 - p["vin_share1"]), p["r1"] * p["vin_share1"]
    stage2_ground, stage2_vin = p["r2"] * (1 - p["vin_share2"]), p["r2"] * p["vin_share2"]
    gma_current = p["gma"] * (p["adaptive"] * vg - vx)

    return [
        (vs - vf) * p["rf1"] + s * p["ca"] * (vs - vx) + s * p["ccc"] * (vs - vc) + probe_current - injected,
        -probe_current - p["gmp"] * (vin - vg) - p["gdsp"] * (vin - vo) + s * (p["cgdp"] + p["cm"]) * (vo - vg)
        + s * p["cout"] * vo + p["gsink"] * vo,
        (vf - vs) * p["rf1"] + vf * p["rf2"],
        v1 * stage1_ground + (v1 - vin) * stage1_vin + s * p["c1"] * v1 - p["gm1"] * drive + gma_current,
        s * p["ca"] * (vx - vs) - gma_current,
        vg * stage2_ground + (vg - vin) * stage2_vin + s * p["c2"] * vg + s * p["cgsp"] * (vg - vin)
        + s * (p["cgdp"] + p["cm"]) * (vg - vo) - p["gm2"] * v1 - p["gmf"] * vc,
        s * p["ccc"] * (vc - vs) + vc * p["rcc"],
        vs - vo - probe_voltage,
    ]


def _solve(equations, unknowns, wanted):
    """Cramer's rule over a polynomial ring: the determinant and the numerator of each wanted unknown."""
    matrix, rhs = sympy.linear_eq_to_matrix(equations, unknowns)
    generators = [s, *SYMBOLS.values()]
    ring_matrix = DomainMatrix.from_Matrix(matrix)
    domain = sympy.ZZ[tuple(generators)]
    determinant = ring_matrix.convert_to(domain).det()
    numerators = {}
    for name in wanted:
        column = unknowns.index(name)
        replaced = matrix.copy()
        replaced[:, column] = rhs
        numerators[name] = DomainMatrix.from_Matrix(replaced).convert_to(domain).det()
    return domain, determinant, numerators


def _derive():
    voltages = {node: sympy.Symbol(node) for node in NODES}
    probe_current = sympy.Symbol("iprobe")
    unknowns = [*voltages.values(), probe_current]
    vsense, vout = voltages["vs"], voltages["vo"]

    def run(vin, probe_voltage, injected, wanted, amplifier_input=None):
        equations = node_equations(voltages, probe_current, vin, probe_voltage, injected, amplifier_input)
        return _solve(equations, unknowns, wanted)

    # double injection at the join, VIN quiet
    domain, closed, voltage_run = run(0, 1, 0, [vsense, probe_current])
    _, _, current_run = run(0, 0, 1, [vsense, probe_current])

    # Tian's T = total/(1 - total). Every ratio shares the closed-loop determinant, and the
    # numerator of total turns out to be divisible by it, which leaves T = forward/(closed - forward).
    cross = 2 * (voltage_run[probe_current] * current_run[vsense] - voltage_run[vsense] * current_run[probe_current])
    total = cross + closed * (voltage_run[vsense] + current_run[probe_current])
    forward, remainder = divmod(total, closed)
    if remainder:
        raise DeriveError("the double-injection numerator is not divisible by the closed-loop determinant")

    # AC on VIN with the join closed
    _, _, supply_run = run(1, 0, 0, [vout])

    # the dissertation's break: the first stage driven from outside, the join closed
    _, amplifier_det, amplifier_run = run(0, 0, 0, [vout], amplifier_input=sympy.Integer(1))
    amplifier_num = amplifier_run[vout].as_expr()

    expressions = {
        "loop_num": forward.as_expr(),
        "loop_den": (closed - forward).as_expr(),
        "closed_det": closed.as_expr(),
        "supply_num": supply_run[vout].as_expr(),
        # the dissertation takes A0 positive, and vout falls as the first stage's input rises
        "amplifier_num": -sympy.expand(amplifier_num),
        "amplifier_den": amplifier_det.as_expr(),
    }

    # With the join closed and VIN quiet, gdsp, gsink and the divider load VOUT only through their
    # sum, so the denominator can be written in ROUT and read against the dissertation's terms.
    p = SYMBOLS
    divider = p["rf1"] * p["rf2"] / (p["rf1"] + p["rf2"])
    lumped = sympy.cancel(expressions["amplifier_den"].subs(p["gdsp"], GOUT - p["gsink"] - divider) / (p["rf1"] + p["rf2"]))
    if lumped.free_symbols & {p["gdsp"], p["gsink"], p["rf1"], p["rf2"]}:
        raise DeriveError("the amplifier's denominator does not depend on the output conductances through their sum alone")
    expressions["amplifier_den_lumped"] = sympy.expand(lumped)
    return expressions


def _source_key():
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()


@dataclass
class Network:
    expressions: dict

    def __post_init__(self):
        arguments = list(SYMBOLS.values())
        self._coefficients = {
            name: sympy.lambdify(arguments, sympy.Poly(expression, s).all_coeffs(), "math")
            for name, expression in self.expressions.items() if name in NUMERIC
        }

    def polynomial(self, name):
        return sympy.Poly(self.expressions[name], s)

    def coefficients(self, name, point):
        """Coefficients of one polynomial in s, highest power first, at a checked point."""
        values = _symbol_values(point)
        return np.array(self._coefficients[name](*(values[symbol] for symbol in SYMBOLS.values())), dtype=float)

    def evaluate(self, point, freq):
        """T(jw), VOUT/VIN and the dissertation's A(jw) at the frequencies `freq`."""
        point = check_point(point)
        jw = 2j * np.pi * np.asarray(freq, dtype=float)
        polys = {name: _scaled(self.coefficients(name, point)) for name in NUMERIC}

        def value(name):
            coefficients, scale = polys[name]
            return np.polyval(coefficients, jw / scale[0]) * scale[1]

        closed = value("closed_det")
        if not np.all(closed != 0) or not np.any(polys["closed_det"][0]):
            raise DeriveError("the closed-loop network is singular at this point")
        return {
            "loop_gain": value("loop_num") / value("loop_den"),
            "supply": value("supply_num") / closed,
            "amplifier": value("amplifier_num") / value("amplifier_den"),
        }

    def roots(self, name, point):
        """Roots in rad/s of one polynomial at a checked point."""
        point = check_point(point)
        coefficients = self.coefficients(name, point)
        nonzero = np.flatnonzero(coefficients)
        if not nonzero.size:
            raise DeriveError(f"{name} is identically 0 at this point")
        coefficients = coefficients[nonzero[0]:]
        # trailing zero coefficients are roots at s = 0
        zeros = len(coefficients) - 1 - np.flatnonzero(coefficients)[-1]
        trimmed = coefficients[:len(coefficients) - zeros]
        found = sympy.Poly([sympy.Float(float(value), 30) for value in trimmed], s).nroots(n=15, maxsteps=200)
        return np.array([complex(root) for root in found] + [0j] * zeros)


def _symbol_values(point):
    values = {}
    for name, value in point.items():
        values[SYMBOLS[name]] = 1 / value if name in CONDUCTANCE_OF else value
    return values


def _scaled(coefficients, frequency_scale=2 * np.pi * 1e6):
    """Coefficients in s/scale, normalised, so that polyval does not underflow."""
    powers = np.arange(len(coefficients) - 1, -1, -1)
    scaled = coefficients * frequency_scale ** powers.astype(float)
    size = np.max(np.abs(scaled)) or 1.0
    return scaled / size, (frequency_scale, size)


def derive(cache=CACHE):
    """The network's polynomials, from the cache when the cache was made by this source."""
    cache = Path(cache)
    key = _source_key()
    if cache.is_file():
        try:
            stored = json.loads(cache.read_text())
        except json.JSONDecodeError:
            stored = {}
        if stored.get("source") == key:
            names = {symbol.name: symbol for symbol in [s, GOUT, *SYMBOLS.values()]}
            return Network({name: sympy.sympify(text, locals=names) for name, text in stored["expressions"].items()})

    expressions = _derive()
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"source": key, "expressions": {name: str(value) for name, value in expressions.items()}}))
    return Network(expressions)


# roots
def by_size(roots):
    """Roots by magnitude, smallest first, each conjugate pair once (the root with positive imaginary part)."""
    roots = np.asarray(roots, dtype=complex)
    if not np.all(np.isfinite(roots)):
        raise DeriveError("a root is not finite")
    picked = []
    for root in sorted(roots, key=lambda root: (abs(root), -root.imag)):
        if root.imag < 0 and any(np.isclose(other, np.conj(root), rtol=1e-9, atol=0) for other in picked):
            continue
        picked.append(complex(root))
    return picked


def pair_damping(roots):
    """(root, damping) of every complex pair, smallest first; damping is -Re/|root|."""
    return [(root, -root.real / abs(root)) for root in by_size(roots) if root.imag > 0]
