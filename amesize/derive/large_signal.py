"""Large-signal relations and mirror ratios, after the dissertation's sections 3.3 and 3.4."""

import math
from fractions import Fraction
from typing import NamedTuple

import sympy

# symbols
I_push, I_pull, I2, I_REF, I5, I16, I_pull_e, dI24, I_max = sympy.symbols(
    "I_push I_pull I_2 I_REF I_5 I_16 I_pull_e dI_24 I_max", positive=True)
dI_load, dI_SDP, dVG = sympy.symbols("dI_LOAD dI_SDP dV_G", real=True)
gm = {n: sympy.Symbol(f"g_m{n}", positive=True) for n in (5, 7, 8, 15, 17, 18, 22, 24, "P")}
WL = {n: sympy.Symbol(f"WL_{n}", positive=True) for n in (5, 6, 7, 8, 15, 16, 17, 18, 22, 23, 25)}
kp, kn, lam = sympy.symbols("mu_pC_ox mu_nC_ox lambda", positive=True)
k1, k2, b, A_o = sympy.symbols("k_1 k_2 b A_o", positive=True)
dVb7, dVb8, dVout, dVout_N, dVout_P, dVgs24, dVb_SRE, dV_on25 = sympy.symbols(
    "dV_b7 dV_b8 dV_out dV_outN dV_outP dV_gs24 dV_bSRE dV_ON25", positive=True)
VG, V_THn, V_OV23, V_REF = sympy.symbols("V_G V_THn V_OV23 V_REF", positive=True)
R_on23, R2, R_out = sympy.symbols("R_ON23 R_2 R_out", positive=True)
C_p25, C2p, C_out = sympy.symbols("C_p25 C2' C_out", positive=True)
t_SRE, t_loop, GBW, p_dom = sympy.symbols("t_respSRE t_respL GBW p_dom", positive=True)

QUANTITIES = {
    I_push: ("current the output stage pushes into C2'", "A"), I_pull: ("current it pulls from C2'", "A"),
    I2: ("rest current of the output stage, M7 and M8", "A"), I_REF: ("reference current", "A"),
    I5: ("current of M5 and M6", "A"), I16: ("current of M16 and M17", "A"),
    I_pull_e: ("extra pull current of the SRE device M25", "A"), dI24: ("transient change of I24", "A"),
    I_max: ("maximum load current", "A"), dI_load: ("load current step", "A"),
    dI_SDP: ("change of the source-drain current of MP", "A"),
    **{gm[n]: (f"transconductance of M{n}", "A/V") for n in gm},
    **{WL[n]: (f"aspect ratio W/L of M{n}", "1") for n in WL},
    kp: ("mu_p*Cox, PMOS", "A/V^2"), kn: ("mu_n*Cox, NMOS", "A/V^2"), lam: ("channel-length modulation", "1/V"),
    k1: ("first mirror ratio", "1"), k2: ("second mirror ratio, SRE", "1"),
    b: ("mirror ratio into the output stage", "1"), A_o: ("dc loop gain", "1"),
    dVb7: ("transient change of the M7 bias", "V"), dVb8: ("transient change of the M8 bias", "V"),
    dVout: ("output voltage spike", "V"), dVout_N: ("largest undershoot", "V"), dVout_P: ("largest overshoot", "V"),
    dVgs24: ("transient change of the M24 gate-source voltage", "V"),
    dVb_SRE: ("full swing of the M25 gate", "V"), dV_on25: ("M25 gate swing from rest to turn-on", "V"),
    dVG: ("change of the MP gate voltage", "V"), VG: ("MP gate voltage, the M25 drain", "V"),
    V_THn: ("NMOS threshold", "V"), V_OV23: ("overdrive of M23", "V"), V_REF: ("reference voltage, M23 gate", "V"),
    R_on23: ("on-resistance of M23", "ohm"), R2: ("amplifier output resistance at the MP gate", "ohm"),
    C_p25: ("capacitance at the M25 gate", "F"), C2p: ("capacitance at the MP gate", "F"),
    R_out: ("resistance at the output node", "ohm"), C_out: ("load capacitance", "F"),
    t_SRE: ("response time of the SRE", "s"), t_loop: ("response time of the whole loop", "s"),
    GBW: ("gain-bandwidth product, rad/s", "1/s"), p_dom: ("magnitude of the dominant pole, rad/s", "1/s"),
}

