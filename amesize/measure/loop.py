"""Phase margin, unity-gain frequency and gain margin from the loop bench's two AC runs."""

import math
import sys
from dataclasses import dataclass

import numpy as np

from amesize.measure import MeasureError, check_sweep, main as run_main, read_table

FILE_NAME = "loop.dat"
POINTS_PER_DECADE = 50
DC_GAIN_HZ = 1.0
COLUMNS = ("vout_vinj", "vsense_vinj", "iprobe_vinj", "vout_iinj", "vsense_iinj", "iprobe_iinj")


@dataclass
class Margins:
    """Margins of one loop; gain_margin_db and dc_gain_db are None where the sweep cannot give them."""

    pm_deg: float
    ugf_hz: float
    gain_margin_db: float | None
    dc_gain_db: float | None
    crossings: list
    phase_reaches_180: bool


def return_ratio(vsense_vinj, iprobe_vinj, vsense_iinj, iprobe_iinj):
    """Return ratio T by Tian's double injection, closed loop = A/(1+T).

    M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, vol. 17, no. 1, pp. 31-41, 2001.
    The probe is Vprobe from VSENSE (+) to VOUT (-) and Iprobe into VSENSE, each with
    an AC value of 1 in its own run. The arguments are v(vsense) and i(vprobe) of the
    voltage run (_vinj) and of the current run (_iinj). Plain arithmetic, so sympy
    symbols work as well as arrays.
    """
    cross = 2 * (iprobe_vinj * vsense_iinj - vsense_vinj * iprobe_iinj)
    total = cross + vsense_vinj + iprobe_iinj
    return total / (1 - total)


def phase_deg(loop_gain):
    """Unwrapped phase in degrees, continuous from the first point, which lies in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(loop_gain)))


def margins(freq, loop_gain, points_per_decade=POINTS_PER_DECADE):
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.shape != loop_gain.shape:
        raise MeasureError(f"{freq.size} frequencies against {loop_gain.size} loop-gain points")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain is not finite at every frequency")
    if np.any(loop_gain == 0):
        raise MeasureError("the loop gain is exactly 0 at some frequency")

    order = check_sweep(freq, points_per_decade)
    freq, loop_gain = freq[order], loop_gain[order]

    # The phase is unwrapped from the lowest frequency, so a loop that starts on the
    # wrong side of the real axis would shift every margin by 180 degrees.
    if loop_gain[0].real <= 0:
        raise MeasureError(
            f"the loop gain at {freq[0]:.4g} Hz has phase {math.degrees(np.angle(loop_gain[0])):.1f} deg, outside "
            "+-90 deg: the feedback is not negative there, or the probe is reversed"
        )
    log_freq = np.log10(freq)
    log_gain = np.log10(np.abs(loop_gain))
    phase = phase_deg(loop_gain)

    # unity-gain crossings, interpolated in log frequency
    crossings = []
    for index in range(len(freq) - 1):
        low, high = log_gain[index], log_gain[index + 1]
        if low == 0:
            crossings.append((freq[index], phase[index], high < low))
        elif low * high < 0:
            share = low / (low - high)
            crossings.append((
                10 ** (log_freq[index] + share * (log_freq[index + 1] - log_freq[index])),
                phase[index] + share * (phase[index + 1] - phase[index]),
                high < low,
            ))
    if log_gain[-1] == 0:
        crossings.append((freq[-1], phase[-1], log_gain[-2] > 0))
    if not crossings:
        raise MeasureError(
            f"|T| does not cross 1 from {freq[0]:.4g} Hz to {freq[-1]:.4g} Hz "
            f"(it spans {20 * log_gain.min():.1f} dB to {20 * log_gain.max():.1f} dB)"
        )
    # |T| falling through 1 while its phase leads means the loop opened at the probe has a
    # right-half-plane pole, which happens when a loop closes outside the VOUT to VSENSE join
    # (a capacitor from the amplifier back to VSENSE, say). Such a loop can oscillate with any
    # margin read here, so it gets none.
    for crossing_freq, crossing_phase, falling in crossings:
        if falling and crossing_phase > 0:
            raise MeasureError(
                f"|T| falls through 1 at {crossing_freq:.4g} Hz with its phase leading by {crossing_phase:.1f} deg: "
                "the loop opened at the probe has a right-half-plane pole, so no phase margin can be read"
            )
    # A rising crossing that leads is measured to +180 deg instead of -180 deg, because
    # 180 + phase would overstate it. For a lagging crossing both read 180 + phase.
    crossings = [(crossing_freq, 180 - abs(crossing_phase)) for crossing_freq, crossing_phase, _ in crossings]
    pm_deg = min(pm for _, pm in crossings)
    ugf_hz = crossings[-1][0]

    # gain margin where the phase first reaches -180 degrees; a phase that never gets there leaves none
    below = np.flatnonzero(phase <= -180)
    gain_margin_db = None
    if below.size:
        index = below[0]
        share = (phase[index - 1] + 180) / (phase[index - 1] - phase[index])
        gain_at = log_gain[index - 1] + share * (log_gain[index] - log_gain[index - 1])
        gain_margin_db = float(-20 * gain_at)

    dc_gain_db = None
    if freq[0] <= DC_GAIN_HZ <= freq[-1]:
        dc_gain_db = float(20 * np.interp(math.log10(DC_GAIN_HZ), log_freq, log_gain))

    return Margins(
        pm_deg=float(pm_deg),
        ugf_hz=float(ugf_hz),
        gain_margin_db=gain_margin_db,
        dc_gain_db=dc_gain_db,
        crossings=[(float(crossing_freq), float(pm)) for crossing_freq, pm in crossings],
        phase_reaches_180=bool(below.size),
    )


def measure(path):
    columns = read_table(path, real=("frequency",), complex=COLUMNS)
    freq = columns["frequency"]
    loop_gain = return_ratio(
        columns["vsense_vinj"], columns["iprobe_vinj"], columns["vsense_iinj"], columns["iprobe_iinj"]
    )
    result = margins(freq, loop_gain)

    notes = [f"unity-gain crossing at {crossing_freq:.4g} Hz, phase margin {pm:.2f} deg" for crossing_freq, pm in result.crossings]
    figures = {"pm_deg": result.pm_deg, "ugf_hz": result.ugf_hz}
    if result.gain_margin_db is None:
        notes.append(f"no gain margin: the phase stays above -180 deg up to {freq.max():.4g} Hz")
    else:
        figures["gain_margin_db"] = result.gain_margin_db
    if result.dc_gain_db is None:
        notes.append(f"no DC gain: the sweep from {freq.min():.4g} Hz to {freq.max():.4g} Hz does not reach {DC_GAIN_HZ:g} Hz")
    else:
        figures["dc_gain_db"] = result.dc_gain_db
    return figures, notes


def main(argv=None):
    return run_main(measure, FILE_NAME, argv, prog="amesize.measure.loop")


if __name__ == "__main__":
    sys.exit(main())
