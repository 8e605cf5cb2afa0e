import numpy as np
import pytest

from amesize.measure import MeasureError, psrr

GRID = np.logspace(0, 9, 901)


def rolloff(freq, floor_db=-60, corner_hz=1e5):
    """A rejection that rises 20 dB a decade above corner_hz from floor_db, as a complex VOUT for 1 V on VIN."""
    s = 2j * np.pi * freq
    return 10 ** (floor_db / 20) * (1 + s / (2 * np.pi * corner_hz))


def test_rejection_at_both_frequencies():
    figures = psrr.figures(GRID, rolloff(GRID), np.ones(GRID.size))
    assert figures["psrr_10k_db"] == pytest.approx(-60 + 10 * np.log10(1.01), abs=1e-4)
    assert figures["psrr_1m_db"] == pytest.approx(-60 + 10 * np.log10(101), abs=1e-4)


def test_ratio_to_the_supply():
    # 2 V of AC on VIN gives the same rejection as 1 V
    vin = np.full(GRID.size, 2.0)
    figures = psrr.figures(GRID, 2 * rolloff(GRID), vin)
    assert figures["psrr_10k_db"] == pytest.approx(-60 + 10 * np.log10(1.01), abs=1e-4)


def test_interpolation_between_points():
    # |VOUT| linear in log f in dB: exact between points that straddle 10 kHz and 1 MHz
    freq = np.logspace(0.005, 9.005, 901)
    vout = 10 ** ((-80 + 10 * np.log10(freq)) / 20)
    figures = psrr.figures(freq, vout, np.ones(freq.size))
    assert figures == pytest.approx({"psrr_10k_db": -40, "psrr_1m_db": -20}, abs=1e-9)


def test_descending_sweep():
    figures = psrr.figures(GRID[::-1], rolloff(GRID)[::-1], np.ones(GRID.size))
    assert figures["psrr_1m_db"] == pytest.approx(-60 + 10 * np.log10(101), abs=1e-4)


@pytest.mark.parametrize("top_hz, passes", [(1e6, True), (0.999e6, False)])
def test_just_past_the_top_of_the_sweep(top_hz, passes):
    freq = np.logspace(0, np.log10(top_hz), 601)
    args = (freq, rolloff(freq), np.ones(freq.size))
    if passes:
        psrr.figures(*args)
    else:
        with pytest.raises(MeasureError, match="does not reach 1e\\+06 Hz"):
            psrr.figures(*args)


@pytest.mark.parametrize("bottom_hz, passes", [(1e4, True), (1.001e4, False)])
def test_just_past_the_bottom_of_the_sweep(bottom_hz, passes):
    freq = np.logspace(np.log10(bottom_hz), 9, 601)
    args = (freq, rolloff(freq), np.ones(freq.size))
    if passes:
        psrr.figures(*args)
    else:
        with pytest.raises(MeasureError, match="does not reach 1e\\+04 Hz"):
            psrr.figures(*args)


@pytest.mark.parametrize("per_decade, passes", [(50, True), (49, False)])
def test_just_past_points_a_decade(per_decade, passes):
    freq = np.logspace(0, 9, 9 * per_decade + 1)
    args = (freq, rolloff(freq), np.ones(freq.size))
    if passes:
        psrr.figures(*args)
    else:
        with pytest.raises(MeasureError, match="fewer than 50 a decade"):
            psrr.figures(*args)


def test_a_gap_across_10_khz_fails(cases, capsys):
    # 70 points a decade on average, but none from 3 kHz to 30 kHz, so 10 kHz would be read across the gap
    with pytest.raises(MeasureError, match="steps from 2951 Hz to 3.02e\\+04 Hz, wider than 1/50 decade"):
        psrr.measure(cases / "sweeps" / "psrr_gap" / "psrr.dat")
    assert psrr.main([str(cases / "sweeps" / "psrr_gap")]) == 1
    assert capsys.readouterr().out == ""


def test_zero_supply_fails():
    vin = np.ones(GRID.size)
    vin[10] = 0
    with pytest.raises(MeasureError, match="supply voltage is 0"):
        psrr.figures(GRID, rolloff(GRID), vin)


def test_nan_fails():
    vout = rolloff(GRID)
    vout[10] = complex("nan")
    with pytest.raises(MeasureError, match="not finite"):
        psrr.figures(GRID, vout, np.ones(GRID.size))


def test_zero_output_fails():
    vout = rolloff(GRID)
    vout[10] = 0
    with pytest.raises(MeasureError, match="output voltage is 0"):
        psrr.figures(GRID, vout, np.ones(GRID.size))


# data file and command line
def write_table(path, freq, vout, vin):
    lines = [" ".join(f"{name:<15}" for name in ("frequency", "vout", "vout", "vin", "vin"))]
    for row in zip(freq, vout.real, vout.imag, vin.real, vin.imag):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_command_prints_figures(tmp_path, capsys):
    write_table(tmp_path / "psrr.dat", GRID, rolloff(GRID), np.ones(GRID.size, dtype=complex))
    assert psrr.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["psrr_10k_db"]) == pytest.approx(-59.95679, abs=1e-4)
    assert float(printed["psrr_1m_db"]) == pytest.approx(-39.95679, abs=1e-4)


def test_command_fails_on_a_nan(tmp_path, capsys):
    vout = rolloff(GRID)
    vout[400] = complex("nan")
    write_table(tmp_path / "psrr.dat", GRID, vout, np.ones(GRID.size, dtype=complex))
    assert psrr.main([str(tmp_path)]) == 1
    assert "'vout' is not finite" in capsys.readouterr().err


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert psrr.main([str(tmp_path)]) == 1
    assert "psrr.dat: no such data file" in capsys.readouterr().err


def test_command_fails_on_too_few_points(tmp_path, capsys):
    freq = np.logspace(0, 9, 10)
    write_table(tmp_path / "psrr.dat", freq, rolloff(freq), np.ones(freq.size, dtype=complex))
    assert psrr.main([str(tmp_path)]) == 1
    assert "fewer than 50 a decade" in capsys.readouterr().err
