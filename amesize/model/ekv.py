"""EKV-style charge-based MOS model, in the device's own sense (VSG, VSD, VBS for a pfet)."""

import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
# surface potential 2*phiF for the body-effect terms; gamma and n are fitted against it
PHI_V = 0.8
STEP_V = 1e-4
EXPONENT_LIMIT = 60.0

CURRENT = (
    "is_a", "n", "vt0_v", "gamma", "theta", "lambda", "sigma", "zeta", "transition", "weak_offset",
    "weak_drain", "lambda_fall", "moderate_offset", "theta_square",
)
CAPACITANCE = ("cox_f_um2", "cov_f_um", "charge_scale")
UNITS = {
    "is_a": "A", "n": "", "vt0_v": "V", "gamma": "V^0.5", "theta": "1/V", "theta_square": "1/V^2", "lambda": "1/V", "sigma": "V/V",
    "zeta": "1/V", "transition": "", "weak_offset": "", "weak_drain": "", "lambda_fall": "", "moderate_offset": "",
    "cox_f_um2": "F/um^2", "cov_f_um": "F/um", "charge_scale": "",
}
MEANING = {
    "is_a": "specific current of one finger",
    "n": "slope factor at VSB 0",
    "vt0_v": "threshold at VSB 0 and VDS 0",
    "gamma": "body effect",
    "theta": "mobility degradation, linear in the vertical field",
    "theta_square": "mobility degradation, quadratic in the vertical field",
    "lambda": "channel-length modulation",
    "sigma": "drain-induced threshold shift",
    "zeta": "velocity saturation",
    "transition": "width of the moderate-inversion transition (0.5 for the plain EKV shape)",
    "weak_offset": "weak-inversion charge against the strong-inversion one (1 for the plain EKV shape)",
    "weak_drain": "drain-voltage scale of the weak-inversion triode (1 for the plain EKV shape)",
    "lambda_fall": "fall of the channel-length modulation with inversion charge",
    "moderate_offset": "linear term of the current in the charge, q(q + c) (1 for the plain EKV shape)",
    "cox_f_um2": "gate capacitance per area",
    "cov_f_um": "overlap capacitance per width, each side",
    "charge_scale": "scale on the charges in the capacitance partition (1 for the plain EKV partition)",
}


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def slope_factor(params, vsb):
    return 1 + (params["n"] - 1) * math.sqrt(PHI_V) / np.sqrt(PHI_V + vsb)


def body_shift(params, vsb):
    """Threshold shift of the body effect."""
    return params["gamma"] * (np.sqrt(PHI_V + vsb) - math.sqrt(PHI_V))


def threshold(params, vds, vsb):
    return params["vt0_v"] + body_shift(params, vsb) - params["sigma"] * vds


def inversion_charge(params, normalised):
    """Normalised inversion charge from (VP - V)/UT.

    The plain EKV relation gives e^v in weak and v/2 in strong inversion. The LVT pfet leaves
    weak inversion over a much wider span of gate voltage, so the transition takes a width
    (the BSIM4 moderate-inversion form) and the weak-inversion end an offset.
    """
    width = params["transition"]
    tail = np.exp(np.minimum(-(1 - width) * normalised, EXPONENT_LIMIT))
    return np.logaddexp(0.0, width * normalised) / (2 * width + params["weak_offset"] * tail)


def lambert_of_exp(argument):
    """W(e^a) for real a, by Newton steps on w + ln w = a from a softplus start (4 steps reach rounding)."""
    w = np.maximum(np.logaddexp(0.0, argument), 1e-300)
    for _ in range(4):
        w = w * (1 + argument - np.log(w)) / (1 + w)
    return w


def drain_charge(source, vds, ut):
    """Charge at the drain from the one at the source through the EKV relation 2q + ln q = (VP - V)/UT."""
    return lambert_of_exp(np.log(2 * source) + 2 * source - vds / ut) / 2


def drain_scale(params, source):
    """The BSIM-made pfet leaves the weak-inversion triode over several UT, so VDS is scaled there only."""
    return 1 + (params["weak_drain"] - 1) / (1 + source)


