import re

import numpy as np
import pytest
from scipy.optimize import brentq

from amesize.devices import ngspice
from amesize.measure import MeasureError, dc, loop, psrr, read_table, settle
from conftest import post


BENCHES = ("dc", "loop", "psrr", "tran", "dropout", *settle.EVENTS)
SUFFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


# deck rules
@pytest.mark.parametrize("bench", BENCHES)
def test_deck_rules(repo, bench):
    text = (repo / "benches" / f"{bench}.sp").read_text()
    lines = [line.strip() for line in text.splitlines()]
    assert lines[0].startswith("* ldo ")
    assert "Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo" in lines
    # the settle benches ramp VIN, and tests/test_measure_settle.py holds their ramps
    if bench not in settle.EVENTS:
        assert any(re.fullmatch(r"Vin VIN 0 dc \{vdd\}( ac 1)?", line) for line in lines)
    assert "Ibias VIN IBIAS dc 1u" in lines
    assert "Vref VREF 0 dc 0.6" in lines
    # the only model a deck may define is the dc sweeps' event-driven warm start
    own = [line for line in lines if re.match(r"\.(include|lib|model|subckt|param|temp)\b", line, re.IGNORECASE)]
    assert own == ([".model warm_start d_pulldown"] if bench in ("dc", "dropout") else [])
    assert lines[-1] == ".end"


@pytest.mark.slow
def test_dc_deck_picking_a_wrong_point_fails(repo, simulate):
    # the load column is measured in Vload, so a pick of 99 uA where 100 uA belongs is refused
    deck = (repo / "benches" / "dc.sp").read_text()
    assert "let picks[3] = 100" in deck
    folder = simulate("dc", "dc_cell.spice", deck=deck.replace("let picks[3] = 100", "let picks[3] = 99"), vdd=1.6, rout=1, mirror=1)
    done = post(folder, "dc")
    assert done.returncode == 1
    assert "missing 0.1 mA" in done.stderr


# dc bench on a stand-in: 2 x VREF behind rout, with the output current mirrored into VIN
def dc_closed_form(rout, mirror, vdd=1.6):
    # Rsense draws vout/120k from the output, Rq draws vdd/160k and the IBIAS source 1 uA from VIN
    loads = np.array(dc.LOADS_A)
    vout = (1.2 - rout * loads) / (1 + rout / 120e3)
    supply = mirror * (loads + vout / 120e3) + vdd / 160e3 + 1e-6
    return vout, supply - loads


@pytest.mark.slow
@pytest.mark.parametrize(
    "rout, mirror, first_is_highest",
    [(1.0, 1.001, True), (-1.0, 0.999, False)],
)
def test_dc_bench_against_the_closed_form(simulate, rout, mirror, first_is_highest):
    folder = simulate("dc", "dc_cell.spice", vdd=1.6, rout=rout, mirror=mirror)
    vout, quiescent = dc_closed_form(rout, mirror)

    # falling output with a rising quiescent current, then the other way round
    assert (vout.argmax(), quiescent.argmax()) == ((0, 43) if first_is_highest else (43, 0))
    assert vout.argmin() == (43 if first_is_highest else 0)

    figures, _ = dc.measure(folder / "dc.dat")
    assert figures["vout_max_v"] == pytest.approx(vout.max(), abs=1e-7)
    assert figures["vout_min_v"] == pytest.approx(vout.min(), abs=1e-7)
    assert figures["iq_max_ua"] == pytest.approx(quiescent.max() * 1e6, abs=1e-4)

    # 1 ohm: 1.2 V at no load less 10 mV at 10 mA, and 10 uA more quiescent current at 10 mA
    if first_is_highest:
        assert (figures["vout_max_v"], figures["vout_min_v"]) == pytest.approx((1.19999, 1.18999), abs=1e-5)
        assert figures["iq_max_ua"] == pytest.approx(30.93, abs=0.01)
    else:
        assert (figures["vout_max_v"], figures["vout_min_v"]) == pytest.approx((1.21001, 1.20001), abs=1e-5)
        assert figures["iq_max_ua"] == pytest.approx(20.99, abs=0.01)

    result = post(folder, "dc")
    assert result.returncode == 0, result.stderr
    assert ngspice.parse(result.stdout, ["vout_min_v", "vout_max_v", "iq_max_ua"]) == pytest.approx(figures, rel=1e-6)


