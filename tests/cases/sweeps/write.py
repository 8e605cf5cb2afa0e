"""Writes the loop.dat and psrr.dat cases in this folder: python tests/cases/sweeps/write.py"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

# the loop tests' own stand-ins, so that the files and the tests describe the same loop
from test_measure_loop import poles, probe_columns, write_table  # noqa: E402


def write(folder, name, freq, columns):
    (HERE / folder).mkdir(exist_ok=True)
    write_table(HERE / folder / name, ("frequency", freq), columns)


def main():
    # two poles never reach -180 deg: 1 Hz to 10 MHz, crossing near 1 MHz
    freq = np.logspace(0, 7, 351)
    write("loop_two_poles", "loop.dat", freq, probe_columns(poles(freq, np.sqrt(2e6), 1e3, 1e6)))

    # the same loop swept from 10 Hz, so the sweep does not reach 1 Hz
    freq = np.logspace(1, 7, 301)
    write("loop_from_10_hz", "loop.dat", freq, probe_columns(poles(freq, np.sqrt(2e6), 1e3, 1e6)))

    # one pole at 1 kHz crossing 1 at 10^5.99 Hz, between the last two points of a sweep to 1 MHz
    freq = np.logspace(0, 6, 301)
    gain = np.sqrt(1 + (10**5.99 / 1e3) ** 2)
    write("loop_last_step", "loop.dat", freq, probe_columns(poles(freq, gain, 1e3)))

    # 100 points a decade from 1 kHz to 3 kHz and from 30 kHz to 2 MHz, nothing between:
    # 70 points a decade on average, with a whole decade missing around 10 kHz
    freq = np.concatenate([np.logspace(3, 3.47, 48), np.logspace(4.48, 6.3, 183)])
    vout = poles(freq, 1e-3, 1e5) * (1 + 1j * freq / 1e5) ** 2
    write("psrr_gap", "psrr.dat", freq, {"vout": vout, "vin": np.ones(freq.size, dtype=complex)})


if __name__ == "__main__":
    main()