def charges(params, vgs, vds, vsb, ut):
    """Normalised inversion charges at source and drain, and the slope factor."""
    slope = slope_factor(params, vsb)
    pinch = (vgs - threshold(params, vds, vsb)) / slope
    source = inversion_charge(params, pinch / ut)
    return source, drain_charge(source, vds / drain_scale(params, source), ut), slope


def vertical_field(params, source, drain, slope, vsb, ut):
    """Gate overdrive plus twice the body-effect threshold shift, in volts (BSIM4 mobMod 0 takes VGST + 2 VTH)."""
    return slope * ut * (source + drain) + 2 * body_shift(params, vsb)


def drain_current(params, vgs, vds, vsb, ut):
    vgs, vds, vsb = (np.asarray(value, float) for value in (vgs, vds, vsb))
    source, drain, slope = charges(params, vgs, vds, vsb, ut)
    offset = params["moderate_offset"]
    forward, reverse = source * (source + offset), drain * (drain + offset)

    # The body bias raises the vertical field at a given charge, so the pfet's triode gm at
    # high VGS and VSB 0.8 V falls faster than the charge alone gives.
    vertical = vertical_field(params, source, drain, slope, vsb, ut)
    mobility = 1 + params["theta"] * vertical + params["theta_square"] * vertical**2
    field = mobility + 2 * slope * ut * params["zeta"] * (source - drain)
    modulation = 1 + params["lambda"] * vds / (1 + params["lambda_fall"] * source)
    return params["is_a"] * (forward - reverse) * modulation / field


def derivative(params, vgs, vds, vsb, ut, dg=0.0, dd=0.0, db=0.0):
    """Central difference of the drain current along one terminal voltage."""
    high = drain_current(params, vgs + dg, vds + dd, vsb + db, ut)
    low = drain_current(params, vgs - dg, vds - dd, vsb - db, ut)
    return (high - low) / (2 * STEP_V)


def current_and_gm(params, vgs, vds, vsb, ut):
    """Drain current and gm, the same numbers as drain_current and derivative(dg=STEP_V) give.

    The three currents are taken in one array, which saves a quarter of the fit's time.
    """
    vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, float) for value in (vgs, vds, vsb)))
    shape, count = vgs.shape, vgs.size
    vgs, vds, vsb = vgs.ravel(), vds.ravel(), vsb.ravel()
    found = drain_current(params, np.concatenate([vgs, vgs + STEP_V, vgs - STEP_V]), np.tile(vds, 3), np.tile(vsb, 3), ut)
    current, high, low = found[:count], found[count:2 * count], found[2 * count:]
    return current.reshape(shape), ((high - low) / (2 * STEP_V)).reshape(shape)


def small_signal(params, vgs, vds, vsb, ut):
    """Drain current and its conductances, gmb taken against VBS."""
    vgs, vds, vsb = (np.asarray(value, float) for value in (vgs, vds, vsb))
    current, gm = current_and_gm(params, vgs, vds, vsb, ut)
    return {
        "id": current,
        "gm": gm,
        "gds": derivative(params, vgs, vds, vsb, ut, dd=STEP_V),
        "gmb": -derivative(params, vgs, vds, vsb, ut, db=STEP_V),
    }


def capacitance_shapes(params, vgs, vds, vsb, ut):
    """Intrinsic cgs, cgd and cgb over Cox*W*L, from the EKV charge partition."""
    vgs, vds, vsb = (np.asarray(value, float) for value in (vgs, vds, vsb))
    source, drain, slope = charges(params, vgs, vds, vsb, ut)
    scale = params.get("charge_scale", 1.0)
    xf, xr = scale * source + 0.5, scale * drain + 0.5
    total = (xf + xr) ** 2
    cgs = 2 / 3 * (1 - (xr**2 + xr + 0.5 * xf) / total)
    cgd = 2 / 3 * (1 - (xf**2 + xf + 0.5 * xr) / total)
    cgb = (slope - 1) / slope * (1 - cgs - cgd)
    return cgs, cgd, cgb


def capacitances(params, vgs, vds, vsb, ut, w_um, l_um):
    cgs, cgd, cgb = capacitance_shapes(params, vgs, vds, vsb, ut)
    area = params["cox_f_um2"] * w_um * l_um
    overlap = params["cov_f_um"] * w_um
    source, drain = area * cgs + overlap, area * cgd + overlap
    return {"cgs": source, "cgd": drain, "cgg": source + drain + area * cgb}