# psrr bench on an RC divider
def psrr_closed_form(freq, cload):
    # 10k from VIN over 100 ohm, 1 nF and the load capacitor
    s = 2j * np.pi * freq
    lower = 1 / (1 / 100 + s * (1e-9 + cload))
    return 20 * np.log10(abs(lower / (10e3 + lower)))


@pytest.mark.slow
@pytest.mark.parametrize("cload", [0, 50e-12])
@pytest.mark.parametrize("iload", [0, 0.01])
def test_psrr_bench_against_the_closed_form(simulate, iload, cload):
    folder = simulate("psrr", "psrr_cell.spice", vdd=1.6, iload=iload, cload=cload)
    figures, _ = psrr.measure(folder / "psrr.dat")

    # -40.09 dB below the 1.6 MHz pole, and 1.5 dB further down at 1 MHz
    assert figures["psrr_10k_db"] == pytest.approx(psrr_closed_form(1e4, cload), abs=0.01)
    assert figures["psrr_1m_db"] == pytest.approx(psrr_closed_form(1e6, cload), abs=0.01)
    assert figures["psrr_10k_db"] == pytest.approx(-40.09, abs=0.01)

    result = post(folder, "psrr")
    assert result.returncode == 0, result.stderr
    assert ngspice.parse(result.stdout, ["psrr_10k_db", "psrr_1m_db"]) == pytest.approx(figures, rel=1e-6)