# ampere, volt, second
UNIT_EXPONENTS = {unit: tuple(map(Fraction, powers)) for unit, powers in {
    "1": (0, 0, 0), "A": (1, 0, 0), "V": (0, 1, 0), "s": (0, 0, 1), "1/s": (0, 0, -1),
    "A/V": (1, -1, 0), "A/V^2": (1, -2, 0), "1/V": (0, -1, 0), "F": (1, -1, 1), "ohm": (-1, 1, 0)}.items()}
NONE = UNIT_EXPONENTS["1"]


class Equation(NamedTuple):
    sides: tuple
    assumption: str
    left = property(lambda self: self.sides[0])
    right = property(lambda self: self.sides[-1])


def _equation(assumption, *sides):
    return Equation(sides, assumption)


half, sqrt = sympy.Rational(1, 2), sympy.sqrt
sre_drive = k1**4 * k2 * (kp / kn) * gm[15] ** 3 * dVout

# as printed, every member of a chain kept
EQUATIONS = {
    "3.43": _equation("M8 in saturation, square law; mu_p*Cox read as kp", I_push,
                      I2 + gm[8] * dVb8, I2 + sqrt(2 * I2 * kp * WL[8]) * dVb8),
    "3.44": _equation("M7 in saturation, square law; mu_n*Cox read as kn", I_pull,
                      I2 + gm[7] * dVb7, I2 + sqrt(2 * I2 * kn * WL[7]) * dVb7),
    "3.45": _equation("M5, M6 in saturation with I5 = I6, linearised; Cox*sqrt(mu_p*mu_n) read as sqrt(kp*kn)",
                      dVb7, 2 * I5 * sqrt(kp * kn * WL[5] * WL[6]) * dVout),
    "3.46": _equation("as 3.45 for M16, M17 with I16 = I17; dVout under the root as printed", dVb8,
                      2 * I16 * sqrt(kp * kn * WL[16] * WL[17] * dVout)),
    "3.47": _equation("3.43 with 3.46 through mirrors k1 and b; mu*Cox read as kp, kn", I_push,
                      k1 * b * I_REF * (1 + 2 * k1 * kp * WL[17] * sqrt(2 * k1 * I_REF * kn * WL[15] * dVout))),
    "3.48": _equation("3.44 with 3.45 through mirrors k1 and b; mu*Cox read as kn, kp", I_pull,
                      k1 * b * I_REF * (1 + 2 * k1 * kn * WL[5] * sqrt(2 * I_REF * kp * WL[15] * dVout))),
    "3.49": _equation("3.47 regrouped in transconductances", I_push,
                      k1 * b * (I_REF + sqrt(k1 * gm[17] ** 2 * gm[15] * dVout))),
    "3.50": _equation("3.48 regrouped in transconductances; mu_p/mu_n read as kp/kn", I_pull,
                      k1 * b * (I_REF + sqrt(kp / kn * gm[5] ** 2 * gm[15] * dVout))),
    "3.51": _equation("SRE device M25 in triode, drain at VG; the 1/2 as printed", I_pull_e,
                      half * kn * WL[25] * (dVb_SRE - V_THn) * VG),
    "3.52": _equation("M24 in saturation, mirrored k1*k2 from M18, square law", dI24, gm[24] * dVgs24,
                      k1 * k2 * gm[18] * dVgs24, k1 * k2 * sqrt(2 * I_REF * kp * WL[18]) * dVgs24),
    "3.53": _equation("M22 in saturation, linearised; Cox*sqrt(mu_p*mu_n) read as sqrt(kp*kn)", dVgs24,
                      2 * k1 * k2 * I_REF * WL[22] * sqrt(kp * kn) * dVout),
    "3.54": _equation("3.53 in 3.52; mu*Cox read as kp, kn", dI24,
                      2 * k1**2 * k2**2 * I_REF * kp * WL[22] * sqrt(2 * I_REF * kn * WL[18] * dVout)),
    "3.55": _equation("3.54 regrouped in transconductances", dI24, k1 * k2 * gm[22] ** 2 * gm[18] * dVout),
    "3.56": _equation("M23 in triode, a resistor R_ON23 carrying dI24", dVb_SRE, dI24 * R_on23,
                      k1 * k2 * gm[22] ** 2 * gm[18] * R_on23 * dVout),
    "3.57": _equation("M23 in deep triode, V_OV23 = V_REF - V_THn; Delta R_ON23 read as R_ON23", R_on23,
                      2 / (kn * V_OV23 * WL[23]), 2 / (kn * (V_REF - V_THn) * WL[23])),
    "3.58": _equation("M25 gate slewed to turn-on by dI24 alone", t_SRE, dV_on25 * C_p25 / dI24,
                      (V_THn - V_OV23) * C_p25 / (k1 * k2 * gm[22] ** 2 * gm[18] * dVout)),
    "3.59": _equation("MP in saturation, small gate step", dI_SDP, -gm["P"] * dVG * gm["P"]),
    "3.60": _equation("load step met by Cout alone for the loop response time", dVout,
                      sympy.Abs(dI_load - dI_SDP) * t_loop / C_out),
    "3.61": _equation("3.60 with pull and SRE currents through R2 at the MP gate", dVout_N,
                      sympy.Abs(I_max - gm["P"] * (I_pull + I_pull_e) * R2) * t_loop / C_out),
    "3.62": _equation("3.60 with the push current through R2 at the MP gate", dVout_P,
                      sympy.Abs(I_max - gm["P"] * I_push * R2) * t_loop / C_out),
    "3.65": _equation("one-pole loop, GBW equals the unity-gain frequency; A_op_dom read as A_o times "
                      "the magnitude of p_dom", GBW, A_o * p_dom,
                      k1 * b * gm[15] ** 2 * gm["P"] * R_out / (lam * I_REF * C2p)),
    "3.66": _equation("3.65 solved for k1*b", k1 * b,
                      GBW * lam * I_REF * C2p / (gm[15] ** 2 * gm["P"] * R_out)),
    "3.67": _equation("3.49 solved for k1 with k1*b known from 3.66; mu_n/mu_p read as kn/kp", k1,
                      ((I_push - k1 * b * I_REF) / (kn / kp * gm[15] ** 3 * dVout)) ** sympy.Rational(2, 3)),
    "3.68": _equation("3.51 with the swing of 3.56; mu_p/mu_n read as kp/kn", I_pull_e,
                      half * kn * WL[25] * (sre_drive - V_THn) * VG),
    "3.69": _equation("3.58 with the drive of 3.68; mu_p/mu_n read as kp/kn", t_SRE,
                      (V_THn - V_OV23) * C_p25 / sre_drive),
}


