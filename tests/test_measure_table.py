import math
import re

import numpy as np
import pytest

from amesize.measure import MeasureError, check_sweep, interpolate_log, main, read_table, real_columns


@pytest.fixture
def wrdata(cases):
    return cases / "wrdata"


# wrdata files
def test_reads_real_and_complex_columns(wrdata):
    columns = read_table(wrdata / "good.dat", real=("frequency",), complex=("vout",))
    assert columns["frequency"] == pytest.approx([1, 10])
    assert columns["vout"] == pytest.approx([0.01 - 0.001j, 0.02 - 0.002j])


@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.dat", "empty"),
        ("blank_lines.dat", "empty"),
        ("no_names.dat", "not vector names"),
        ("names_only.dat", "no data"),
        ("short_row.dat", "4 values under 5 names"),
        ("not_a_number.dat", "'2.0e-0x' is not a number"),
        ("nan.dat", "'vout' is not finite in data row 2"),
        ("minus_inf.dat", "'vout' is not finite in data row 2"),
    ],
)
def test_garbled_file_fails(wrdata, name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(wrdata / name, real=("frequency",), complex=("vout", "vin"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        read_table(tmp_path / "bench.dat", real=("frequency",))


def test_missing_column_fails(wrdata):
    with pytest.raises(MeasureError, match="complex column pair 'vsense'"):
        read_table(wrdata / "good.dat", complex=("vsense",))
    with pytest.raises(MeasureError, match="real column 'iload'"):
        read_table(wrdata / "good.dat", real=("iload",))


def test_real_column_read_as_complex_fails(wrdata):
    with pytest.raises(MeasureError, match="complex column pair 'frequency', found 1"):
        read_table(wrdata / "good.dat", complex=("frequency",))


def test_complex_column_read_as_real_fails(wrdata):
    with pytest.raises(MeasureError, match="one real column 'vout', found 2"):
        read_table(wrdata / "good.dat", real=("vout",))


# frequency sweeps
@pytest.mark.parametrize("per_decade, passes", [(50, True), (49, False)])
def test_just_past_points_a_decade(per_decade, passes):
    freq = np.logspace(0, 9, 9 * per_decade + 1)
    if passes:
        assert list(check_sweep(freq, 50)) == list(range(freq.size))
    else:
        with pytest.raises(MeasureError, match="fewer than 50 a decade"):
            check_sweep(freq, 50)


def test_descending_sweep_is_ordered():
    freq = np.logspace(0, 9, 901)[::-1]
    assert np.all(np.diff(freq[check_sweep(freq, 50)]) > 0)


@pytest.mark.parametrize(
    "freq, message",
    [
        ([1e3], "too few"),
        ([], "too few"),
        ([0, 1, 2], "at or below 0 Hz"),
        ([1, 2, 2, 3], "same frequency twice"),
        ([1, math.nan, 3], "not finite"),
        ([1, 2, math.inf], "not finite"),
    ],
)
def test_bad_sweep_fails(freq, message):
    with pytest.raises(MeasureError, match=message):
        check_sweep(freq, 0)


@pytest.mark.parametrize("wider, passes", [(1.0, True), (1 + 1e-5, False)])
def test_just_past_the_widest_step(wider, passes):
    # 100 points a decade from 1 Hz to 1 MHz with one step of 1/50 decade, or a little more, at 1 kHz
    log_freq = np.linspace(0, 6, 601)
    log_freq[301:] += 0.01 * wider
    freq = 10**log_freq
    if passes:
        check_sweep(freq, 50)
    else:
        with pytest.raises(MeasureError, match="steps from 1000 Hz to 1047 Hz, wider than 1/50 decade"):
            check_sweep(freq, 50)


@pytest.mark.parametrize("first_wider", [True, False])
def test_the_widest_of_two_gaps_is_named(first_wider):
    # gaps of 0.1 and 0.2 decades, in either order, in a sweep of 100 points a decade
    first, second = (0.2, 0.1) if first_wider else (0.1, 0.2)
    log_freq = np.linspace(0, 6, 601)
    log_freq[201:] += first
    log_freq[401:] += second
    start = "100 Hz to 162.2 Hz" if first_wider else "1.259e+04 Hz to 2.042e+04 Hz"
    with pytest.raises(MeasureError, match=re.escape(f"steps from {start}, wider")):
        check_sweep(10**log_freq, 50)


@pytest.mark.parametrize("at, passes", [(1e6, True), (1.0001e6, False), (1.0, True), (0.9999, False)])
def test_just_past_the_ends_of_a_sweep(at, passes):
    freq = np.logspace(0, 6, 601)
    values = np.log10(freq)
    if passes:
        assert interpolate_log(freq, values, at) == pytest.approx(np.log10(at))
    else:
        with pytest.raises(MeasureError, match="does not reach"):
            interpolate_log(freq, values, at)


# command line
def test_run_folder_from_the_environment(wrdata, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(wrdata))

    def measure(path):
        columns = read_table(path, real=("frequency",))
        return {"top_hz": columns["frequency"].max()}, ["a note"]

    assert main(measure, "good.dat", []) == 0
    assert capsys.readouterr().out == "a note\ntop_hz = 10\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_a_figure_that_is_not_finite_prints_nothing(wrdata, capsys, value):
    def measure(path):
        read_table(path, real=("frequency",))
        return {"top_hz": 10.0, "gain_db": value}, ["a note"]

    assert main(measure, "good.dat", [str(wrdata)], prog="bench") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"gain_db came out as {value}" in captured.err


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(lambda path: ({}, []), "bench.dat", [], prog="bench") == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# columns handed to a measurement
def test_real_columns_in_order():
    first, second = real_columns(b=[1, 2], a=(3.0, 4.0))
    assert first.tolist() == [1.0, 2.0] and second.tolist() == [3.0, 4.0]


@pytest.mark.parametrize(
    "named, message",
    [
        ({"x": [1.0, 2.0], "y": [1.0]}, "the x, y columns differ in length"),
        ({"x": [1.0], "y": [1.0, 2.0]}, "the x, y columns differ in length"),
        ({"x": [[1.0, 2.0]], "y": [[1.0, 2.0]]}, "differ in length"),
        ({"x": [1.0, 2.0], "y": [1.0, np.nan]}, "'y' is not finite"),
        ({"x": [np.inf, 2.0], "y": [1.0, 2.0]}, "'x' is not finite"),
        ({"x": ["1.0", "a"], "y": [1.0, 2.0]}, "a column is not numeric"),
    ],
)
def test_bad_columns_fail(named, message):
    with pytest.raises(MeasureError, match=message):
        real_columns(**named)
