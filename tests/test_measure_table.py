import numpy as np
import pytest

from amesize.measure import MeasureError, check_sweep, interpolate_log, main, read_table, real_columns

GOOD = """\
 frequency       vout            vout            vin             vin            
 1.00000000e+00  1.00000000e-02 -1.00000000e-03  1.00000000e+00  0.00000000e+00 
 1.00000000e+01  2.00000000e-02 -2.00000000e-03  1.00000000e+00  0.00000000e+00 
"""


@pytest.fixture
def table(tmp_path):
    def write(text):
        path = tmp_path / "bench.dat"
        path.write_text(text)
        return path

    return write


# wrdata files
def test_reads_real_and_complex_columns(table):
    columns = read_table(table(GOOD), real=("frequency",), complex=("vout",))
    assert columns["frequency"] == pytest.approx([1, 10])
    assert columns["vout"] == pytest.approx([0.01 - 0.001j, 0.02 - 0.002j])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n \n", "empty"),
        (" 1.0 2.0\n 3.0 4.0\n", "not vector names"),
        (GOOD.splitlines()[0] + "\n", "no data"),
        (GOOD + " 1.0e+02 3.0e-02 -3.0e-03 1.0e+00\n", "4 values under 5 names"),
        (GOOD.replace("2.00000000e-02", "2.0e-0x"), "'2.0e-0x' is not a number"),
        (GOOD.replace("2.00000000e-02", "nan"), "'vout' is not finite in data row 2"),
        (GOOD.replace("2.00000000e-02", "-inf"), "'vout' is not finite in data row 2"),
    ],
)
def test_garbled_file_fails(table, text, message):
    with pytest.raises(MeasureError, match=message):
        read_table(table(text), real=("frequency",), complex=("vout", "vin"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        read_table(tmp_path / "bench.dat", real=("frequency",))


def test_missing_column_fails(table):
    with pytest.raises(MeasureError, match="complex column pair 'vsense'"):
        read_table(table(GOOD), complex=("vsense",))
    with pytest.raises(MeasureError, match="real column 'iload'"):
        read_table(table(GOOD), real=("iload",))


def test_real_column_read_as_complex_fails(table):
    with pytest.raises(MeasureError, match="complex column pair 'frequency', found 1"):
        read_table(table(GOOD), complex=("frequency",))


def test_complex_column_read_as_real_fails(table):
    with pytest.raises(MeasureError, match="one real column 'vout', found 2"):
        read_table(table(GOOD), real=("vout",))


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
    ],
)
def test_bad_sweep_fails(freq, message):
    with pytest.raises(MeasureError, match=message):
        check_sweep(freq, 0)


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
def test_run_folder_from_the_environment(tmp_path, monkeypatch, capsys):
    (tmp_path / "bench.dat").write_text(GOOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def measure(path):
        columns = read_table(path, real=("frequency",))
        return {"top_hz": columns["frequency"].max()}, ["a note"]

    assert main(measure, "bench.dat", []) == 0
    assert capsys.readouterr().out == "a note\ntop_hz = 10\n"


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