class DimensionError(ValueError):
    def __init__(self, message, parts=()):
        super().__init__(message)
        self.parts = parts


def unit_text(dim):
    powers = [name if power == 1 else f"{name}^{power}" for name, power in zip("AVs", dim) if power]
    return " ".join(powers) or "1"


def dimension(expr):
    """Exponents of ampere, volt and second of a sympy expression."""
    expr = sympy.sympify(expr)
    if expr.is_Symbol:
        if expr not in QUANTITIES:
            raise DimensionError(f"no unit for symbol {expr}")
        return UNIT_EXPONENTS[QUANTITIES[expr][1]]
    if expr.is_number:
        return NONE
    if expr.is_Add:
        terms = [(term, dimension(term)) for term in expr.args]
        if len({dim for _, dim in terms}) > 1:
            parts = tuple(unit_text(dim) for _, dim in terms)
            listing = " + ".join(f"{term} [{text}]" for (term, _), text in zip(terms, parts))
            raise DimensionError(f"unlike terms in a sum: {listing}", parts)
        return terms[0][1]
    if expr.is_Mul:
        dims = [dimension(factor) for factor in expr.args]
        return tuple(sum(powers, Fraction(0)) for powers in zip(*dims))
    if expr.is_Pow:
        base, exponent = expr.args
        if not exponent.is_Rational:
            raise DimensionError(f"no dimension for a symbolic power: {expr}")
        return tuple(power * Fraction(exponent.p, exponent.q) for power in dimension(base))
    if isinstance(expr, sympy.Abs):
        return dimension(expr.args[0])
    raise DimensionError(f"no dimension rule for {expr.func.__name__}: {expr}")


def side_text(side):
    try:
        return unit_text(dimension(side))
    except DimensionError as error:
        if not error.parts:
            raise
        return "mixed sum (" + " + ".join(error.parts) + ")"


