"""Writes the loop.dat and psrr.dat cases in this folder: python tests/cases/sweeps/write.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def poles(freq, gain, *pole_hz):
    value = gain * np.ones(freq.size, dtype=complex)
    for pole in pole_hz:
        value = value / (1 + 1j * freq / pole)
    return value


def probe_columns(loop_gain):
    # the probe's readings on a unilateral loop with 1 S on each side of the join
    gm, ya, yb = 2 * loop_gain, 1.0, 1.0
    total = ya + yb + gm
    return {
        "vout_vinj": -(yb + gm) / total,
        "vsense_vinj": ya / total,
        "iprobe_vinj": -yb * ya / total,
        "vout_iinj": 1 / total,
        "vsense_iinj": 1 / total,
        "iprobe_iinj": (ya + gm) / total,
    }


def write(folder, name, freq, columns):
    # as wrdata writes it: a complex vector takes two columns, real part first
    names, values = ["frequency"], [freq]
    for column, data in columns.items():
        names += [column, column]
        values += [data.real, data.imag]
    lines = [" ".join(f"{word:<15}" for word in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*values)]
    (HERE / folder).mkdir(exist_ok=True)
    (HERE / folder / name).write_text("\n".join(lines) + "\n")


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
