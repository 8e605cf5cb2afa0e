import math

import pytest
import sympy

from amesize.derive import large_signal as ls
from amesize.derive.large_signal import DimensionError, dimension

AMPERE, VOLT = ls.UNIT_EXPONENTS["A"], ls.UNIT_EXPONENTS["V"]


def test_dimension_hand_cases():
    assert dimension(ls.gm[8] * ls.dVb8) == AMPERE
    assert dimension(ls.gm[8] ** 2 * ls.dVb8) != AMPERE
    assert ls.unit_text(dimension(ls.gm[8] ** 2 * ls.dVb8)) == "A^2 V^-1"
    assert dimension(ls.C_out / ls.gm["P"]) == ls.UNIT_EXPONENTS["s"]


def test_unlike_sum_names_its_terms():
    with pytest.raises(DimensionError, match="I_2.*dV_b8"):
        dimension(ls.I2 + ls.dVb8)


def test_symbol_without_unit_raises():
    with pytest.raises(DimensionError, match="no unit"):
        dimension(ls.I2 * sympy.Symbol("x"))
    with pytest.raises(DimensionError, match="no unit"):
        dimension(sympy.Symbol("I_2"))


def test_inconsistent_equations_as_printed():
    # faults of the text as printed, kept so a change of reading shows
    found = ls.inconsistent_equations()
    assert set(found) == {
        "3.45", "3.46", "3.47", "3.48", "3.49", "3.50", "3.53", "3.54",
        "3.55", "3.56", "3.58", "3.59", "3.67", "3.68", "3.69",
    }
    assert found["3.45"] == ("V", "A^2 V^-1")
    assert found["3.46"] == ("V", "A^2 V^-3/2")
    assert found["3.59"] == ("A", "A^2 V^-1")
    assert found["3.67"] == ("1", "A^-4/3 V^4/3")
    assert len(ls.report_lines()) == len(ls.EQUATIONS) + 2


def test_working_forms_are_sound():
    for left, right in ls.WORKING_FORMS.values():
        assert dimension(left) == dimension(right)


def test_push_current_by_hand():
    # gm8 = sqrt(2 * 1e-6 * 250e-6 * 10) = 70.71 uS, so I_push = 1 + 7.071 = 8.071 uA
    assert ls.push_current(1e-6, 250e-6, 10, 0.1) == pytest.approx(8.071e-6, rel=1e-3)


@pytest.mark.parametrize("c_out", [0.0, -50e-12, math.nan, math.inf])
def test_peak_deviation_needs_a_load_capacitor(c_out):
    with pytest.raises(ValueError):
        ls.peak_deviation(10e-3, 0.0, 10e-9, c_out)


def test_peak_deviation_refuses_nan():
    with pytest.raises(ValueError):
        ls.peak_deviation(math.nan, 0.0, 10e-9, 50e-12)


def test_peak_deviation_by_hand():
    # 10 mA for 10 ns on 50 pF is 2 V
    assert ls.peak_deviation(10e-3, 0.0, 10e-9, 50e-12) == pytest.approx(2.0, rel=1e-9)


def test_mirror_product():
    # 1e7 rad/s * 0.1 /V * 1 uA * 10 pF / ((10 uS)^2 * 100 uS * 100 kohm) = 1e-11 / 1e-9 = 0.01
    assert ls.mirror_product(1e7, 0.1, 1e-6, 10e-12, 1e-5, 1e-4, 1e5) == pytest.approx(0.01, rel=1e-9)

    k1b = ls.EQUATIONS["3.66"].right
    gbw = ls.EQUATIONS["3.65"].right.subs(ls.b, k1b / ls.k1)
    assert sympy.simplify(gbw - ls.GBW) == 0
    assert sympy.simplify(ls.WORKING_FORMS["mirror_product"][1] - k1b) == 0


def test_k2_and_w25_satisfy_the_printed_system():
    solution = ls.k2_and_w25_as_written()
    for number in ("3.68", "3.69"):
        left, right = ls.EQUATIONS[number].sides
        assert sympy.simplify((left - right).subs(solution)) == 0
