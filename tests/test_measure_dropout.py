import re

import numpy as np
import pytest

from amesize.devices import ngspice
from amesize.measure import MeasureError, dropout
from conftest import post

NAMES = ["dropout_mv", "vout_ref_v", "vin_dropout_v"]

# VIN from 1.8 V down to 1.0 V in 1 mV steps, as the deck sweeps it
VIN = 1.8 - 1e-3 * np.arange(801)
LOAD = np.full(VIN.size, 10e-3)


def resistive(vin, drop=0.1505):
    """1.2 V while VIN allows it, else VIN less `drop`. The band edge of 1.188 V is met at 1.3385 V."""
    return np.minimum(1.2, vin - drop)


def at(vin):
    return int(np.argmin(np.abs(VIN - vin)))


def test_deck_load_and_sweep(repo):
    # the lines every bench shares are checked in test_measure_benches.py
    lines = [line.strip() for line in (repo / "benches" / "dropout.sp").read_text().splitlines()]
    for line in ("Vsense VSENSE VOUT dc 0", "Iload VOUT LOAD dc 10m", "Vload LOAD 0 dc 0", "dc Vin 1.8 1.0 -1m"):
        assert line in lines


# band edge
@pytest.mark.parametrize("ascending", [False, True])
def test_resistive_dropout_in_closed_form(ascending):
    # 1.3385 V less 1.188 V, midway between the points at 1.339 V and 1.338 V
    order = slice(None, None, -1) if ascending else slice(None)
    figures = dropout.figures(VIN[order], resistive(VIN)[order], LOAD)
    assert figures == pytest.approx({"dropout_mv": 150.5, "vout_ref_v": 1.2, "vin_dropout_v": 1.3385}, abs=1e-9)


@pytest.mark.parametrize("shift, dropout_mv", [(1e-9, 150.5), (-1e-9, 312.0)])
def test_just_inside_and_just_outside_the_band(shift, dropout_mv):
    # a point at 1.5 V a nanovolt above the edge keeps the band going, a nanovolt below ends it there
    vout = resistive(VIN)
    vout[at(1.5)] = 1.188 + shift
    assert dropout.figures(VIN, vout, LOAD)["dropout_mv"] == pytest.approx(dropout_mv, abs=1e-4)


def test_a_point_on_the_band_edge_is_inside():
    # A reference a few ulps above 1.2 V whose half width is exactly the distance to a float,
    # so that one point can sit exactly on the edge.
    for step in range(4096):
        reference = 1.2 + step * 2.0 ** -52
        half_width = dropout.BAND * abs(reference)
        if abs((reference - half_width) - reference) == half_width:
            break
    else:
        pytest.fail("no reference near 1.2 V has an edge on a float")
    vout = np.minimum(reference, VIN - 0.1505)
    vout[at(1.5)] = reference - half_width
    assert dropout.figures(VIN, vout, LOAD)["dropout_mv"] == pytest.approx(150.5, abs=1e-4)


@pytest.mark.parametrize("dip, dropout_mv", [(1.15, 412.76), (1.25, 388.76)])
def test_first_exit_counts(dip, dropout_mv):
    # out at 1.6 V only, below or above the band: the edge is 0.24 of the way from 1.601 V
    vout = resistive(VIN)
    vout[at(1.6)] = dip
    figures = dropout.figures(VIN, vout, LOAD)
    assert figures["vin_dropout_v"] == pytest.approx(1.60076, abs=1e-9)
    assert figures["dropout_mv"] == pytest.approx(dropout_mv, abs=1e-6)


def test_never_leaving_the_band_fails():
    vin = VIN[VIN > 1.3395]
    with pytest.raises(MeasureError, match="stays within 1% of 1.2 V down to VIN 1.34 V"):
        dropout.figures(vin, resistive(vin), LOAD[: vin.size])


# sweep and load
@pytest.mark.parametrize("off, passes", [(0.999e-6, True), (1.001e-6, False)])
def test_just_past_load_tolerance(off, passes):
    load = LOAD.copy()
    load[at(1.4)] += off
    args = (VIN, resistive(VIN), load)
    if passes:
        dropout.figures(*args)
    else:
        with pytest.raises(MeasureError, match="the load is 10.001 mA at VIN 1.4000 V"):
            dropout.figures(*args)


@pytest.mark.parametrize("step, passes", [(1e-3, True), (1.001e-3, False)])
def test_just_past_the_step(step, passes):
    vin = 1.8 - step * np.arange(701)
    args = (vin, resistive(vin), LOAD[:701])
    if passes:
        dropout.figures(*args)
    else:
        with pytest.raises(MeasureError, match="up to 1.001 mV, coarser than 1 mV"):
            dropout.figures(*args)


