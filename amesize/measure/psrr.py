"""Supply rejection at 10 kHz and 1 MHz from the psrr bench's AC run."""

import sys

import numpy as np

from amesize.measure import MeasureError, check_sweep, interpolate_log, main as run_main, read_table

FILE_NAME = "psrr.dat"
POINTS_PER_DECADE = 50
FIGURES = {"psrr_10k_db": 1e4, "psrr_1m_db": 1e6}


def rejection_db(vout, vin):
    """20 log10 |VOUT/VIN|, negative for a regulator that rejects the supply."""
    vout, vin = np.asarray(vout, dtype=complex), np.asarray(vin, dtype=complex)
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(vin))):
        raise MeasureError("the AC output or supply voltage is not finite at every frequency")
    if np.any(vin == 0):
        raise MeasureError("the AC supply voltage is 0 at some frequency")
    if np.any(vout == 0):
        raise MeasureError("the AC output voltage is 0 at some frequency")
    return 20 * np.log10(np.abs(vout / vin))


def figures(freq, vout, vin):
    freq = np.asarray(freq, dtype=float)
    if not freq.shape == np.shape(vout) == np.shape(vin):
        raise MeasureError("the frequency, output and supply columns differ in length")
    order = check_sweep(freq, POINTS_PER_DECADE)
    freq = freq[order]
    rejection = rejection_db(np.asarray(vout)[order], np.asarray(vin)[order])
    return {name: interpolate_log(freq, rejection, at) for name, at in FIGURES.items()}


def measure(path):
    columns = read_table(path, real=("frequency",), complex=("vout", "vin"))
    return figures(columns["frequency"], columns["vout"], columns["vin"]), []


def main(argv=None):
    return run_main(measure, FILE_NAME, argv, prog="amesize.measure.psrr")


if __name__ == "__main__":
    sys.exit(main())
