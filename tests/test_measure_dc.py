import numpy as np
import pytest

from amesize.measure import MeasureError, dc

LOADS = np.array(dc.LOADS_A)


def supply(quiescent):
    """ngspice's i(vin) for a regulator that draws `quiescent` on top of the load."""
    return -(LOADS + quiescent)


def test_load_points():
    assert LOADS.size == 44
    assert LOADS[0] == 0
    assert list(LOADS[1:4]) == [1e-6, 1e-5, 1e-4]
    assert LOADS[4] == pytest.approx(0.25e-3)
    assert np.diff(LOADS[4:]) == pytest.approx(np.full(39, 0.25e-3))
    assert LOADS[-1] == pytest.approx(10e-3)


# largest and least values, first and last
@pytest.mark.parametrize("rising", [False, True])
def test_output_range_either_way(rising):
    # 1 ohm of output resistance, or -1 ohm
    step = 1.0 if rising else -1.0
    vout = 1.2 + step * LOADS
    figures = dc.figures(LOADS, vout, supply(np.full(LOADS.size, 20e-6)))
    assert figures["vout_max_v"] == pytest.approx(1.21 if rising else 1.2)
    assert figures["vout_min_v"] == pytest.approx(1.2 if rising else 1.19)


@pytest.mark.parametrize("rising", [False, True])
def test_quiescent_current_either_way(rising):
    # 20 uA at no load, moving by 1 uA a mA
    quiescent = 20e-6 + (1e-3 if rising else -1e-3) * LOADS
    figures = dc.figures(LOADS, np.full(LOADS.size, 1.2), supply(quiescent))
    assert figures["iq_max_ua"] == pytest.approx(30 if rising else 20)


def test_peak_in_the_middle():
    vout = np.full(LOADS.size, 1.2)
    vout[20] = 1.25
    vout[30] = 1.15
    quiescent = np.full(LOADS.size, 20e-6)
    quiescent[10] = 45e-6
    figures = dc.figures(LOADS, vout, supply(quiescent))
    assert (figures["vout_min_v"], figures["vout_max_v"]) == pytest.approx((1.15, 1.25))
    assert figures["iq_max_ua"] == pytest.approx(45)


def test_supply_current_sign():
    # VIN supplies 10 mA of load and 25 uA of its own, which ngspice reads as -10.025 mA
    ivin = -(LOADS + 25e-6)
    assert dc.figures(LOADS, np.full(LOADS.size, 1.2), ivin)["iq_max_ua"] == pytest.approx(25)


def test_order_of_points_does_not_matter():
    order = np.random.default_rng(7).permutation(LOADS.size)
    vout = 1.2 - LOADS
    quiescent = 20e-6 + 1e-3 * LOADS
    figures = dc.figures(LOADS[order], vout[order], supply(quiescent)[order])
    assert figures == pytest.approx({"vout_min_v": 1.19, "vout_max_v": 1.2, "iq_max_ua": 30})


# load points
@pytest.mark.parametrize("shift, passes", [(0.9e-12, True), (1.1e-12, False)])
def test_just_past_load_tolerance(shift, passes):
    loads = LOADS.copy()
    loads[-1] += shift
    args = (loads, np.full(LOADS.size, 1.2), -(loads + 20e-6))
    if passes:
        dc.figures(*args)
    else:
        with pytest.raises(MeasureError, match="missing 10 mA; unexpected 10 mA"):
            dc.figures(*args)


@pytest.mark.parametrize("drop", [0, 1, 43])
def test_missing_point_fails(drop):
    loads = np.delete(LOADS, drop)
    with pytest.raises(MeasureError, match=f"43 load points where the bench sweeps 44: missing {LOADS[drop] * 1e3:g} mA"):
        dc.figures(loads, np.full(loads.size, 1.2), -(loads + 20e-6))


def test_repeated_point_fails():
    loads = LOADS.copy()
    loads[5] = loads[4]
    with pytest.raises(MeasureError, match="missing 0.5 mA"):
        dc.figures(loads, np.full(loads.size, 1.2), -(loads + 20e-6))


def test_extra_point_fails():
    loads = np.append(LOADS, 11e-3)
    with pytest.raises(MeasureError, match="unexpected 11 mA"):
        dc.figures(loads, np.full(loads.size, 1.2), -(loads + 20e-6))


