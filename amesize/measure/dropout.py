"""Dropout voltage at 10 mA from the dropout bench's VIN sweep."""

import sys

import numpy as np

from amesize.measure import MeasureError, main as run_main, read_table, real_columns

FILE_NAME = "dropout.dat"
VIN_START_V = 1.8
STEP_MAX_V = 1e-3
BAND = 0.01
LOAD_A = 10e-3
LOAD_TOLERANCE_A = 1e-6
# dc analyses in benches/dropout.sp
SWEEPS = 1

# wrdata keeps 9 digits, so VIN is written to within 1e-8 V
VIN_TOLERANCE_V = 1e-7


def figures(vin, vout, iload):
    """dropout_mv, vout_ref_v and vin_dropout_v from a sweep in either order of VIN."""
    vin, vout, iload = real_columns(vin=vin, vout=vout, iload=iload)
    if vin.size < 2:
        raise MeasureError(f"{vin.size} points, too few for a sweep")

    # load
    off = np.abs(iload - LOAD_A)
    if np.any(off > LOAD_TOLERANCE_A):
        worst = off.argmax()
        raise MeasureError(
            f"the load is {iload[worst] * 1e3:.6g} mA at VIN {vin[worst]:.4f} V, "
            f"more than {LOAD_TOLERANCE_A * 1e6:g} uA from {LOAD_A * 1e3:g} mA"
        )

    # sweep order and step
    steps = np.diff(vin)
    if np.any(steps == 0):
        repeated = vin[1:][steps == 0][0]
        raise MeasureError(f"the sweep holds VIN {repeated:.6g} V twice")
    if not (np.all(steps < 0) or np.all(steps > 0)):
        turn = np.flatnonzero(np.sign(steps[1:]) != np.sign(steps[:-1]))[0] + 1
        raise MeasureError(f"the sweep turns back at VIN {vin[turn]:.6g} V, so VIN is not monotonic")
    if np.any(np.abs(steps) > STEP_MAX_V + VIN_TOLERANCE_V):
        raise MeasureError(
            f"the sweep steps VIN by up to {np.abs(steps).max() * 1e3:.6g} mV, coarser than {STEP_MAX_V * 1e3:g} mV"
        )
    if steps[0] > 0:
        vin, vout = vin[::-1], vout[::-1]

    # reference at the top of the sweep
    top = np.flatnonzero(np.abs(vin - VIN_START_V) <= VIN_TOLERANCE_V)
    if not top.size:
        raise MeasureError(f"the sweep from {vin.max():.6g} V to {vin.min():.6g} V has no point at {VIN_START_V:g} V")
    vin, vout = vin[top[0]:], vout[top[0]:]
    reference = vout[0]
    half_width = BAND * abs(reference)

    # walk down to the first point outside the band
    outside = np.flatnonzero(np.abs(vout - reference) > half_width)
    if not outside.size:
        raise MeasureError(
            f"VOUT stays within {BAND:.0%} of {reference:.6g} V down to VIN {vin[-1]:.6g} V, "
            "so the sweep ends above dropout"
        )
    last = outside[0]

    # The band edge lies between two points, so it is interpolated linearly between the
    # last point inside and the first outside, on whichever side VOUT left the band.
    edge = reference - half_width if vout[last] < reference else reference + half_width
    share = (edge - vout[last - 1]) / (vout[last] - vout[last - 1])
    vin_dropout = vin[last - 1] + share * (vin[last] - vin[last - 1])
    return {
        "dropout_mv": float((vin_dropout - edge) * 1e3),
        "vout_ref_v": float(reference),
        "vin_dropout_v": float(vin_dropout),
    }


def measure(path):
    columns = read_table(path, real=("vin", "vout", "iload"))
    return figures(columns["vin"], columns["vout"], columns["iload"]), []


def main(argv=None):
    return run_main(measure, FILE_NAME, argv, prog="amesize.measure.dropout", sweeps=SWEEPS)


if __name__ == "__main__":
    sys.exit(main())