# loop bench on a two-stage stand-in, loaded on both sides of the probe
def loop_closed_form(freq, cload, cfb=0.5e-12):
    """Return ratio of G2 in loop_cell.spice, or in loop_two_poles.spice with cfb = 0.

    The probe joins VOUT (10k, 2 pF and the load capacitor) to VSENSE (20k into a 10k
    leg with cfb across it), so G2 drives both sides in parallel and the 20k passes
    leg / (20k + leg) of the joined node on to G1. At DC: 100 x 1 mS x 7.5k / 3 = 250.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    leg = 10e3 / (1 + s * 10e3 * cfb)
    sensing = 20e3 + leg
    driving = 1 / (1 / 10e3 + s * (2e-12 + cload))
    joined = 1 / (1 / driving + 1 / sensing)
    first_stage = 0.1e-3 * 1e6 / (1 + s * 1e6 * 10e-12)
    return first_stage * 1e-3 * joined * leg / sensing


def crossing_closed_form(cload, cfb=0.5e-12):
    crossing = brentq(lambda freq: abs(loop_closed_form(freq, cload, cfb)) - 1, 1e3, 1e9)
    return crossing, 180 + np.degrees(np.angle(loop_closed_form(crossing, cload, cfb)))


def gain_margin_closed_form(cload):
    # the phase passes -180 deg where Im(T) turns positive above the crossing
    crossing, _ = crossing_closed_form(cload)
    turn = brentq(lambda freq: loop_closed_form(freq, cload).imag, crossing, 1e9)
    return -20 * np.log10(abs(loop_closed_form(turn, cload)))


def loop_columns(folder):
    columns = read_table(folder / "loop.dat", real=("frequency",), complex=loop.COLUMNS)
    return columns["frequency"], columns


@pytest.mark.slow
@pytest.mark.parametrize("cload, pm_closed_form", [(0, 65.94), (5e-12, 43.21)])
def test_loop_bench_against_the_closed_form(simulate, cload, pm_closed_form):
    folder = simulate("loop", "loop_cell.spice", vdd=1.6, iload=1e-3, cload=cload)
    freq, columns = loop_columns(folder)
    assert freq.size == 901
    found = loop.return_ratio(columns["vsense_vinj"], columns["iprobe_vinj"], columns["vsense_iinj"], columns["iprobe_iinj"])

    # wrdata keeps 9 digits, and T is a difference of readings near 1, so compare down to |T| = 1e-3
    closed_form = loop_closed_form(freq, cload)
    assert np.allclose(found, closed_form, rtol=1e-5, atol=1e-8)
    assert np.abs(closed_form[np.abs(found) > 1e-3] / found[np.abs(found) > 1e-3] - 1).max() < 1e-5

    crossing, pm = crossing_closed_form(cload)
    assert pm == pytest.approx(pm_closed_form, abs=0.01)
    figures, _ = loop.measure(folder / "loop.dat")
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.01)
    assert figures["ugf_hz"] == pytest.approx(crossing, rel=1e-4)
    assert figures["gain_margin_db"] == pytest.approx(gain_margin_closed_form(cload), abs=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(250), abs=0.01)

    result = post(folder, "loop")
    assert result.returncode == 0, result.stderr
    names = ["pm_deg", "ugf_hz", "gain_margin_db", "dc_gain_db"]
    assert ngspice.parse(result.stdout, names) == pytest.approx(figures, rel=1e-6)


@pytest.mark.slow
def test_loop_bench_with_two_poles_prints_no_gain_margin(simulate):
    # the phase of two poles stays above -180 deg up to 1 GHz: the phase margin is printed and the
    # gain margin left out with a note, and the post command ends well
    folder = simulate("loop", "loop_two_poles.spice", vdd=1.6, iload=1e-3, cload=0)
    crossing, pm = crossing_closed_form(0, cfb=0)
    result = post(folder, "loop")
    assert result.returncode == 0, result.stderr
    printed = ngspice.parse(result.stdout, ["pm_deg", "ugf_hz", "dc_gain_db"])
    assert printed["pm_deg"] == pytest.approx(pm, abs=0.01)
    assert printed["ugf_hz"] == pytest.approx(crossing, rel=1e-4)
    assert printed["dc_gain_db"] == pytest.approx(20 * np.log10(250), abs=0.01)
    assert "gain_margin_db" not in result.stdout + result.stderr
    assert "no gain margin: the phase stays above -180 deg up to 1e+09 Hz" in result.stdout


@pytest.mark.slow
def test_loading_matters_on_the_stand_in(simulate):
    # voltage injection alone reads (1/30k + 250 x 4/30k) / (1/10k) = 333.7 at DC, not 250
    folder = simulate("loop", "loop_cell.spice", vdd=1.6, iload=1e-3, cload=5e-12)
    _, columns = loop_columns(folder)
    voltage_only = -columns["vout_vinj"] / columns["vsense_vinj"]
    assert abs(voltage_only[0]) == pytest.approx(1001 / 3, rel=1e-4)


@pytest.mark.slow
def test_swapped_runs_are_caught(simulate):
    folder = simulate("loop", "loop_cell.spice", vdd=1.6, iload=1e-3, cload=5e-12)
    freq, columns = loop_columns(folder)
    swapped = loop.return_ratio(columns["vsense_iinj"], columns["iprobe_iinj"], columns["vsense_vinj"], columns["iprobe_vinj"])
    assert np.max(np.abs(swapped / loop_closed_form(freq, 5e-12) - 1)) > 0.5
    with pytest.raises(MeasureError, match="not negative"):
        loop.margins(freq, swapped)


@pytest.mark.slow
def test_swapped_injection_is_caught(repo, simulate):
    deck = (repo / "benches" / "loop.sp").read_text()
    assert deck.count("Iprobe 0 VSENSE ") == 1
    folder = simulate("loop", "loop_cell.spice", deck=deck.replace("Iprobe 0 VSENSE ", "Iprobe 0 VOUT "), vdd=1.6, iload=1e-3, cload=5e-12)
    freq, columns = loop_columns(folder)
    found = loop.return_ratio(columns["vsense_vinj"], columns["iprobe_vinj"], columns["vsense_iinj"], columns["iprobe_iinj"])
    assert np.max(np.abs(found / loop_closed_form(freq, 5e-12) - 1)) > 0.5

    # T reads 2e-3 at DC and rises through 1 near 3.4 MHz, against 250 and 2.87 MHz in closed form
    crossing, _ = crossing_closed_form(5e-12)
    figures, _ = loop.measure(folder / "loop.dat")
    assert figures["dc_gain_db"] < 0
    assert figures["ugf_hz"] > 1.1 * crossing
