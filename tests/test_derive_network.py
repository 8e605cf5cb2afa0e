import math
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from amesize.derive import network
from amesize.devices import ngspice
from amesize.measure import loop, read_table

DB_TOLERANCE = 0.1
DEGREE_TOLERANCE = 1.0


@pytest.fixture(scope="module")
def derived():
    return network.derive()


def point_of(cases, name="light_load"):
    return tomllib.loads((cases / "derive" / f"{name}.toml").read_text())


# second simulation: the same network as an ngspice netlist
def simulate_network(netlist, point, runs):
    """T and VOUT/VIN of the linear netlist, with the probe as the loop bench has it."""
    values = network.check_point(point)
    results = {}
    for run in (1, 2, 3, 4):
        params = [f".param {name}={value!r}" for name, value in values.items()] + [f".param run={run}"]
        deck = netlist.replace(".include point.param", "\n".join(params))
        folder, _ = ngspice.execute(deck, runs)
        results[run] = read_table(folder / "network.dat", real=("frequency",), complex=("vs_out", "vo_out", "ip_out"))
    freq = results[1]["frequency"]
    for run in (2, 3, 4):
        assert np.array_equal(results[run]["frequency"], freq)
    loop_gain = loop.return_ratio(results[1]["vs_out"], results[1]["ip_out"], results[2]["vs_out"], results[2]["ip_out"])
    # the dissertation's A0 is positive, and VOUT falls as the first stage's input rises
    return freq, {"loop_gain": loop_gain, "supply": results[3]["vo_out"], "amplifier": -results[4]["vo_out"]}


def departures(expected, found):
    """Worst magnitude departure in dB and phase departure in degrees of `found` from `expected`."""
    ratio = np.asarray(found) / np.asarray(expected)
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


def agrees(derived, point, freq, simulated):
    response = derived.evaluate(point, freq)
    found = {}
    for name, values in simulated.items():
        found[f"{name}_db"], found[f"{name}_deg"] = departures(response[name], values)
    return found


def within(found):
    return all(value <= (DB_TOLERANCE if name.endswith("_db") else DEGREE_TOLERANCE) for name, value in found.items())


@pytest.mark.parametrize("adaptive", [0.0, 1.0])
def test_network_matches_ngspice(derived, cases, tmp_path, adaptive):
    point = {**point_of(cases), "adaptive": adaptive}
    freq, simulated = simulate_network((cases / "derive" / "network.sp").read_text(), point, tmp_path)
    assert freq[0] == pytest.approx(1) and freq[-1] == pytest.approx(1e9)
    assert len(freq) == 451
    found = agrees(derived, point, freq, simulated)
    assert len(found) == 6
    assert within(found), found


# A planted fault in the netlist alone must break the agreement.
@pytest.mark.parametrize("fault", ["derive_pass_gm_sign.patch", "derive_half_active_feedback_cap.patch"])
def test_network_fault_is_seen(derived, cases, repo, tmp_path, fault):
    shutil.copy(cases / "derive" / "network.sp", tmp_path / "network.sp")
    patch = repo / "tests" / "faults" / fault
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    freq, simulated = simulate_network((tmp_path / "network.sp").read_text(), point_of(cases), tmp_path / "runs")
    found = agrees(derived, point_of(cases), freq, simulated)
    assert not within({key: value for key, value in found.items() if key.startswith("loop")})
    assert not within({key: value for key, value in found.items() if key.startswith("supply")})


def test_departures_read_both_senses():
    expected = np.array([1 + 0j, 10j])
    assert departures(expected, expected * 10 ** (0.11 / 20)) == pytest.approx((0.11, 0), abs=1e-9)
    assert departures(expected, expected * 10 ** (-0.11 / 20)) == pytest.approx((0.11, 0), abs=1e-9)
    assert departures(expected, expected * np.exp(-1j * math.radians(1.1)))[1] == pytest.approx(1.1)
    assert not within({"loop_db": 0.11, "loop_deg": 0, "supply_db": 0, "supply_deg": 0})
    assert not within({"loop_db": 0, "loop_deg": 0, "supply_db": 0, "supply_deg": 1.01})
    assert not within({"loop_db": 0, "amplifier_db": 0.101})
    assert within({"loop_db": 0.09, "loop_deg": 0.99, "supply_db": 0.09, "supply_deg": 0.99})


# closed forms
def test_dc_loop_gain_is_the_product_of_the_stages(derived, cases):
    point = network.check_point(point_of(cases))
    closed_form = (
        network.divider_ratio(point) * point["gm1"] * point["r1"] * point["gm2"] * point["r2"]
        * point["gmp"] * network.output_resistance(point)
    )
    found = derived.evaluate(point, [1e-3])["loop_gain"][0]
    assert abs(found.imag) < 1e-3 * abs(found)
    assert found.real == pytest.approx(closed_form, rel=1e-3)


def test_dissertation_dc_gain(derived, cases):
    # equation 3.6, with the divider counted in Rout
    point = network.check_point(point_of(cases))
    closed_form = point["gm1"] * point["r1"] * point["gm2"] * point["r2"] * point["gmp"] * network.output_resistance(point)
    assert derived.evaluate(point, [1e-3])["amplifier"][0].real == pytest.approx(closed_form, rel=1e-3)


def plain_miller(point):
    return {**point, "ca": 0.0, "ccc": 0.0, "gmf": 0.0, "c1": 0.0, "c2": 0.0, "cgdp": 0.0}


