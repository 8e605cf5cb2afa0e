"""Output voltage range and quiescent current over the dc bench's load sweep."""

import sys

import numpy as np

from amesize.measure import MeasureError, main as run_main, read_table, real_columns

FILE_NAME = "dc.dat"

# load points of benches/dc.sp in A: 0, 1 uA, 10 uA, 100 uA, then every 0.25 mA to 10 mA
LOADS_A = (0.0, 1e-6, 1e-5, 1e-4) + tuple(0.25e-3 * step for step in range(1, 41))
LOAD_TOLERANCE_A = 1e-12
# dc analyses in benches/dc.sp, each started from its no-load point
SWEEPS = 2


def figures(iload, vout, ivin):
    """vout_min_v, vout_max_v and iq_max_ua; `ivin` is ngspice's i(vin), negative while VIN supplies."""
    iload, vout, ivin = real_columns(iload=iload, vout=vout, ivin=ivin)
    check_loads(iload)

    # ngspice counts a source's current from its + node through the source, so a supplying VIN reads negative
    quiescent = -ivin - iload

    # a supply current at or under the load's breaks Kirchhoff's current law: a false operating point
    if np.any(quiescent <= 0):
        worst = int(quiescent.argmin())
        raise MeasureError(
            f"the VIN current is {quiescent[worst] * 1e6:.6g} uA over the load at {iload[worst] * 1e3:g} mA: "
            "a false operating point"
        )
    return {
        "vout_min_v": float(vout.min()),
        "vout_max_v": float(vout.max()),
        "iq_max_ua": float(quiescent.max() * 1e6),
    }


def check_loads(iload):
    """The sweep must hold every load point of the bench once, in any order."""
    expected = np.array(LOADS_A)
    found = np.sort(iload)
    if found.size == expected.size and np.all(np.abs(found - expected) <= LOAD_TOLERANCE_A):
        return
    missing = [load for load in expected if not np.any(np.abs(iload - load) <= LOAD_TOLERANCE_A)]
    extra = [load for load in iload if not np.any(np.abs(expected - load) <= LOAD_TOLERANCE_A)]
    detail = []
    if missing:
        detail.append("missing " + ", ".join(f"{load * 1e3:g} mA" for load in missing[:5]))
    if extra:
        detail.append("unexpected " + ", ".join(f"{load * 1e3:g} mA" for load in extra[:5]))
    if not detail:
        detail.append("a load point is repeated")
    raise MeasureError(
        f"{iload.size} load points where the bench sweeps {expected.size}: " + "; ".join(detail)
    )


def measure(path):
    columns = read_table(path, real=("iload", "vout", "ivin"))
    return figures(columns["iload"], columns["vout"], columns["ivin"]), []


def main(argv=None):
    return run_main(measure, FILE_NAME, argv, prog="amesize.measure.dc", sweeps=SWEEPS)


if __name__ == "__main__":
    sys.exit(main())