def inconsistent_equations():
    """Equation number to the dimension of each side, for those whose sides disagree."""
    found = {}
    for number, equation in EQUATIONS.items():
        texts = tuple(side_text(side) for side in equation.sides)
        if len(set(texts)) > 1 or any(text.startswith("mixed") for text in texts):
            found[number] = texts
    return found


# working forms, each dimensionally sound
WORKING_FORMS = {
    # M8 in saturation, square law
    "push": (I_push, I2 + sqrt(2 * I2 * kp * WL[8]) * dVb8),
    # M7 in saturation, square law
    "pull": (I_pull, I2 + sqrt(2 * I2 * kn * WL[7]) * dVb7),
    # output stage mirrored k1*b from IREF, leading term of 3.47 and 3.48
    "rest": (I2, k1 * b * I_REF),
    # M25 gate slewed to turn-on by dI24 alone, first form of 3.58
    "sre_time": (t_SRE, dV_on25 * C_p25 / dI24),
    # M25 in triode with its drain at VG, 3.51 with its 1/2
    "sre_current": (I_pull_e, half * kn * WL[25] * (dVb_SRE - V_THn) * VG),
    # load step met by Cout alone for the loop response time, 3.60
    "peak": (dVout, sympy.Abs(dI_load - dI_SDP) * t_loop / C_out),
    # one-pole loop, 3.65 solved for k1*b
    "mirror_product": (k1 * b, sympy.solve(sympy.Eq(GBW, EQUATIONS["3.65"].right), b)[0] * k1),
}


def evaluate(form, values):
    """Value of a working form, from a mapping of its symbols to SI numbers."""
    right = WORKING_FORMS[form][1]
    missing = right.free_symbols - values.keys()
    if missing:
        raise ValueError(f"{form} needs {', '.join(sorted(map(str, missing)))}")
    return float(right.subs(values))


def push_current(i2, mu_cox_p, wl8, dvb8):
    return evaluate("push", {I2: i2, kp: mu_cox_p, WL[8]: wl8, dVb8: dvb8})


def peak_deviation(load_step, pass_step, response_time, c_out):
    """Output spike of 3.60 in volts, from amperes, seconds and farads."""
    values = {"load step": load_step, "pass step": pass_step, "response time": response_time, "Cout": c_out}
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")

    # With no load capacitor the block's own few picofarads set the spike, which this relation
    # does not see, so we refuse rather than return infinity or a number fifty times too large.
    if c_out <= 0:
        raise ValueError(f"Cout is {c_out} F; the peak deviation needs a load capacitor")
    if response_time < 0:
        raise ValueError(f"response time is {response_time} s")
    return evaluate("peak", {dI_load: load_step, dI_SDP: pass_step, t_loop: response_time, C_out: c_out})


def mirror_product(gbw, channel_modulation, i_ref, c2p, gm15, gmp, r_out):
    """k1*b of 3.66.

    GBW is in rad/s, as the one-pole relation gives it; a unity-gain frequency quoted in Hz
    takes a factor of 2*pi first, or k1*b comes out 2*pi too small.
    """
    values = {GBW: gbw, lam: channel_modulation, I_REF: i_ref, C2p: c2p, gm[15]: gm15, gm["P"]: gmp, R_out: r_out}
    return evaluate("mirror_product", values)


def k1_as_written():
    """k1 of 3.67 as printed, k1*b being the product fixed by 3.66.

    Dimensionally inconsistent: the right side carries A^-4/3 V^4/3. For the report only.
    """
    return EQUATIONS["3.67"].right


def k2_and_w25_as_written():
    """k2 and (W/L)25 from the system 3.68 and 3.69, solved as printed.

    Dimensionally inconsistent: 3.68 subtracts a threshold from A^3 V^-2 and 3.69 gives
    A^-2 V^2 s for a time. For the report only.
    """
    system = [sympy.Eq(*EQUATIONS[number].sides) for number in ("3.68", "3.69")]
    return sympy.solve(system, [k2, WL[25]], dict=True)[0]


def report_lines():
    inconsistent = inconsistent_equations()
    lines = ["| Equation | Dimensions | Assumption |", "|---|---|---|"]
    for number, equation in EQUATIONS.items():
        verdict = " vs ".join(inconsistent[number]) if number in inconsistent else "consistent"
        lines.append(f"| ({number}) | {verdict} | {equation.assumption} |")
    return lines