def test_nan_fails():
    vout = np.full(LOADS.size, 1.2)
    vout[7] = np.nan
    with pytest.raises(MeasureError, match="'vout' is not finite"):
        dc.figures(LOADS, vout, supply(20e-6))


def test_unequal_lengths_fail():
    with pytest.raises(MeasureError, match="differ in length"):
        dc.figures(LOADS, np.full(LOADS.size - 1, 1.2), supply(20e-6))


# data file and command line
def write_table(path, names, columns):
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_command_prints_figures(tmp_path, capsys, signoff_log):
    signoff_log(tmp_path, "dc")
    write_table(tmp_path / "dc.dat", ("iload", "vout", "ivin"), (LOADS, 1.2 - LOADS, supply(20e-6 + 1e-3 * LOADS)))
    assert dc.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == "vout_min_v = 1.19\nvout_max_v = 1.2\niq_max_ua = 30\n"


def test_command_fails_on_a_missing_column(tmp_path, capsys, signoff_log):
    signoff_log(tmp_path, "dc")
    write_table(tmp_path / "dc.dat", ("iload", "vout"), (LOADS, 1.2 - LOADS))
    assert dc.main([str(tmp_path)]) == 1
    assert "real column 'ivin'" in capsys.readouterr().err


def test_command_fails_on_a_missing_file(tmp_path, capsys, signoff_log):
    signoff_log(tmp_path, "dc")
    assert dc.main([str(tmp_path)]) == 1
    assert "dc.dat: no such data file" in capsys.readouterr().err


def test_command_fails_on_too_few_points(tmp_path, capsys, signoff_log):
    signoff_log(tmp_path, "dc")
    write_table(tmp_path / "dc.dat", ("iload", "vout", "ivin"), (LOADS[:10], 1.2 - LOADS[:10], -LOADS[:10]))
    assert dc.main([str(tmp_path)]) == 1
    assert "10 load points where the bench sweeps 44" in capsys.readouterr().err


def test_command_fails_on_a_garbled_file(tmp_path, capsys, signoff_log):
    signoff_log(tmp_path, "dc")
    write_table(tmp_path / "dc.dat", ("iload", "vout", "ivin"), (LOADS, 1.2 - LOADS, supply(20e-6)))
    text = (tmp_path / "dc.dat").read_text().replace("1.20000000e+00", "1.2OOOOOOOe+00", 1)
    (tmp_path / "dc.dat").write_text(text)
    assert dc.main([str(tmp_path)]) == 1
    assert "is not a number" in capsys.readouterr().err


# a false operating point, as gmin stepping found on this regulator, still fails the figures
@pytest.mark.parametrize("draw, fails", [(-3e-6, True), (0.0, True), (1e-9, False)])
def test_supply_current_under_the_load_fails(draw, fails):
    quiescent = np.full(LOADS.size, 20e-6)
    quiescent[25] = draw
    if fails:
        with pytest.raises(MeasureError, match="false operating point"):
            dc.figures(LOADS, np.full(LOADS.size, 1.2), supply(quiescent))
    else:
        assert dc.figures(LOADS, np.full(LOADS.size, 1.2), supply(quiescent))["iq_max_ua"] == pytest.approx(20)


# the run's log: each sweep starts from its no-load point and walks on from the point before
@pytest.mark.parametrize("log, message", [
    ("fresh_dc_tt.txt", "269 source-stepping notes in a deck of 2 sweeps"),
    ("signoff_dropout_tt.txt", "the log shows 1 sweeps ended, not 2"),
    (None, "no run log to read the sweeps' starts from"),
])
def test_command_fails_on_a_log_of_fresh_starts(repo, tmp_path, capsys, log, message):
    write_table(tmp_path / "dc.dat", ("iload", "vout", "ivin"), (LOADS, 1.2 - LOADS, supply(20e-6 + 1e-3 * LOADS)))
    if log:
        (tmp_path / "run.log").write_text((repo / "tests" / "fixtures" / "sweep_start" / log).read_text())
    assert dc.main([str(tmp_path)]) == 1
    found = capsys.readouterr()
    assert message in found.err and found.out == ""