def test_missing_top_point_fails():
    with pytest.raises(MeasureError, match="from 1.799 V to 1 V has no point at 1.8 V"):
        dropout.figures(VIN[1:], resistive(VIN[1:]), LOAD[1:])


@pytest.mark.parametrize("places, message", [([1, 1], "holds VIN 1.799 V twice"), ([2, 1], "turns back at VIN 1.798 V")])
def test_repeated_or_unordered_vin_fails(places, message):
    # the second and third points as 1.799 V twice, or swapped
    vin = VIN.copy()
    vin[1:3] = VIN[places]
    with pytest.raises(MeasureError, match=message):
        dropout.figures(vin, resistive(vin), LOAD)


def test_nan_fails():
    vout = resistive(VIN)
    vout[100] = np.nan
    with pytest.raises(MeasureError, match="'vout' is not finite"):
        dropout.figures(VIN, vout, LOAD)


def test_unequal_lengths_fail():
    with pytest.raises(MeasureError, match="differ in length"):
        dropout.figures(VIN, resistive(VIN)[:-1], LOAD)


# data file and command line
def write_table(folder, names=("vin", "vout", "iload"), columns=(VIN, resistive(VIN), LOAD)):
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    (folder / "dropout.dat").write_text("\n".join(lines) + "\n")


def write_nan(folder):
    vout = resistive(VIN)
    vout[100] = np.nan
    write_table(folder, columns=(VIN, vout, LOAD))


def write_garbled(folder):
    write_table(folder)
    text = (folder / "dropout.dat").read_text()
    (folder / "dropout.dat").write_text(text.replace("1.20000000e+00", "1.2OOOOOOOe+00", 1))


BROKEN = {
    "no file": (lambda folder: None, "dropout.dat: no such data file"),
    "empty": (lambda folder: (folder / "dropout.dat").write_text(""), "the file is empty"),
    "missing column": (lambda folder: write_table(folder, ("vin", "vout"), (VIN, resistive(VIN))), "real column 'iload'"),
    "nan": (write_nan, "'vout' is not finite in data row 101"),
    "not a number": (write_garbled, "'1.2OOOOOOOe+00' is not a number"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_file_fails(tmp_path, case, signoff_log):
    write, message = BROKEN[case]
    write(tmp_path)
    signoff_log(tmp_path, "dropout")
    with pytest.raises(MeasureError, match=re.escape(message)):
        dropout.measure(tmp_path / "dropout.dat")
    done = post(tmp_path, "dropout")
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""


def test_command_prints_the_figures(tmp_path, signoff_log):
    write_table(tmp_path)
    signoff_log(tmp_path, "dropout")
    figures, _ = dropout.measure(tmp_path / "dropout.dat")
    assert figures["dropout_mv"] == pytest.approx(150.5, abs=1e-6)
    done = post(tmp_path, "dropout")
    assert done.returncode == 0, done.stderr
    assert ngspice.parse(done.stdout, NAMES) == pytest.approx(figures, rel=1e-6)


# deck on a stand-in: 2 x VREF, or VIN less 15.05 ohm x 10 mA
@pytest.mark.slow
@pytest.mark.parametrize("vdd", [1.4, 1.8])
def test_dropout_bench_against_the_closed_form(simulate, vdd):
    folder = simulate("dropout", "dropout_cell.spice", vdd=vdd, rpass=15.05)
    figures, _ = dropout.measure(folder / "dropout.dat")
    assert figures == pytest.approx({"dropout_mv": 150.5, "vout_ref_v": 1.2, "vin_dropout_v": 1.3385}, abs=1e-6)

    # the sweep starts at 1.8 V whatever vdd is, and reaches 1.0 V
    vin = np.loadtxt(folder / "dropout.dat", skiprows=1)[:, 0]
    assert (vin.size, vin[0], vin[-1]) == (801, 1.8, 1.0)

    done = post(folder, "dropout")
    assert done.returncode == 0, done.stderr
    assert ngspice.parse(done.stdout, NAMES) == pytest.approx(figures, rel=1e-6)


# the run's log: the sweep walks down from the point before
@pytest.mark.parametrize("log, message", [
    ("fresh_dropout_tt.txt", "512 source-stepping notes in a deck of 1 sweeps"),
    ("signoff_dc_tt.txt", "the log shows 2 sweeps ended, not 1"),
    (None, "no run log to read the sweeps' starts from"),
])
def test_command_fails_on_a_log_of_fresh_starts(repo, tmp_path, log, message):
    write_table(tmp_path)
    if log:
        (tmp_path / "run.log").write_text((repo / "tests" / "fixtures" / "sweep_start" / log).read_text())
    done = post(tmp_path, "dropout")
    assert done.returncode == 1
    assert message in done.stderr and done.stdout == ""