def test_gate_pole_of_a_plain_miller_capacitor(derived, cases):
    # Without Ca, Ccc and Gmf the gate pole is R2 (CgsP + Cm (1 + gmP Rout)). C1, C2 and CgdP are
    # taken out too, so Cm and CgsP are all there is at the gate.
    point = network.check_point(plain_miller(point_of(cases, "plain_miller")))
    rout = network.output_resistance(point)
    closed_form = 1 / (point["r2"] * (point["cgsp"] + point["cm"] * (1 + point["gmp"] * rout)))
    poles = network.by_size(derived.roots("amplifier_den", point))
    assert len(poles) == 2
    assert -poles[0].real == pytest.approx(closed_form, rel=0.05)
    assert poles[0].imag == 0


# missing or garbled input
@pytest.mark.parametrize("change, message", [
    ({"gm1": None}, "misses gm1"),
    ({"extra": 1.0}, "unknown extra"),
    ({"r2": -1e6}, "must be above 0"),
    ({"rcc": 0.0}, "must be above 0"),
    ({"cm": -1e-12}, "negative"),
    ({"gmp": float("nan")}, "not finite"),
    ({"cout": float("inf")}, "not finite"),
    ({"ca": "1p"}, "not a number"),
    ({"gm2": True}, "not a number"),
    ({"vin_share1": 1.01}, "from 0 to 1"),
    ({"adaptive": -0.01}, "from 0 to 1"),
])
def test_bad_point_fails(derived, cases, change, message):
    point = point_of(cases)
    for name, value in change.items():
        if value is None:
            del point[name]
        else:
            point[name] = value
    with pytest.raises(network.DeriveError, match=message):
        derived.evaluate(point, [1.0])


def test_shares_at_their_ends_pass(cases):
    point = {**point_of(cases), "vin_share1": 0.0, "vin_share2": 1.0, "adaptive": 1.0}
    assert network.check_point(point)["vin_share2"] == 1.0


def test_active_feedback_without_gma_fails(derived, cases):
    # Gma at 0 would leave the node between Ca and Gma floating
    with pytest.raises(network.DeriveError, match="gma = 0 S must be above 0"):
        derived.evaluate({**point_of(cases), "gma": 0.0}, [1.0])


def test_adaptive_term_moves_the_loop(derived, cases):
    freq = np.logspace(0, 9, 451)
    plain = derived.evaluate({**point_of(cases), "adaptive": 0.0}, freq)["loop_gain"]
    adaptive = derived.evaluate({**point_of(cases), "adaptive": 1.0}, freq)["loop_gain"]
    assert np.max(np.abs(adaptive / plain - 1)) > 1e-3

    # no effect at DC, where Ca carries no current
    at_dc = [derived.evaluate({**point_of(cases), "adaptive": share}, [1e-6])["loop_gain"][0] for share in (0.0, 1.0)]
    assert at_dc[1] == pytest.approx(at_dc[0], rel=1e-6)


def test_supply_return_moves_vout_over_vin_only(derived, cases):
    # Design review R7: where r2 returns is invisible to A(s) and not to VOUT/VIN. The first
    # stage's own return to VIN is taken out, as it would hide the second's at this point.
    freq = np.logspace(0, 9, 451)
    point = {**point_of(cases), "vin_share1": 0.0}
    to_vin = derived.evaluate({**point, "vin_share2": 1.0}, freq)
    to_ground = derived.evaluate({**point, "vin_share2": 0.0}, freq)
    assert np.allclose(to_vin["amplifier"], to_ground["amplifier"], rtol=1e-9)
    at_10khz = np.searchsorted(freq, 1e4)
    moved_db = 20 * np.log10(abs(to_ground["supply"][at_10khz] / to_vin["supply"][at_10khz]))
    assert moved_db > 3


def test_garbled_cache_is_derived_again(tmp_path, derived):
    cache = tmp_path / "network.json"
    cache.write_text("{not json")
    again = network.derive(cache)
    assert set(again.expressions) == set(derived.expressions)
    assert sympy_equal(again.expressions["loop_num"], derived.expressions["loop_num"])


def sympy_equal(first, second):
    import sympy

    return sympy.expand(first - second) == 0


# root picking
@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_dominant_and_first_non_dominant(order):
    roots = [-2 * math.pi * 100, complex(-3e6, 4e6), complex(-3e6, -4e6), -2 * math.pi * 1e3, -6e7]
    roots = sorted(roots, key=abs)
    if order == "descending":
        roots = roots[::-1]
    elif order == "shuffled":
        roots = [roots[2], roots[4], roots[0], roots[3], roots[1]]
    picked = network.by_size(np.array(roots, dtype=complex))
    assert picked[0] == pytest.approx(-2 * math.pi * 100)
    assert picked[1] == pytest.approx(-2 * math.pi * 1e3)
    assert abs(picked[2]) == pytest.approx(5e6)
    assert picked[2].imag > 0


def test_damping_of_pairs():
    roots = np.array([-1.0, complex(-0.6, 1.908), complex(-0.6, -1.908), complex(-0.5, 0.866), complex(-0.5, -0.866)])
    damping = network.pair_damping(roots)
    assert [round(value, 2) for _, value in damping] == [0.5, 0.3]
    assert network.pair_damping(roots[::-1]) == damping
    assert network.pair_damping(np.array([-1.0, -2.0])) == []


def test_right_half_plane_pair_has_negative_damping():
    assert network.pair_damping(np.array([complex(0.1, 1), complex(0.1, -1)]))[0][1] < 0
